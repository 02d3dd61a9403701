* read clock buffer and delay line, every code

* supplies
vdly vdd_dly 0 {vdd}
vload vdd_load 0 {vdd}
vcode vhi 0 {vdd}

* bench clock, 20 ps edges through 50 ohm
vck cksrc 0 pulse(0 {vdd} 20p 20p 20p 69.29p 178.57p)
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

.control
set num_threads=1
let vh = @vcode[dc]
let vm = vh / 2
set vmid = "$&vm"
echo "code,delay_ps" > delay_table.csv

* sweep state, kept in variables because vectors die with each plot
set prev = 0
set coarse0 = 0
set stepmax = 0
set finemax = 0
set coarsemin = 1e6
set coarsemax = 0
set dmin = 1e6
set dmax = 0
set skewmax = 0
set dutymax = 0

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
  let stop = 150e-12 + $prev * 1e-12
  if code = 0
    let stop = 400e-12
  end
  set stoptext = "$&stop"
  tran 0.5p $stoptext

  * delay, crossing skew and high time of the first clock edge
  meas tran tin_s when v(ckin)=$vmid rise=1
  meas tran tout_s when v(ck_out)=$vmid rise=1
  meas tran toutf_s when v(ck_out)=$vmid fall=1
  meas tran tbar_s when v(ckb_out)=$vmid fall=1
  if code = 0
    wrdata delay_wave_code0.txt v(ckin) v(ck) v(ck_out) v(ckb_out)
    meas tran iavg_a avg i(vdly) from=208.6p to=387.2p
    let pw = -iavg_a * vh * 1e3
    set power = "$&pw"
  end
  let d = (tout_s - tin_s) * 1e12
  let sk = abs(tbar_s - tout_s) * 1e12
  let du = abs(toutf_s - tout_s - 89.285e-12) * 1e12
  set dtext = "$&d"
  if code = 143
    wrdata delay_wave_code143.txt v(ckin) v(ck) v(ck_out) v(ckb_out)
  end
  echo "$codetext,$dtext" >> delay_table.csv

  let dprev = $prev
  let st = abs(d - dprev)
  if code > 0
    if st > $stepmax
      set stepmax = "$&st"
    end
  end
  if fine > 0
    if st > $finemax
      set finemax = "$&st"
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
  destroy all
  let code = code + 1
end

let rng = $dmax - $dmin
echo "step_ps = $stepmax"
echo "range_ps = $&rng"
echo "fine_step_max_ps = $finemax"
echo "coarse_step_min_ps = $coarsemin"
echo "coarse_step_max_ps = $coarsemax"
echo "skew_ps = $skewmax"
echo "duty_error_ps = $dutymax"
echo "delay_min_ps = $dmin"
echo "delay_mw = $power"
.endc

.end
