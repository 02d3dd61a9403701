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

* driver, channel and far-end termination
Xdrv en40 en120 pad vdrv 0 tx_driver
Vsense near pad 0
Xch near far channel
Rterm far vterm 40

* Stand in for channel/channel.sp until the fitted model is committed.
.subckt channel a b
T1 a 0 b 0 z0=40 td=180p
Ca a 0 200f
Cb b 0 200f
.ends channel

.tran 1p {3*tstate}
.control
run
meas tran far_trit2 avg v(far) from=1.0n to=1.2n
meas tran far_trit1 avg v(far) from=2.2n to=2.4n
meas tran far_trit0 avg v(far) from=3.4n to=3.6n
meas tran pad_trit1 avg v(near) from=2.2n to=2.4n
meas tran pad_trit0 avg v(near) from=3.4n to=3.6n
meas tran cur_trit1 avg i(vsense) from=2.2n to=2.4n
meas tran cur_trit0 avg i(vsense) from=3.4n to=3.6n
meas tran cur_trit2 avg i(vsense) from=1.0n to=1.2n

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
wrdata driver_wave.txt v(near) v(far) v(xdrv.gate40) v(xdrv.gate120)
.endc
.end
