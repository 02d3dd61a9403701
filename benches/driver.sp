* tx_driver levels and segment resistances
.param tstate=1.2n

* supplies
Vdrv vdrv 0 {vdd}
Vterm vterm 0 {vdd}

* trit 2, then trit 1, then trit 0, through the logic source impedance
Ven40 en40_src 0 pwl(0 0 {2*tstate} 0 {2*tstate+15p} {vdd})
Ven120 en120_src 0 pwl(0 0 {tstate} 0 {tstate+15p} {vdd} {2*tstate} {vdd} {2*tstate+15p} 0)
Ren40 en40_src en40 1k
Ren120 en120_src en120 1k
Cen40_wire en40 0 {0.15f*wire_scale*cscale}
Cen120_wire en120 0 {0.15f*wire_scale*cscale}

* driver, channel and far-end termination
Xdrv en40 en120 pad vdrv 0 tx_driver
Vsense near pad 0
Xch near far channel
Rterm far vterm 40

* channel model with its 200 fF pads
.include channel/channel.sp

.tran 1p {3*tstate}
.control
* The skin-effect tail of the channel is still moving after a few ns, so the settled
* levels come from operating points with the enables held, one for each trit. Each op
* makes a new plot, so the values are carried in variables.
op
let vd = v(vdrv)
set vd_value = $&vd
let level = v(far)
set far_trit2_value = $&level
let level = i(vsense)
set cur_trit2_value = $&level
alter ven120 pwl = [ 0 $vd_value 1 $vd_value ]
op
let level = v(far)
set far_trit1_value = $&level
let level = v(near)
set pad_trit1_value = $&level
let level = i(vsense)
set cur_trit1_value = $&level
alter ven120 pwl = [ 0 0 1 0 ]
alter ven40 pwl = [ 0 $vd_value 1 $vd_value ]
op
let far_trit0 = v(far)
let pad_trit0 = v(near)
let cur_trit0 = i(vsense)
let far_trit1 = $far_trit1_value
let pad_trit1 = $pad_trit1_value
let cur_trit1 = $cur_trit1_value
let far_trit2 = $far_trit2_value
let cur_trit2 = $cur_trit2_value

let upper = far_trit2 - far_trit1
let lower = far_trit1 - far_trit0
let ratio = min(upper, lower)/max(upper, lower)
let r40 = pad_trit0/cur_trit0
let r120 = pad_trit1/cur_trit1
let rratio = r120/r40
let upper_mv = 1e3*upper
let lower_mv = 1e3*lower
let off_ua = 1e6*cur_trit2
echo "level_ratio = $&ratio"
echo "r40_ohm = $&r40"
echo "r120_ohm = $&r120"
echo "r_ratio = $&rratio"
echo "upper_eye_mv = $&upper_mv"
echo "lower_eye_mv = $&lower_mv"
echo "off_leakage_ua = $&off_ua"
let mv2 = 1e3*far_trit2
let mv1 = 1e3*far_trit1
let mv0 = 1e3*far_trit0
echo "far_trit2_mv = $&mv2"
echo "far_trit1_mv = $&mv1"
echo "far_trit0_mv = $&mv0"

* step responses for a look at edges and settling
alter ven40 pwl = [ 0 0 2.4n 0 2.415n $vd_value ]
alter ven120 pwl = [ 0 0 1.2n 0 1.215n $vd_value 2.4n $vd_value 2.415n 0 ]
run
wrdata driver_wave.txt v(near) v(far) v(xdrv.gate40) v(xdrv.gate120)
.endc
.end
