* read clock buffer and delay line, every code on settled edges

* supplies
vdly vdd_dly 0 {vdd}
vload vdd_load 0 {vdd}
vcode vhi 0 {vdd}

* bench clock, 20 ps edges through 50 ohm, first edge at once
vck cksrc 0 pulse(0 {vdd} 0 20p 20p 69.29p 178.57p)
rck cksrc ckin 50

xbuf ckin ck vdd_dly 0 rx_clkbuf
xdly ck vdd_dly c0 c1 c2 c3 f0 f1 f2 f3 f4 f5 f6 f7 ck_out ckb_out vdd_dly 0 rx_delay

* code pins through 1 kohm
vc0 c0s 0 dc 0
vc1 c1s 0 dc 0
vc2 c2s 0 dc 0
vc3 c3s 0 dc 0
vf0 f0s 0 dc 0
vf1 f1s 0 dc 0
vf2 f2s 0 dc 0
vf3 f3s 0 dc 0
vf4 f4s 0 dc 0
vf5 f5s 0 dc 0
vf6 f6s 0 dc 0
vf7 f7s 0 dc 0
rc0 c0s c0 1k
rc1 c1s c1 1k
rc2 c2s c2 1k
rc3 c3s c3 1k
rf0 f0s f0 1k
rf1 f1s f1 1k
rf2 f2s f2 1k
rf3 f3s f3 1k
rf4 f4s f4 1k
rf5 f5s f5 1k
rf6 f6s f6 1k
rf7 f7s f7 1k

* clock loads on each phase, as in the lane
* Six rx_slicer clock inputs (a 16-fin tail and 10 fins of precharge PMOS each),
* rx_select (40 fins) and rx_demux (2 fins) come to about 118 NMOS and 80 PMOS fins.
Nl1 0 ck_out 0 0 nmos_lvt nfin=118
Nl2 vdd_load ck_out vdd_load vdd_load pmos_lvt nfin=80
Nl3 0 ckb_out 0 0 nmos_lvt nfin=118
Nl4 vdd_load ckb_out vdd_load vdd_load pmos_lvt nfin=80
Cw1 ck_out 0 {2f*wire_scale*cscale}
Cw2 ckb_out 0 {2f*wire_scale*cscale}

* Every code is timed on the second rising edge from a DC start, because the first edge out
* of a line at rest runs up to 2.3 ps late. The ckb slicers sample on the rising edge of
* ckb_out, the delayed falling edge of ckin, so that edge is timed from the second falling
* edge of ckin and gets figures of its own. The codes in settle_codes also run to the third
* edges, and settle_ps is the largest change between the two on either output.
* Codes go in the logic's delay order, 9 * coarse + fine, and steps are signed.
* Each code's operating point took 300 to 3200 iterations with the default solver and about
* 450 with KLU, to the same delays.
.option klu
.control
set num_threads=1
let vh = @vcode[dc]
let vm = vh / 2
set vmid = "$&vm"
set settle_codes = ( 0 8 9 71 72 135 143 )
echo "code,delay_ps,ckb_delay_ps" > delay_table.csv

* sweep state, kept in variables because vectors die with each plot
set prev = 0
set coarse0 = 0
set stepmax = 0
set backmax = 0
set finemax = 0
set finemin = 1e6
set coarsemin = 1e6
set coarsemax = 0
set dmin = 1e6
set dmax = 0
set skewmax = 0
set dutymax = 0
set settlemax = 0
set power = -1
set bprev = 0
set bstepmax = 0
set bbackmax = 0
set bfinemax = 0
set bfinemin = 1e6
set bmin = 1e6
set bmax = 0

