* tx write chain: clkgen, ser2, mux4 and driver into the channel
.param period=178.57p

* one supply a block
Vclk vclk 0 {vdd}
Vser vser 0 {vdd}
Vmux vmux 0 {vdd}
Vdrv vdrv 0 {vdd}
Vterm vterm 0 {vdd}
Vlogic vlogic 0 {vdd}

* 5.6 GHz bench clock through 50 ohm
Vck ckraw 0 pulse(0 {vdd} 30p 20p 20p {period/2-20p} {period})
Rck ckraw ck 50
Cck_wire ck 0 {0.15f*wire_scale*cscale}

* write chain
Xclk ck p0 p90 p180 p270 ck1g4 vclk 0 tx_clkgen
Xser d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 d10 d11 d12 d13 d14 d15 ck1g4 p0 p180 q0 q1 q2 q3 q4 q5 q6 q7 vser 0 tx_ser2
Xmux q0 q1 q2 q3 q4 q5 q6 q7 p0 p90 p180 p270 en40 en120 vmux 0 tx_mux4
Xdrv en40 en120 pad vdrv 0 tx_driver
Xch pad far channel
Rterm far vterm 40

* channel model with its 200 fF pads
.include channel/channel.sp

* ser32to8 stand-in: a shift register a bit, launched on each ck1g4 rise
* Each chain is preloaded with idle and seven frames of trits, so the pattern needs no
* knowledge of the divider start state. Idle (trit 2) shifts in behind it.
* d crosses vdd/2 at the tx_ser2 pin about 39 ps after the ck1g4 rise (1 ps bridge, 29 ps
* clock to output, half the 15 ps ramp and the 1k source into the gates).
* The window search in the control block moves the last stage of each chain only, so the
* shift itself is unchanged: direct_shift delays d0..d7, and held_on_fall clocks the last
* stage of d8..d15 on the ck1g4 fall. The XOR on that clock adds 1 ps, so launch_held has
* 28 ps where the others have 29 ps.
.param direct_shift=0 held_shift=0 held_on_fall=0
.model clock_in adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=1e-12 fall_delay=1e-12)
.model launch0 d_dff(clk_delay=29p set_delay=1p reset_delay=1p rise_delay=1p fall_delay=1p ic=0)
.model launch1 d_dff(clk_delay=29p set_delay=1p reset_delay=1p rise_delay=1p fall_delay=1p ic=1)
.model launch_direct d_dff(clk_delay={29p+direct_shift} set_delay=1p reset_delay=1p rise_delay=1p fall_delay=1p ic=1)
.model launch_held d_dff(clk_delay={28p+held_shift} set_delay=1p reset_delay=1p rise_delay=1p fall_delay=1p ic=1)
.model clock_select d_xor(rise_delay=1e-12 fall_delay=1e-12)
Vheld_edge held_edge 0 {held_on_fall*vdd}
.model logic_out dac_bridge(out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=15p t_fall=15p)
Aclk [ck1g4] [ck1g4_digital] clock_in
Aidle [vlogic] [idle] clock_in
Aheld_edge [held_edge] [held_edge_digital] clock_in
Aheld_clock [ck1g4_digital held_edge_digital] held_clock clock_select
Ab0s0 idle ck1g4_digital NULL NULL b0s0 NULL launch1
Ab0s1 b0s0 ck1g4_digital NULL NULL b0s1 NULL launch1
Ab0s2 b0s1 ck1g4_digital NULL NULL b0s2 NULL launch1
Ab0s3 b0s2 ck1g4_digital NULL NULL b0s3 NULL launch1
Ab0s4 b0s3 ck1g4_digital NULL NULL b0s4 NULL launch0
Ab0s5 b0s4 ck1g4_digital NULL NULL b0s5 NULL launch0
Ab0s6 b0s5 ck1g4_digital NULL NULL b0s6 NULL launch0
Ab0s7 b0s6 ck1g4_digital NULL NULL b0s7 NULL launch_direct
Ab0out [b0s7] [d0_logic] logic_out
Rd0 d0_logic d0 1k
Ab1s0 idle ck1g4_digital NULL NULL b1s0 NULL launch0
Ab1s1 b1s0 ck1g4_digital NULL NULL b1s1 NULL launch0
Ab1s2 b1s1 ck1g4_digital NULL NULL b1s2 NULL launch0
Ab1s3 b1s2 ck1g4_digital NULL NULL b1s3 NULL launch1
Ab1s4 b1s3 ck1g4_digital NULL NULL b1s4 NULL launch0
Ab1s5 b1s4 ck1g4_digital NULL NULL b1s5 NULL launch0
Ab1s6 b1s5 ck1g4_digital NULL NULL b1s6 NULL launch0
Ab1s7 b1s6 ck1g4_digital NULL NULL b1s7 NULL launch_direct
Ab1out [b1s7] [d1_logic] logic_out
Rd1 d1_logic d1 1k
Ab2s0 idle ck1g4_digital NULL NULL b2s0 NULL launch0
Ab2s1 b2s0 ck1g4_digital NULL NULL b2s1 NULL launch0
Ab2s2 b2s1 ck1g4_digital NULL NULL b2s2 NULL launch1
Ab2s3 b2s2 ck1g4_digital NULL NULL b2s3 NULL launch0
Ab2s4 b2s3 ck1g4_digital NULL NULL b2s4 NULL launch1
Ab2s5 b2s4 ck1g4_digital NULL NULL b2s5 NULL launch0
Ab2s6 b2s5 ck1g4_digital NULL NULL b2s6 NULL launch1
Ab2s7 b2s6 ck1g4_digital NULL NULL b2s7 NULL launch_direct
Ab2out [b2s7] [d2_logic] logic_out
Rd2 d2_logic d2 1k
Ab3s0 idle ck1g4_digital NULL NULL b3s0 NULL launch0
Ab3s1 b3s0 ck1g4_digital NULL NULL b3s1 NULL launch0
Ab3s2 b3s1 ck1g4_digital NULL NULL b3s2 NULL launch1
Ab3s3 b3s2 ck1g4_digital NULL NULL b3s3 NULL launch0
Ab3s4 b3s3 ck1g4_digital NULL NULL b3s4 NULL launch1
Ab3s5 b3s4 ck1g4_digital NULL NULL b3s5 NULL launch0
Ab3s6 b3s5 ck1g4_digital NULL NULL b3s6 NULL launch0
Ab3s7 b3s6 ck1g4_digital NULL NULL b3s7 NULL launch_direct
Ab3out [b3s7] [d3_logic] logic_out
Rd3 d3_logic d3 1k
Ab4s0 idle ck1g4_digital NULL NULL b4s0 NULL launch0
Ab4s1 b4s0 ck1g4_digital NULL NULL b4s1 NULL launch1
Ab4s2 b4s1 ck1g4_digital NULL NULL b4s2 NULL launch1
Ab4s3 b4s2 ck1g4_digital NULL NULL b4s3 NULL launch1
Ab4s4 b4s3 ck1g4_digital NULL NULL b4s4 NULL launch0
Ab4s5 b4s4 ck1g4_digital NULL NULL b4s5 NULL launch0
Ab4s6 b4s5 ck1g4_digital NULL NULL b4s6 NULL launch1
Ab4s7 b4s6 ck1g4_digital NULL NULL b4s7 NULL launch_direct
Ab4out [b4s7] [d4_logic] logic_out
Rd4 d4_logic d4 1k
Ab5s0 idle ck1g4_digital NULL NULL b5s0 NULL launch0
Ab5s1 b5s0 ck1g4_digital NULL NULL b5s1 NULL launch1
Ab5s2 b5s1 ck1g4_digital NULL NULL b5s2 NULL launch1
Ab5s3 b5s2 ck1g4_digital NULL NULL b5s3 NULL launch1
Ab5s4 b5s3 ck1g4_digital NULL NULL b5s4 NULL launch0
Ab5s5 b5s4 ck1g4_digital NULL NULL b5s5 NULL launch0
Ab5s6 b5s5 ck1g4_digital NULL NULL b5s6 NULL launch1
Ab5s7 b5s6 ck1g4_digital NULL NULL b5s7 NULL launch_direct
Ab5out [b5s7] [d5_logic] logic_out
Rd5 d5_logic d5 1k
Ab6s0 idle ck1g4_digital NULL NULL b6s0 NULL launch1
Ab6s1 b6s0 ck1g4_digital NULL NULL b6s1 NULL launch0
Ab6s2 b6s1 ck1g4_digital NULL NULL b6s2 NULL launch1
Ab6s3 b6s2 ck1g4_digital NULL NULL b6s3 NULL launch1
Ab6s4 b6s3 ck1g4_digital NULL NULL b6s4 NULL launch1
Ab6s5 b6s4 ck1g4_digital NULL NULL b6s5 NULL launch1
Ab6s6 b6s5 ck1g4_digital NULL NULL b6s6 NULL launch1
Ab6s7 b6s6 ck1g4_digital NULL NULL b6s7 NULL launch_direct
Ab6out [b6s7] [d6_logic] logic_out
Rd6 d6_logic d6 1k
Ab7s0 idle ck1g4_digital NULL NULL b7s0 NULL launch0
Ab7s1 b7s0 ck1g4_digital NULL NULL b7s1 NULL launch0
Ab7s2 b7s1 ck1g4_digital NULL NULL b7s2 NULL launch1
Ab7s3 b7s2 ck1g4_digital NULL NULL b7s3 NULL launch0
Ab7s4 b7s3 ck1g4_digital NULL NULL b7s4 NULL launch0
Ab7s5 b7s4 ck1g4_digital NULL NULL b7s5 NULL launch1
Ab7s6 b7s5 ck1g4_digital NULL NULL b7s6 NULL launch1
Ab7s7 b7s6 ck1g4_digital NULL NULL b7s7 NULL launch_direct
Ab7out [b7s7] [d7_logic] logic_out
Rd7 d7_logic d7 1k
Ab8s0 idle ck1g4_digital NULL NULL b8s0 NULL launch1
Ab8s1 b8s0 ck1g4_digital NULL NULL b8s1 NULL launch1
Ab8s2 b8s1 ck1g4_digital NULL NULL b8s2 NULL launch1
Ab8s3 b8s2 ck1g4_digital NULL NULL b8s3 NULL launch1
Ab8s4 b8s3 ck1g4_digital NULL NULL b8s4 NULL launch1
Ab8s5 b8s4 ck1g4_digital NULL NULL b8s5 NULL launch1
Ab8s6 b8s5 ck1g4_digital NULL NULL b8s6 NULL launch1
Ab8s7 b8s6 held_clock NULL NULL b8s7 NULL launch_held
Ab8out [b8s7] [d8_logic] logic_out
Rd8 d8_logic d8 1k
Ab9s0 idle ck1g4_digital NULL NULL b9s0 NULL launch1
Ab9s1 b9s0 ck1g4_digital NULL NULL b9s1 NULL launch1
Ab9s2 b9s1 ck1g4_digital NULL NULL b9s2 NULL launch1
Ab9s3 b9s2 ck1g4_digital NULL NULL b9s3 NULL launch0
Ab9s4 b9s3 ck1g4_digital NULL NULL b9s4 NULL launch1
Ab9s5 b9s4 ck1g4_digital NULL NULL b9s5 NULL launch1
Ab9s6 b9s5 ck1g4_digital NULL NULL b9s6 NULL launch0
Ab9s7 b9s6 held_clock NULL NULL b9s7 NULL launch_held
Ab9out [b9s7] [d9_logic] logic_out
Rd9 d9_logic d9 1k
Ab10s0 idle ck1g4_digital NULL NULL b10s0 NULL launch1
Ab10s1 b10s0 ck1g4_digital NULL NULL b10s1 NULL launch1
Ab10s2 b10s1 ck1g4_digital NULL NULL b10s2 NULL launch1
Ab10s3 b10s2 ck1g4_digital NULL NULL b10s3 NULL launch1
Ab10s4 b10s3 ck1g4_digital NULL NULL b10s4 NULL launch0
Ab10s5 b10s4 ck1g4_digital NULL NULL b10s5 NULL launch0
Ab10s6 b10s5 ck1g4_digital NULL NULL b10s6 NULL launch1
Ab10s7 b10s6 held_clock NULL NULL b10s7 NULL launch_held
Ab10out [b10s7] [d10_logic] logic_out
Rd10 d10_logic d10 1k
Ab11s0 idle ck1g4_digital NULL NULL b11s0 NULL launch0
Ab11s1 b11s0 ck1g4_digital NULL NULL b11s1 NULL launch0
Ab11s2 b11s1 ck1g4_digital NULL NULL b11s2 NULL launch0
Ab11s3 b11s2 ck1g4_digital NULL NULL b11s3 NULL launch0
Ab11s4 b11s3 ck1g4_digital NULL NULL b11s4 NULL launch0
Ab11s5 b11s4 ck1g4_digital NULL NULL b11s5 NULL launch0
Ab11s6 b11s5 ck1g4_digital NULL NULL b11s6 NULL launch1
Ab11s7 b11s6 held_clock NULL NULL b11s7 NULL launch_held
Ab11out [b11s7] [d11_logic] logic_out
Rd11 d11_logic d11 1k
Ab12s0 idle ck1g4_digital NULL NULL b12s0 NULL launch1
Ab12s1 b12s0 ck1g4_digital NULL NULL b12s1 NULL launch0
Ab12s2 b12s1 ck1g4_digital NULL NULL b12s2 NULL launch1
Ab12s3 b12s2 ck1g4_digital NULL NULL b12s3 NULL launch1
Ab12s4 b12s3 ck1g4_digital NULL NULL b12s4 NULL launch1
Ab12s5 b12s4 ck1g4_digital NULL NULL b12s5 NULL launch1
Ab12s6 b12s5 ck1g4_digital NULL NULL b12s6 NULL launch1
Ab12s7 b12s6 held_clock NULL NULL b12s7 NULL launch_held
Ab12out [b12s7] [d12_logic] logic_out
Rd12 d12_logic d12 1k
Ab13s0 idle ck1g4_digital NULL NULL b13s0 NULL launch1
Ab13s1 b13s0 ck1g4_digital NULL NULL b13s1 NULL launch0
Ab13s2 b13s1 ck1g4_digital NULL NULL b13s2 NULL launch0
Ab13s3 b13s2 ck1g4_digital NULL NULL b13s3 NULL launch0
Ab13s4 b13s3 ck1g4_digital NULL NULL b13s4 NULL launch0
Ab13s5 b13s4 ck1g4_digital NULL NULL b13s5 NULL launch0
Ab13s6 b13s5 ck1g4_digital NULL NULL b13s6 NULL launch1
Ab13s7 b13s6 held_clock NULL NULL b13s7 NULL launch_held
Ab13out [b13s7] [d13_logic] logic_out
Rd13 d13_logic d13 1k
Ab14s0 idle ck1g4_digital NULL NULL b14s0 NULL launch1
Ab14s1 b14s0 ck1g4_digital NULL NULL b14s1 NULL launch0
Ab14s2 b14s1 ck1g4_digital NULL NULL b14s2 NULL launch1
Ab14s3 b14s2 ck1g4_digital NULL NULL b14s3 NULL launch1
Ab14s4 b14s3 ck1g4_digital NULL NULL b14s4 NULL launch0
Ab14s5 b14s4 ck1g4_digital NULL NULL b14s5 NULL launch1
Ab14s6 b14s5 ck1g4_digital NULL NULL b14s6 NULL launch0
Ab14s7 b14s6 held_clock NULL NULL b14s7 NULL launch_held
Ab14out [b14s7] [d14_logic] logic_out
Rd14 d14_logic d14 1k
Ab15s0 idle ck1g4_digital NULL NULL b15s0 NULL launch1
Ab15s1 b15s0 ck1g4_digital NULL NULL b15s1 NULL launch0
Ab15s2 b15s1 ck1g4_digital NULL NULL b15s2 NULL launch1
Ab15s3 b15s2 ck1g4_digital NULL NULL b15s3 NULL launch0
Ab15s4 b15s3 ck1g4_digital NULL NULL b15s4 NULL launch0
Ab15s5 b15s4 ck1g4_digital NULL NULL b15s5 NULL launch1
Ab15s6 b15s5 ck1g4_digital NULL NULL b15s6 NULL launch0
Ab15s7 b15s6 held_clock NULL NULL b15s7 NULL launch_held
Ab15out [b15s7] [d15_logic] logic_out
Rd15 d15_logic d15 1k

