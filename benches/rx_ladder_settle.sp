* rx_ladder settling after the largest code step of each group
.param tup=1.42864n
.param tdown=101.43344n

* split the supplies: ladder alone, slicers, bench
Vlad vlad 0 {vdd}
Vsl vsl 0 {vdd}
Vdd vdd 0 {vdd}

* hold the codes that take no part through 1 kohm
Rhi vdd hi 1k
Rlo lo 0 1k

* step all six selectors from code 0 to 31 at tup and back at tdown, 20 ps edges
* The dc values hold code 31 for the operating point that gives the final value of the up step.
Vsel0_0 sel0_0 0 dc 0 pwl(0 {vdd} {tup} {vdd} {tup+20p} 0 {tdown} 0 {tdown+20p} {vdd})
Vsel0_31 sel0_31 0 dc {vdd} pwl(0 0 {tup} 0 {tup+20p} {vdd} {tdown} {vdd} {tdown+20p} 0)
Vsel1_0 sel1_0 0 dc {vdd} pwl(0 0 {tup} 0 {tup+20p} {vdd} {tdown} {vdd} {tdown+20p} 0)
Vsel1_31 sel1_31 0 dc 0 pwl(0 {vdd} {tup} {vdd} {tup+20p} 0 {tdown} 0 {tdown+20p} {vdd})
Vsel2_0 sel2_0 0 dc 0 pwl(0 {vdd} {tup} {vdd} {tup+20p} 0 {tdown} 0 {tdown+20p} {vdd})
Vsel2_31 sel2_31 0 dc {vdd} pwl(0 0 {tup} 0 {tup+20p} {vdd} {tdown} {vdd} {tdown+20p} 0)
Vsel3_0 sel3_0 0 dc {vdd} pwl(0 0 {tup} 0 {tup+20p} {vdd} {tdown} {vdd} {tdown+20p} 0)
Vsel3_31 sel3_31 0 dc 0 pwl(0 {vdd} {tup} {vdd} {tup+20p} 0 {tdown} 0 {tdown+20p} {vdd})
Vsel4_0 sel4_0 0 dc 0 pwl(0 {vdd} {tup} {vdd} {tup+20p} 0 {tdown} 0 {tdown+20p} {vdd})
Vsel4_31 sel4_31 0 dc {vdd} pwl(0 0 {tup} 0 {tup+20p} {vdd} {tdown} {vdd} {tdown+20p} 0)
Vsel5_0 sel5_0 0 dc {vdd} pwl(0 0 {tup} 0 {tup+20p} {vdd} {tdown} {vdd} {tdown+20p} 0)
Vsel5_31 sel5_31 0 dc 0 pwl(0 {vdd} {tup} {vdd} {tup+20p} 0 {tdown} 0 {tdown+20p} {vdd})

Xladder
+ sel0_0 lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo
+ lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo sel0_31
+ sel1_0 hi hi hi hi hi hi hi hi hi hi hi hi hi hi hi
+ hi hi hi hi hi hi hi hi hi hi hi hi hi hi hi sel1_31
+ sel2_0 lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo
+ lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo sel2_31
+ sel3_0 hi hi hi hi hi hi hi hi hi hi hi hi hi hi hi
+ hi hi hi hi hi hi hi hi hi hi hi hi hi hi hi sel3_31
+ sel4_0 lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo
+ lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo sel4_31
+ sel5_0 hi hi hi hi hi hi hi hi hi hi hi hi hi hi hi
+ hi hi hi hi hi hi hi hi hi hi hi hi hi hi hi sel5_31
+ vref0 vref1 vref2 vref3 vref4 vref5 vlad 0 rx_ladder

* route each reference to its two slicer gates, one local net of about 1 um
* The asap7 wire RC of the OpenROAD flow gives a signal wire 32 ohm and 0.17 fF a um.
Rref0_wire vref0 sref0 {30*rscale}
Cref0_wire sref0 0 {0.15f*wire_scale*cscale}
Rref1_wire vref1 sref1 {30*rscale}
Cref1_wire sref1 0 {0.15f*wire_scale*cscale}
Rref2_wire vref2 sref2 {30*rscale}
Cref2_wire sref2 0 {0.15f*wire_scale*cscale}
Rref3_wire vref3 sref3 {30*rscale}
Cref3_wire sref3 0 {0.15f*wire_scale*cscale}
Rref4_wire vref4 sref4 {30*rscale}
Cref4_wire sref4 0 {0.15f*wire_scale*cscale}
Rref5_wire vref5 sref5 {30*rscale}
Cref5_wire sref5 0 {0.15f*wire_scale*cscale}

