* rx_ladder bench: taps, static current and slicer kickback
.param period=178.57p
.param ui=89.29p

* split the supplies: ladder alone, slicers, bench
Vlad vlad 0 {vdd}
Vsl vsl 0 {vdd}
Vdd vdd 0 {vdd}

* hold the select pins through 1 kohm
Rhi vdd hi 1k
Rlo lo 0 1k

* set codes vref0 0, vref1 31, vref2 31, vref3 22, vref4 16, vref5 0
* Lower selectors are one-hot, upper selectors one-cold.
Xladder
+ hi lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo
+ hi hi hi hi hi hi hi hi hi hi hi hi hi hi hi hi hi hi hi hi hi hi hi hi hi hi hi hi hi hi hi lo
+ lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo hi
+ hi hi hi hi hi hi hi hi hi hi hi hi hi hi hi hi hi hi hi hi hi hi lo hi hi hi hi hi hi hi hi hi
+ lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo hi lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo
+ lo hi hi hi hi hi hi hi hi hi hi hi hi hi hi hi hi hi hi hi hi hi hi hi hi hi hi hi hi hi hi hi
+ vref0 vref1 vref2 vref3 vref4 vref5 vlad 0 rx_ladder

* drive complementary clocks through 50 ohm, 20 ps edges, both low at the start
Vck ckraw 0 pulse(0 {vdd} 290p 20p 20p {period/2-20p} {period})
Vckb ckbraw 0 pulse(0 {vdd} {290p-period/2} 20p 20p {period/2-20p} {period})
Rck ckraw ck 50
Rckb ckbraw ckb 50

* swing the pad 25 mV either side of each loaded reference, one side per phase, through 20 ohm
Vpad0 p0raw 0 pulse({(0.438-0.036)*vdd} {(0.438+0.036)*vdd} {290p-ui/2} 25p 25p {ui-25p} {period})
Vpad1 p1raw 0 pulse({(0.914-0.036)*vdd} {(0.914+0.036)*vdd} {290p-ui/2} 25p 25p {ui-25p} {period})
Rpad0 p0raw pad0 20
Rpad1 p1raw pad1 20

* route vref0 and vref3 to their slicer gates, one local net of about 1 um
* The asap7 wire RC of the OpenROAD flow gives a signal wire 32 ohm and 0.17 fF a um.
Rref0_wire vref0 ref0 {30*rscale}
Cref0_wire ref0 0 {0.15f*wire_scale*cscale}
Rref1_wire vref3 ref1 {30*rscale}
Cref1_wire ref1 0 {0.15f*wire_scale*cscale}

* load vref0 and vref3 with two slicers each, as in the lane
Xs0a pad0 ref0 ck o0ap o0an vsl 0 rx_slicer
Xs0b pad0 ref0 ckb o0bp o0bn vsl 0 rx_slicer
Xs1a pad1 ref1 ck o1ap o1an vsl 0 rx_slicer
Xs1b pad1 ref1 ckb o1bp o1bn vsl 0 rx_slicer

* load the slicers with select inputs
Xl0 o0ap o0an o0bp o0bn 0 0 0 0 0 0 0 0 lo lo ck l01 l00 vsl 0 rx_select
Xl1 0 0 0 0 0 0 0 0 o1ap o1an o1bp o1bn hi hi ck l11 l10 vsl 0 rx_select

.tran 0.5p 2.2n
.control
run
let vd = v(vdd)[0]

* read static values at the quiet start
let ladder_ua = -1e6*i(vlad)[0]
echo "ladder_ua = $&ladder_ua"
let f = v(vref0)[0]/vd
echo "vref0_code0_frac = $&f"
let f = v(vref1)[0]/vd
echo "vref1_code31_frac = $&f"
let f = v(vref2)[0]/vd
echo "vref2_code31_frac = $&f"
let f = v(vref3)[0]/vd
echo "vref3_code22_frac = $&f"
let f = v(vref4)[0]/vd
echo "vref4_code16_frac = $&f"
let f = v(vref5)[0]/vd
echo "vref5_code0_frac = $&f"

* find the largest step along the string
let step = v(vdd)[0] - v(xladder.tap62)[0]
let n = 0
while n < 62
  let m = n + 1
  let d = v(xladder.tap$&m)[0] - v(xladder.tap$&n)[0]
  if d gt step
    let step = d
  end
  let n = n + 1
end
let step_mv = 1e3*step
echo "step_mv = $&step_mv"

* mark the decision instants, both phases, after the first two periods
linearize v(vref0) v(vref3) v(ref0) v(ref1)
let sample = vector(length(time))
let decision = 0*sample
let k = 2
while k < 10
  let at = floor(300 + k*89.29 + 0.5)/0.5
  let decision = decision + (sample eq at)
  let k = k + 1
end

* refuse a run that ends before the last decision
* A missing vector or a short run leaves a figure undefined, so its line carries no number.
let complete = abs(mean(decision)*length(decision) - 8) lt 0.5

* measure the kickback at the slicer gates, which also carry the clock-edge current through the route
let gate0 = vecmax(decision*abs(v(ref0) - v(ref0)[0]))
let gate1 = vecmax(decision*abs(v(ref1) - v(ref1)[0]))
let kick_mv = 1e3*(gate0 + gate1 + abs(gate0 - gate1))/2/complete
echo "kick_mv = $&kick_mv"

* print the same at the ladder end
let end0 = vecmax(decision*abs(v(vref0) - v(vref0)[0]))
let end1 = vecmax(decision*abs(v(vref3) - v(vref3)[0]))
let kick_ladder_mv = 1e3*(end0 + end1 + abs(end0 - end1))/2/complete
echo "kick_ladder_mv = $&kick_ladder_mv"
wrdata ladder_wave.txt v(vref0) v(vref3) v(ref0) v(ref1)
.endc
.end