* start the dividers in one state so that the operating point converges
.ic v(xclk.master)=0 v(xclk.master_b)={vdd} v(xclk.slave)=0 v(xclk.slave_b)={vdd}
.ic v(xclk.div_master)=0 v(xclk.div_slave)={vdd}

* Gear integration: at ff the trapezoidal method stopped near 4.2 ns with a time step
* too small on the mux supply branch.
.option method=gear
.tran 0.5p 7.2n
* Run 0 is the launch as it stands and gives every figure but ser2_setup_ps and
* ser2_hold_ps. Runs 1 to 5 move the launch to find the tx_ser2 window (last part). Values
* that outlive a run are kept as variables, because every run and linearize make a new plot.
.control
set ui_ps = 89.2857
set period_ps = 714.2857
set run_index = 0
set setup_state = 0
set hold_state = 0
repeat 6
if $run_index > 0
  destroy all
  alterparam direct_shift = $direct_shift_next
  alterparam held_shift = $held_shift_next
  alterparam held_on_fall = 1
  reset
end
run
let t_end = time[length(time) - 1]
if t_end < 7.19n
  echo "tx_mux4 bench: run $run_index stopped at $&t_end s"
  break
end
let vhalf = v(vclk)[0]/2
let vtrit = 0.75*v(vclk)[0]
let ui = $ui_ps*1p