* load each reference with two slicers, one on each phase, as in the lane
* The clocks stay low, so the slicers load the references with their gates in reset. Clocked
* slicers force steps under 3 ps and make the 200 ns run cost about 25 CPU minutes. Their
* kickback is the ripple that bench ladder measures (kick_mv).
Vck ck 0 0
Vckb ckb 0 0
Vpad pad 0 {0.6*vdd}
Xs0a pad sref0 ck a0p a0n vsl 0 rx_slicer
Xs0b pad sref0 ckb b0p b0n vsl 0 rx_slicer
Xs1a pad sref1 ck a1p a1n vsl 0 rx_slicer
Xs1b pad sref1 ckb b1p b1n vsl 0 rx_slicer
Xs2a pad sref2 ck a2p a2n vsl 0 rx_slicer
Xs2b pad sref2 ckb b2p b2n vsl 0 rx_slicer
Xs3a pad sref3 ck a3p a3n vsl 0 rx_slicer
Xs3b pad sref3 ckb b3p b3n vsl 0 rx_slicer
Xs4a pad sref4 ck a4p a4n vsl 0 rx_slicer
Xs4b pad sref4 ckb b4p b4n vsl 0 rx_slicer
Xs5a pad sref5 ck a5p a5n vsl 0 rx_slicer
Xs5b pad sref5 ckb b5p b5n vsl 0 rx_slicer

.control
* read the final values of the up step at the operating point of code 31
op
let r = 0
while r < 6
  let x = v(vref$&r)
  set high$&r = $&x
  let r = r + 1
end

* move the dc values to code 0, where the transient starts, for the final values of the down step
let vd = v(vdd)
alter vsel0_0 dc = $&vd
alter vsel0_31 dc = 0
alter vsel1_0 dc = 0
alter vsel1_31 dc = $&vd
alter vsel2_0 dc = $&vd
alter vsel2_31 dc = 0
alter vsel3_0 dc = 0
alter vsel3_31 dc = $&vd
alter vsel4_0 dc = $&vd
alter vsel4_31 dc = 0
alter vsel5_0 dc = 0
alter vsel5_31 dc = $&vd
op
let r = 0
while r < 6
  let x = v(vref$&r)
  set low$&r = $&x
  let r = r + 1
end

* step up, then down, and sample every UI
tran 89.29p 201.43824n 0 50p
linearize v(vref0) v(vref1) v(vref2) v(vref3) v(vref4) v(vref5)
let k = vector(length(time))
let upwin = (k gt 16) * (k le 1136)
let downwin = k gt 1136

* find the last sample more than 1 mV from the final value, for each reference and step
let settle_lower = 0
let settle_upper = 0
let open = 0
let far = abs(v(vref0) - $high0) gt 1e-3
let last_up = vecmax(far * upwin * k)
let far = abs(v(vref0) - $low0) gt 1e-3
let last_down = vecmax(far * downwin * k)
let up_ns = 0.08929*(1 + vecmax(last_up - 16))
let down_ns = 0.08929*(1 + vecmax(last_down - 1136))
if last_up lt 16
  let up_ns = 0.08929
end
if last_down lt 1136
  let down_ns = 0.08929
end
if last_up ge 1136
  let open = 1
end
if last_down ge 2256
  let open = 1
end
echo "vref0: up $&up_ns ns, down $&down_ns ns"
if up_ns gt settle_lower
  let settle_lower = up_ns
end
if down_ns gt settle_lower
  let settle_lower = down_ns
end
let far = abs(v(vref1) - $high1) gt 1e-3
let last_up = vecmax(far * upwin * k)
let far = abs(v(vref1) - $low1) gt 1e-3
let last_down = vecmax(far * downwin * k)
let up_ns = 0.08929*(1 + vecmax(last_up - 16))
let down_ns = 0.08929*(1 + vecmax(last_down - 1136))
if last_up lt 16
  let up_ns = 0.08929