let code = 0
while code < 144
  let coarse = floor(code / 9)
  let fine = code - 9 * coarse
  let b0 = coarse - 2 * floor(coarse / 2)
  let b1 = floor(coarse / 2) - 2 * floor(coarse / 4)
  let b2 = floor(coarse / 4) - 2 * floor(coarse / 8)
  let b3 = floor(coarse / 8)
  alter vc0 dc = b0 * vh
  alter vc1 dc = b1 * vh
  alter vc2 dc = b2 * vh
  alter vc3 dc = b3 * vh
  let g0 = vh * (fine gt 0)
  let g1 = vh * (fine gt 1)
  let g2 = vh * (fine gt 2)
  let g3 = vh * (fine gt 3)
  let g4 = vh * (fine gt 4)
  let g5 = vh * (fine gt 5)
  let g6 = vh * (fine gt 6)
  let g7 = vh * (fine gt 7)
  alter vf0 dc = g0
  alter vf1 dc = g1
  alter vf2 dc = g2
  alter vf3 dc = g3
  alter vf4 dc = g4
  alter vf5 dc = g5
  alter vf6 dc = g6
  alter vf7 dc = g7
  set codetext = "$&code"

  * run past the second output fall, or the third edge on a settle code
  set check = 0
  foreach listed $settle_codes
    if code = $listed
      set check = 1
    end
  end
  let stop = 330e-12 + $bprev * 1e-12
  if code = 0
    let stop = 600e-12
  end
  if $check = 1
    let stop = stop + 178.57e-12
  end
  set stoptext = "$&stop"
  * A 0.75 ps step delays each code by under 0.1 ps against 0.5 ps and moves the steps
  * between codes by under 0.02 ps. At 1 ps the backward step at ff moved by 0.026 fine steps.
  tran 0.75p $stoptext

  * a failed measurement keeps these, which fail every row
  let tin2_s = 0
  let tout2_s = 1
  let toutf2_s = 1
  let tbar2_s = 1
  let tin3_s = 0
  let tout3_s = 1
  let tinf2_s = 0
  let tbr2_s = 1
  let tinf3_s = 0
  let tbr3_s = 1

  * delay, crossing skew and high time of the second clock edge
  meas tran tin2_s when v(ckin)=$vmid rise=2
  meas tran tout2_s when v(ck_out)=$vmid rise=2
  meas tran toutf2_s when v(ck_out)=$vmid fall=2
  meas tran tbar2_s when v(ckb_out)=$vmid fall=2
  meas tran tinf2_s when v(ckin)=$vmid fall=2
  meas tran tbr2_s when v(ckb_out)=$vmid rise=2
  let d = (tout2_s - tin2_s) * 1e12
  let db = (tbr2_s - tinf2_s) * 1e12
  let sk = abs(tbar2_s - tout2_s) * 1e12
  let du = abs(toutf2_s - tout2_s - 89.285e-12) * 1e12
  if $check = 1
    meas tran tin3_s when v(ckin)=$vmid rise=3
    meas tran tout3_s when v(ck_out)=$vmid rise=3
    * round to 0.1 fs: a difference of two equal delays prints as 1e-14 ps otherwise
    let ds = floor(abs((tout3_s - tin3_s) * 1e12 - d) * 1e4 + 0.5) / 1e4
    if ds > $settlemax
      set settlemax = "$&ds"
    end
    meas tran tinf3_s when v(ckin)=$vmid fall=3
    meas tran tbr3_s when v(ckb_out)=$vmid rise=3
    let dsb = floor(abs((tbr3_s - tinf3_s) * 1e12 - db) * 1e4 + 0.5) / 1e4
    if dsb > $settlemax
      set settlemax = "$&dsb"
    end
  end
  if code = 0
    wrdata delay_wave_code0.txt v(ckin) v(ck) v(ck_out) v(ckb_out)
    meas tran iavg_a avg i(vdly) from=tin2_s to=tin3_s
    let pw = -iavg_a * vh * 1e3
    set power = "$&pw"
  end
  if code = 143
    wrdata delay_wave_code143.txt v(ckin) v(ck) v(ck_out) v(ckb_out)
  end
  set dtext = "$&d"
  set dbtext = "$&db"
  echo "$codetext,$dtext,$dbtext" >> delay_table.csv

  * signed step from the previous code in delay order
  let st = d - $prev
  if code > 0
    if abs(st) > $stepmax
      let sa = abs(st)
      set stepmax = "$&sa"
    end
    let sb = -st
    if sb > $backmax
      set backmax = "$&sb"
    end
  end
  if fine > 0
    if st > $finemax
      set finemax = "$&st"
    end
    if st < $finemin
      set finemin = "$&st"
    end
  end
  if fine = 0
    if code > 0
      let cs = d - $coarse0
      if cs < $coarsemin
        set coarsemin = "$&cs"
      end
      if cs > $coarsemax
        set coarsemax = "$&cs"
      end
    end
    set coarse0 = "$&d"
  end
  if d < $dmin
    set dmin = "$&d"
  end
  if d > $dmax
    set dmax = "$&d"
  end
  if sk > $skewmax
    set skewmax = "$&sk"
  end
  if du > $dutymax
    set dutymax = "$&du"
  end
  set prev = "$&d"

  * the same figures for the ckb_out rising edge
  let stb = db - $bprev
  if code > 0
    if abs(stb) > $bstepmax
      let sab = abs(stb)
      set bstepmax = "$&sab"
    end
    let sbb = -stb
    if sbb > $bbackmax
      set bbackmax = "$&sbb"
    end
  end
  if fine > 0
    if stb > $bfinemax
      set bfinemax = "$&stb"
    end
    if stb < $bfinemin
      set bfinemin = "$&stb"
    end
  end
  if db < $bmin
    set bmin = "$&db"
  end
  if db > $bmax
    set bmax = "$&db"
  end
  set bprev = "$&db"
  destroy all
  let code = code + 1
end

* A fine step that is not forward leaves no unit for the backward step, so the ratio is
* printed as 1000 to fail its row.
let rng = $dmax - $dmin
let ratio = 1000
if $finemin > 0
  let ratio = $backmax / $finemin
end
echo "step_ps = $stepmax"
echo "backward_step_ps = $backmax"
echo "backward_step_fine = $&ratio"
echo "range_ps = $&rng"
echo "fine_step_max_ps = $finemax"
echo "fine_step_min_ps = $finemin"
echo "coarse_step_min_ps = $coarsemin"
echo "coarse_step_max_ps = $coarsemax"
echo "skew_ps = $skewmax"
echo "duty_error_ps = $dutymax"
echo "delay_min_ps = $dmin"
echo "settle_ps = $settlemax"
echo "delay_mw = $power"
let brng = $bmax - $bmin
let bratio = 1000
if $bfinemin > 0
  let bratio = $bbackmax / $bfinemin
end
echo "ckb_step_ps = $bstepmax"
echo "ckb_backward_step_ps = $bbackmax"
echo "ckb_backward_step_fine = $&bratio"
echo "ckb_range_ps = $&brng"
echo "ckb_fine_step_max_ps = $bfinemax"
echo "ckb_fine_step_min_ps = $bfinemin"
echo "ckb_delay_min_ps = $bmin"
.endc

.end