* launching edge of the first frame and the pad crossing that starts its trit 0
* The launch edge is the ck1g4 rise in the half period around the first d0 fall, so a
* launch moved to just before the next rise counts as an early launch from that rise.
meas tran t_d0 when v(d0)=$&vhalf fall=1
let t_back = t_d0 - 357.14p
meas tran t_launch when v(ck1g4)=$&vhalf rise=1 td=$&t_back
let launch_offset = 1e12*(t_d0 - t_launch)
meas tran t_pad0 when v(pad)=$&vtrit fall=1 td=$&t_launch
meas tran t_far0 when v(far)=$&vtrit fall=1 td=$&t_pad0
let latency = 1e12*(t_pad0 - t_launch)

* the same for the held inputs (d14 falls in the first frame), and the ck1g4 high time
meas tran t_d14 when v(d14)=$&vhalf fall=1
let t_back = t_d14 - 357.14p
meas tran t_launch14 when v(ck1g4)=$&vhalf rise=1 td=$&t_back
let held_offset = 1e12*(t_d14 - t_launch14)
meas tran t_ck_fall when v(ck1g4)=$&vhalf fall=1 td=$&t_launch
let high_time = 1e12*(t_ck_fall - t_launch)

* window edges at the mux pins, one period well into the burst
let t_ref = t_launch + 1.5n
meas tran r0 when v(p0)=$&vhalf rise=1 td=$&t_ref
meas tran r90 when v(p90)=$&vhalf rise=1 td=$&r0
meas tran r180 when v(p180)=$&vhalf rise=1 td=$&r0
meas tran r270 when v(p270)=$&vhalf rise=1 td=$&r0
let tper = 4*ui