end
if last_down lt 1136
  let down_ns = 0.08929
end
if last_up ge 1136
  let open = 1
end
if last_down ge 2256
  let open = 1
end
echo "vref1: up $&up_ns ns, down $&down_ns ns"
if up_ns gt settle_upper
  let settle_upper = up_ns
end
if down_ns gt settle_upper
  let settle_upper = down_ns
end
let far = abs(v(vref2) - $high2) gt 1e-3
let last_up = vecmax(far * upwin * k)
let far = abs(v(vref2) - $low2) gt 1e-3
let last_down = vecmax(far * downwin * k)
let up_ns = 0.08929*(1 + vecmax(last_up - 16))
let down_ns = 0.08929*(1 + vecmax(last_down - 1136))
if last_up lt 16
  let up_ns = 0.08929
end
if last_down lt 1136
  let down_ns = 0.08929
end
if last_up ge 1136
  let open = 1
end
if last_down ge 2256
  let open = 1
end
echo "vref2: up $&up_ns ns, down $&down_ns ns"
if up_ns gt settle_lower
  let settle_lower = up_ns
end
if down_ns gt settle_lower
  let settle_lower = down_ns
end
let far = abs(v(vref3) - $high3) gt 1e-3
let last_up = vecmax(far * upwin * k)
let far = abs(v(vref3) - $low3) gt 1e-3
let last_down = vecmax(far * downwin * k)
let up_ns = 0.08929*(1 + vecmax(last_up - 16))
let down_ns = 0.08929*(1 + vecmax(last_down - 1136))
if last_up lt 16
  let up_ns = 0.08929
end
if last_down lt 1136
  let down_ns = 0.08929
end
if last_up ge 1136
  let open = 1
end
if last_down ge 2256
  let open = 1
end
echo "vref3: up $&up_ns ns, down $&down_ns ns"
if up_ns gt settle_upper
  let settle_upper = up_ns
end
if down_ns gt settle_upper
  let settle_upper = down_ns
end
let far = abs(v(vref4) - $high4) gt 1e-3
let last_up = vecmax(far * upwin * k)
let far = abs(v(vref4) - $low4) gt 1e-3
let last_down = vecmax(far * downwin * k)
let up_ns = 0.08929*(1 + vecmax(last_up - 16))
let down_ns = 0.08929*(1 + vecmax(last_down - 1136))
if last_up lt 16
  let up_ns = 0.08929
end
if last_down lt 1136
  let down_ns = 0.08929
end
if last_up ge 1136
  let open = 1
end
if last_down ge 2256
  let open = 1
end
echo "vref4: up $&up_ns ns, down $&down_ns ns"
if up_ns gt settle_lower
  let settle_lower = up_ns
end
if down_ns gt settle_lower
  let settle_lower = down_ns
end
let far = abs(v(vref5) - $high5) gt 1e-3
let last_up = vecmax(far * upwin * k)
let far = abs(v(vref5) - $low5) gt 1e-3
let last_down = vecmax(far * downwin * k)
let up_ns = 0.08929*(1 + vecmax(last_up - 16))
let down_ns = 0.08929*(1 + vecmax(last_down - 1136))
if last_up lt 16
  let up_ns = 0.08929
end
if last_down lt 1136
  let down_ns = 0.08929
end
if last_up ge 1136
  let open = 1
end
if last_down ge 2256
  let open = 1
end
echo "vref5: up $&up_ns ns, down $&down_ns ns"
if up_ns gt settle_upper
  let settle_upper = up_ns
end
if down_ns gt settle_upper
  let settle_upper = down_ns
end

* print no figure for a reference still moving at the end of its window
if open eq 0
  let settle = settle_lower
  if settle_upper gt settle
    let settle = settle_upper
  end
  echo "settle_lower_ns = $&settle_lower"
  echo "settle_upper_ns = $&settle_upper"
  echo "settle_ns = $&settle"
else
  echo "a reference is still more than 1 mV from its final value 100.0 ns after its step"
end
wrdata ladder_settle.txt v(vref0) v(vref1) v(vref2) v(vref3) v(vref4) v(vref5)
.endc
.end