if $run_index eq 0
  echo "launch_offset_ps = $&launch_offset"
  echo "tx_latency_ps = $&latency"

* average power of the four blocks over six 1.4 GHz periods of data
  let t_p1 = t_launch + 714.29p
  let t_p2 = t_launch + 6*714.29p
  meas tran q_clk integ i(vclk) from=$&t_p1 to=$&t_p2
  meas tran q_ser integ i(vser) from=$&t_p1 to=$&t_p2
  meas tran q_mux integ i(vmux) from=$&t_p1 to=$&t_p2
  meas tran q_drv integ i(vdrv) from=$&t_p1 to=$&t_p2
  let span = t_p2 - t_p1
  let mw_clk = -1e3*v(vclk)[0]*q_clk/span
  let mw_ser = -1e3*v(vclk)[0]*q_ser/span
  let mw_mux = -1e3*v(vclk)[0]*q_mux/span
  let mw_drv = -1e3*v(vclk)[0]*q_drv/span
  let mw = mw_clk + mw_ser + mw_mux + mw_drv
  echo "write_mw = $&mw"
  echo "clkgen_part_mw = $&mw_clk"
  echo "ser2_mw = $&mw_ser"
  echo "mux4_mw = $&mw_mux"
  echo "predriver_mw = $&mw_drv"
  wrdata mux4_wave.txt v(ck1g4) v(p0) v(p90) v(p180) v(p270) v(q0) v(q1) v(q4) v(q5) v(en40) v(en120) v(pad) v(far) v(d0)
end

* settling and holding of every mux input about its own window
* Carry the scalars over as variables: linearize makes a new current plot.
set vhalf_value = $&vhalf
set t_launch_value = $&t_launch
set t_far0_value = $&t_far0
set r0_value = $&r0
set r90_value = $&r90
set r180_value = $&r180
set r270_value = $&r270
set launch_offset_value = $&launch_offset
set held_offset_value = $&held_offset
set high_time_value = $&high_time
linearize v(q0) v(q1) v(q2) v(q3) v(q4) v(q5) v(q6) v(q7) v(far)
let t = time
let n_last = length(t) - 1
let n_prev = length(t) - 2
let tc = t[1,$&n_last]
let t_first = $t_launch_value + 100p
let t_final = $t_launch_value + 7*714.29p + 100p
let vhalf = $vhalf_value
let ui = $ui_ps*1p
let tper = 4*ui
let t_far0 = $t_far0_value
let in_burst = (tc gt t_first)*(tc lt t_final)
compose opens values 0 0 0 0
compose closes values 0 0 0 0
let opens[0] = $r270_value
let closes[0] = $r0_value
let opens[1] = $r0_value
let closes[1] = $r90_value
let opens[2] = $r90_value
let closes[2] = $r180_value
let opens[3] = $r180_value
let closes[3] = $r270_value

* q0..q3 carry trits 0 and 1 (direct) and 4 and 5 (held), q4..q7 trits 2, 3, 6 and 7
* q_seen counts the inputs that switch in the burst, and is cleared unless linearize made
* an even time step: a missing input must not pass.
let steps = t[1,$&n_last] - t[0,$&n_prev]
let uniform = (vecmax(steps) - vecmin(steps)) lt 1e-16
let q_seen = 0
let setup_min = 1
let hold_min = 1
let s0 = v(q0) gt vhalf
let edge0 = abs(s0[1,$&n_last] - s0[0,$&n_prev])*in_burst
let q_seen = q_seen + (vecmax(edge0) gt 0)
let x = tc - opens[0]
let u = x - tper*floor(x/tper)
let wide = closes[0] - opens[0]
let wide = wide - tper*floor(wide/tper)
let inside = u lt wide
let setup = tper - u - inside*tper
let hold = u - wide
let setup_min = min(setup_min, vecmin(edge0*setup + (1 - edge0)))
let hold_min = min(hold_min, vecmin(edge0*hold + (1 - edge0)))
let s1 = v(q1) gt vhalf
let edge1 = abs(s1[1,$&n_last] - s1[0,$&n_prev])*in_burst
let q_seen = q_seen + (vecmax(edge1) gt 0)
let x = tc - opens[0]
let u = x - tper*floor(x/tper)
let wide = closes[0] - opens[0]
let wide = wide - tper*floor(wide/tper)
let inside = u lt wide
let setup = tper - u - inside*tper
let hold = u - wide
let setup_min = min(setup_min, vecmin(edge1*setup + (1 - edge1)))
let hold_min = min(hold_min, vecmin(edge1*hold + (1 - edge1)))
let s2 = v(q2) gt vhalf
let edge2 = abs(s2[1,$&n_last] - s2[0,$&n_prev])*in_burst
let q_seen = q_seen + (vecmax(edge2) gt 0)
let x = tc - opens[1]
let u = x - tper*floor(x/tper)
let wide = closes[1] - opens[1]
let wide = wide - tper*floor(wide/tper)
let inside = u lt wide
let setup = tper - u - inside*tper
let hold = u - wide
let setup_min = min(setup_min, vecmin(edge2*setup + (1 - edge2)))
let hold_min = min(hold_min, vecmin(edge2*hold + (1 - edge2)))
let s3 = v(q3) gt vhalf
let edge3 = abs(s3[1,$&n_last] - s3[0,$&n_prev])*in_burst
let q_seen = q_seen + (vecmax(edge3) gt 0)
let x = tc - opens[1]
let u = x - tper*floor(x/tper)
let wide = closes[1] - opens[1]
let wide = wide - tper*floor(wide/tper)
let inside = u lt wide
let setup = tper - u - inside*tper
let hold = u - wide
let setup_min = min(setup_min, vecmin(edge3*setup + (1 - edge3)))
let hold_min = min(hold_min, vecmin(edge3*hold + (1 - edge3)))
let setup_a = setup_min
let hold_a = hold_min
let setup_min = 1
let hold_min = 1
let s4 = v(q4) gt vhalf
let edge4 = abs(s4[1,$&n_last] - s4[0,$&n_prev])*in_burst
let q_seen = q_seen + (vecmax(edge4) gt 0)
let x = tc - opens[2]
let u = x - tper*floor(x/tper)
let wide = closes[2] - opens[2]
let wide = wide - tper*floor(wide/tper)
let inside = u lt wide
let setup = tper - u - inside*tper
let hold = u - wide
let setup_min = min(setup_min, vecmin(edge4*setup + (1 - edge4)))
let hold_min = min(hold_min, vecmin(edge4*hold + (1 - edge4)))
let s5 = v(q5) gt vhalf
let edge5 = abs(s5[1,$&n_last] - s5[0,$&n_prev])*in_burst
let q_seen = q_seen + (vecmax(edge5) gt 0)
let x = tc - opens[2]
let u = x - tper*floor(x/tper)
let wide = closes[2] - opens[2]
let wide = wide - tper*floor(wide/tper)
let inside = u lt wide
let setup = tper - u - inside*tper
let hold = u - wide
let setup_min = min(setup_min, vecmin(edge5*setup + (1 - edge5)))
let hold_min = min(hold_min, vecmin(edge5*hold + (1 - edge5)))
let s6 = v(q6) gt vhalf
let edge6 = abs(s6[1,$&n_last] - s6[0,$&n_prev])*in_burst
let q_seen = q_seen + (vecmax(edge6) gt 0)
let x = tc - opens[3]
let u = x - tper*floor(x/tper)
let wide = closes[3] - opens[3]
let wide = wide - tper*floor(wide/tper)
let inside = u lt wide
let setup = tper - u - inside*tper
let hold = u - wide
let setup_min = min(setup_min, vecmin(edge6*setup + (1 - edge6)))
let hold_min = min(hold_min, vecmin(edge6*hold + (1 - edge6)))
let s7 = v(q7) gt vhalf
let edge7 = abs(s7[1,$&n_last] - s7[0,$&n_prev])*in_burst
let q_seen = q_seen + (vecmax(edge7) gt 0)
let x = tc - opens[3]
let u = x - tper*floor(x/tper)
let wide = closes[3] - opens[3]
let wide = wide - tper*floor(wide/tper)
let inside = u lt wide
let setup = tper - u - inside*tper
let hold = u - wide
let setup_min = min(setup_min, vecmin(edge7*setup + (1 - edge7)))
let hold_min = min(hold_min, vecmin(edge7*hold + (1 - edge7)))
let setup_b = setup_min
let hold_b = hold_min
let q_seen = q_seen*uniform
let setup_min = min(setup_a, setup_b)
let hold_min = min(hold_a, hold_b)
let setup_ui = setup_min/ui
let hold_ui = hold_min/ui
if $run_index eq 0
  if q_seen eq 8
    echo "setup_ui = $&setup_ui"
    echo "hold_ui = $&hold_ui"
  end
end

* decide each trit at the far pad, at the best sampling phase of the UI
* The fixed thresholds are the nominal mid-levels. The trained ones sit midway between
* the mean levels of adjacent trit classes at the same instant, as a trained sampler would.
compose sent values 0 1 2 2 1 2 2 0 0 0 0 2 2 0 1 2 0 2 0 1 2 0 1 0 2 0 2 1 1 1 1 1 1 2 2 2 2 1 1 2 1 0 2 0 2 1 0 0 1 0 0 1 2 1 2 2
let dt = t[1] - t[0]
* The pad idles at trit 2, so a far-pad vector that never reaches vhalf is missing.
* The phase steps by 0.01 UI, about the 1 ps of the lane's write receiver. The window
* search (runs 1 and up) does not use the far pad.
let sample_far = (vecmax(v(far)) gt vhalf)*uniform*($run_index eq 0)
if sample_far
let th_low = 1.25*vhalf
let th_high = 1.75*vhalf
let best_errors = 1000
let best_trained = 1000
let best_score = 1000
let best_margin = 0
let best_phase = 0
let phase = -0.5
while phase < 1
  let errors = 0
  let sums = vector(3)*0
  let counts = vector(3)*0
  let levels = vector(56)*0
  let k = 0
  while k < 56
    let index = floor((t_far0 + (k + phase)*ui - t[0])/dt)
    let level = v(far)[index]
    let levels[k] = level
    let got = (level gt th_low) + (level gt th_high)
    let errors = errors + (got ne sent[k])
    let class = sent[k]
    let sums[class] = sums[class] + level
    let counts[class] = counts[class] + 1
    let k = k + 1
  end
  let mean_low = (sums[0]/counts[0] + sums[1]/counts[1])/2
  let mean_high = (sums[1]/counts[1] + sums[2]/counts[2])/2
  let trained = 0
  let margin = 1
  let k = 0
  while k < 56
    let got = (levels[k] gt mean_low) + (levels[k] gt mean_high)
    let trained = trained + (got ne sent[k])
    let above_low = levels[k] - mean_low
    let below_high = mean_high - levels[k]
    let class = sent[k]
    let distance = (class eq 0)*(-above_low) + (class eq 1)*min(above_low, below_high) + (class eq 2)*(-below_high)
    let margin = min(margin, distance)
    let k = k + 1
  end
  if errors < best_errors
    let best_errors = errors
    let best_phase = phase
  end
  if trained < best_trained
    let best_trained = trained
  end
* rank phases by trained errors, then by the signed margin (under 1 V)
  let score = trained - margin
  if score < best_score
    let best_score = score
    let best_margin = margin
  end
  let phase = phase + 0.01
end
if $run_index eq 0
  echo "tx_errors_nominal_refs = $&best_errors"
  echo "tx_trit_errors = $&best_trained"
  let far_margin = 1e3*best_margin
  echo "tx_far_margin_mv = $&far_margin"
  echo "sample_phase_ui = $&best_phase"
  echo "trits_sent = 56"
end
end

* tx_ser2 window
* ser32to8 launches d0..d15 on a ck1g4 rise. The figures refer to the following ck1g4 rise,
* one period later: d settled ser2_setup_ps before it and the next frame's d not earlier
* than ser2_hold_ps after it (each at vdd/2 at the tx_ser2 pin). Run 0 launches all 16
* inputs about 39 ps after the rise. A launch of d0..d7 passes while q0..q3 keep window
* margins of 0.25 UI or more and carry trits 0 to 3 right into the mux, and one of d8..d15
* likewise with q4..q7 and trits 4 to 7.
* Setup is bound by d0..d3, which q0..q3 pass on 2 UI after the launching rise. Runs 1 and 2
* delay d0..d7 only. From run 1, whose late q0..q3 edges follow d, the limit is found by
* linear extrapolation, and run 2 checks it 5 ps past the limit on the other side.
* Hold is bound by the trit 6 and 7 latches on d12..d15, which close on the ck1g4 rise.
* d8..d15 are launched from the ck1g4 fall for runs 1 and up, which puts them near the
* rise, and walked in 10 ps steps from 0 ps until one launch passes and one 10 ps earlier
* fails. Direct inputs change two UI from their windows and held ones are shut behind
* their latches, so the late d0..d7 and early d8..d15 of one run do not disturb each other.
* The trits at the mux inputs are read mid-window, from the first window 0 that opens
* 2 UI or more after the launching rise. The search judges these and not the far-pad
* trits, because wrong trits of one group move the other's far-pad levels through ISI.
let first_open = opens[0] - tper*floor((opens[0] - $t_launch_value - 2*ui)/tper)
let direct_errors = 0
let held_errors = 0
let k = 0
while k < 56
  let index = floor((first_open + (k + 0.5)*ui - t[0])/dt)
  let w = k - 4*floor(k/4)
  let low_bit = (w eq 0)*v(q0)[index] + (w eq 1)*v(q2)[index] + (w eq 2)*v(q4)[index] + (w eq 3)*v(q6)[index]
  let high_bit = (w eq 0)*v(q1)[index] + (w eq 1)*v(q3)[index] + (w eq 2)*v(q5)[index] + (w eq 3)*v(q7)[index]
  let wrong = (((low_bit gt vhalf) ne (sent[k] ge 1)) + ((high_bit gt vhalf) ne (sent[k] eq 2))) gt 0
  let direct = (k - 8*floor(k/8)) lt 4
  let direct_errors = direct_errors + direct*wrong
  let held_errors = held_errors + (1 - direct)*wrong
  let k = k + 1
end
let q_ps = 0.25*$ui_ps
let setup_a_ps = 1e12*setup_a
let hold_a_ps = 1e12*hold_a
let setup_b_ps = 1e12*setup_b
let hold_b_ps = 1e12*hold_b
let pass_direct = (setup_a_ps ge q_ps)*(hold_a_ps ge q_ps)*(direct_errors eq 0)*(q_seen eq 8)
let pass_held = (setup_b_ps ge q_ps)*(hold_b_ps ge q_ps)*(held_errors eq 0)*(q_seen eq 8)
echo "tx_ser2 window, run $run_index: d0..d7 at $launch_offset_value ps, q0..q3 setup $&setup_a_ps ps and hold $&hold_a_ps ps, $&direct_errors wrong trits 0 to 3 at the mux"
echo "tx_ser2 window, run $run_index: d8..d15 at $held_offset_value ps, q4..q7 setup $&setup_b_ps ps and hold $&hold_b_ps ps, $&held_errors wrong trits 4 to 7 at the mux"

if $run_index eq 0
  set direct_base = $launch_offset_value
  set held_base = $held_offset_value
  let low = $period_ps - $high_time_value
  set low_time = $&low
  set setup_a0 = $&setup_a_ps
  set held_pass = $held_offset_value
  set held_fail = -1000
  let direct_target = $direct_base + 150
  let held_target = 0
  if pass_direct*pass_held eq 0
    echo "tx_ser2 window: the present launch fails, no window search"
    break
  end
else
* setup, first probe: extrapolate, then check 5 ps beyond on the other side
  if $setup_state eq 1
    if pass_direct eq $setup_probe_pass
      set setup_state = 3
      echo "tx_ser2 window: the check at $launch_offset_value ps did not confirm the setup limit"
    else
      set setup_state = 2
    end
  end
  if $setup_state eq 0
    if setup_a_ps < ($setup_a0 - 1)
      let limit = $launch_offset_value + setup_a_ps - q_ps
      set setup_limit = $&limit
      set setup_probe_pass = $&pass_direct
      set setup_state = 1
    else
      set setup_state = 3
      echo "tx_ser2 window: the late launch at $launch_offset_value ps did not move the q0..q3 edges"
    end
  end
  let direct_target = $direct_base
  if $setup_state eq 1
    let direct_target = $setup_limit + 10*$setup_probe_pass - 5
  end

* hold: keep the latest failing and the earliest passing launch of d8..d15
  let held_target = $held_pass
  if $hold_state eq 0
    if pass_held
      let value = min($held_pass, $held_offset_value)
      set held_pass = $&value
    else
      let value = max($held_fail, $held_offset_value)
      set held_fail = $&value
    end
    let gap = $held_pass - $held_fail
    if gap le 0
      set hold_state = 3
      echo "tx_ser2 window: d8..d15 failed at $held_offset_value ps, later than a passing launch"
    end
    let held_target = $held_pass - 10
    if $held_fail > -1000
      let held_target = $held_fail + 10
      if gap > 20.5
        let held_target = ($held_pass + $held_fail)/2
      end
    end
    if gap < 10.5
      if gap > 0
        set hold_state = 2
      end
    end
  end
end

if $setup_state > 1
  if $hold_state > 1
    break
  end
end
let direct_shift = 1p*(direct_target - $direct_base)
let held_shift = 1p*(held_target - $held_base + $low_time)
set direct_shift_next = $&direct_shift
set held_shift_next = $&held_shift
let next_index = $run_index + 1
set run_index = $&next_index
end

if $setup_state eq 2
  let setup_ps = $period_ps - $setup_limit
  echo "ser2_setup_ps = $&setup_ps"
  echo "tx_ser2 window: d0..d7 limit at a $setup_limit ps launch, extrapolated from run 1 and checked by run 2"
else
  echo "tx_ser2 window: no setup figure"
end
if $hold_state eq 2
  echo "ser2_hold_ps = $held_pass"
  echo "tx_ser2 window: d8..d15 pass at $held_pass ps and fail at $held_fail ps"
else
  echo "tx_ser2 window: no hold figure after $run_index runs"
end
.endc
.end
