rx_delay coarse code change from 7 to 8 on a running read clock

.param period=178.57p

* Step the code from 7 to 8 at ta, tc and te, and back to 7 at tb and td, c0 first and
* c3 last, because the code pins come from logic and never switch at once. The step
* times and tdata are set by the calibration run below.
.param ta=2.5n tb=2.7n tc=2.9n td=3.1n te=3.3n
.param skew0=0p skew1=3p skew2=6p skew3=9p
.param tdata=0

* estimate the termination, switch included, for the thresholds
.param rt={40.1+44*(rscale-1)}
.param kt={rt/(rt+40)}

* supplies by group
Vrxck vdd_rxck 0 {vdd}
Vrx vdd_rx 0 {vdd}
Vterm vdd_term 0 {vdd}
Vbench vdd_b 0 {vdd}
Vtie tie_lo 0 0

* bench clock, 20 ps edges through 50 ohm
Vck ck_src 0 pulse(0 {vdd} 20p 20p 20p 69.29p {period})
Rck ck_src ck_in 50

* read clock path
Xclkbuf ck_in ck_rx vdd_rxck 0 rx_clkbuf
Xdelay ck_rx c0 c1 c2 c3 f0 f1 f2 f3 f4 f5 f6 f7 ck ckb vdd_rxck 0 rx_delay
Cckw ck 0 {2f*wire_scale*cscale}
Cckbw ckb 0 {2f*wire_scale*cscale}

* coarse code between 0111 and 1000 from logic, 30 ps edges through 1 kohm
Vc0 c0s 0 pwl(0 {vdd} {ta+skew0} {vdd} {ta+skew0+30p} 0 {tb+skew0} 0 {tb+skew0+30p} {vdd}
+ {tc+skew0} {vdd} {tc+skew0+30p} 0 {td+skew0} 0 {td+skew0+30p} {vdd} {te+skew0} {vdd} {te+skew0+30p} 0)
Vc1 c1s 0 pwl(0 {vdd} {ta+skew1} {vdd} {ta+skew1+30p} 0 {tb+skew1} 0 {tb+skew1+30p} {vdd}
+ {tc+skew1} {vdd} {tc+skew1+30p} 0 {td+skew1} 0 {td+skew1+30p} {vdd} {te+skew1} {vdd} {te+skew1+30p} 0)
Vc2 c2s 0 pwl(0 {vdd} {ta+skew2} {vdd} {ta+skew2+30p} 0 {tb+skew2} 0 {tb+skew2+30p} {vdd}
+ {tc+skew2} {vdd} {tc+skew2+30p} 0 {td+skew2} 0 {td+skew2+30p} {vdd} {te+skew2} {vdd} {te+skew2+30p} 0)
Vc3 c3s 0 pwl(0 0 {ta+skew3} 0 {ta+skew3+30p} {vdd} {tb+skew3} {vdd} {tb+skew3+30p} 0
+ {tc+skew3} 0 {tc+skew3+30p} {vdd} {td+skew3} {vdd} {td+skew3+30p} 0 {te+skew3} 0 {te+skew3+30p} {vdd})
Rc0 c0s c0 1k
Rc1 c1s c1 1k
Rc2 c2s c2 1k
Rc3 c3s c3 1k

* fine code 0
Rf0 tie_lo f0 1k
Rf1 tie_lo f1 1k
Rf2 tie_lo f2 1k
Rf3 tie_lo f3 1k
Rf4 tie_lo f4 1k
Rf5 tie_lo f5 1k
Rf6 tie_lo f6 1k
Rf7 tie_lo f7 1k

* send PAM3 through 40 ohm with 25 ps edges
* Trits are PRBS7 bits of model/prbs.py in pairs (seed all ones), trit k = b(2k) + b(2k+1).
Vsrc src 0 pwl(
+ 0p {0*vdd} 267.86p {0*vdd} 292.86p {0.5*vdd} 357.14p {0.5*vdd} 382.14p {0*vdd} 535.71p {0*vdd}
+ 560.71p {1*vdd} 625.00p {1*vdd} 650.00p {0*vdd} 803.56p {0*vdd} 828.56p {0.5*vdd} 982.13p {0.5*vdd}
+ 1007.13p {0*vdd} 1071.42p {0*vdd} 1096.42p {1*vdd} 1249.99p {1*vdd} 1274.99p {0*vdd} 1339.27p {0*vdd}
+ 1364.27p {0.5*vdd} 1428.56p {0.5*vdd} 1453.56p {0*vdd} 1517.85p {0*vdd} 1542.85p {0.5*vdd} 1607.13p {0.5*vdd}
+ 1632.13p {1*vdd} 1696.41p {1*vdd} 1721.41p {0*vdd} 1785.70p {0*vdd} 1810.70p {1*vdd} 1874.98p {1*vdd}
+ 1899.98p {0.5*vdd} 2232.12p {0.5*vdd} 2257.12p {1*vdd} 2410.69p {1*vdd} 2435.69p {0.5*vdd} 2499.98p {0.5*vdd}
+ 2524.98p {0*vdd} 2678.55p {0*vdd} 2703.55p {1*vdd} 2767.84p {1*vdd} 2792.84p {0.5*vdd} 2857.12p {0.5*vdd}
+ 2882.12p {0*vdd} 2946.40p {0*vdd} 2971.40p {0.5*vdd} 3124.97p {0.5*vdd} 3149.97p {0*vdd} 3214.26p {0*vdd}
+ 3239.26p {1*vdd} 3303.55p {1*vdd} 3328.55p {0.5*vdd} 3571.40p {0.5*vdd} 3596.40p {1*vdd} 3660.68p {1*vdd}
+ 3685.68p {0.5*vdd} 3749.97p {0.5*vdd} 3774.97p {1*vdd} 3839.25p {1*vdd} 3864.25p {0.5*vdd} 3928.54p {0.5*vdd}
+ 3953.54p {1*vdd} 4017.82p {1*vdd} 4042.82p {0*vdd} 4107.11p {0*vdd} 4132.11p {0.5*vdd} 4553.53p {0.5*vdd}
+ 4578.53p {1*vdd} 4642.82p {1*vdd} 4667.82p {0.5*vdd} 4732.10p {0.5*vdd} 4757.10p {1*vdd} 4821.39p {1*vdd}
+ 4846.39p {0*vdd} 4910.68p {0*vdd} 4935.68p {1*vdd} 4999.96p {1*vdd} 5024.96p {0*vdd} 5089.24p {0*vdd}
+ 5114.24p {0.5*vdd} 5357.10p {0.5*vdd} 5382.10p {1*vdd} 5624.95p {1*vdd} 5649.95p {0.5*vdd} 5714.24p {0.5*vdd}
+ 5739.24p {0*vdd} 5892.81p {0*vdd} 5917.81p {0.5*vdd} 5982.09p {0.5*vdd} 6007.09p {0*vdd} 6160.66p {0*vdd}
+ 6185.66p {0.5*vdd} 6339.23p {0.5*vdd} 6364.23p {0*vdd} 6428.52p {0*vdd} 6453.52p {0.5*vdd} 6607.09p {0.5*vdd}
+ 6632.09p {0*vdd} 6696.38p {0*vdd} 6721.38p {0.5*vdd} 6785.66p {0.5*vdd} 6810.66p {1*vdd} 6874.94p {1*vdd}
+ 6899.94p {0.5*vdd} 7053.51p {0.5*vdd} 7078.51p {0*vdd} 7142.80p {0*vdd} 7167.80p {0.5*vdd} 7499.94p {0.5*vdd}
+ 7524.94p {1*vdd} 7589.22p {1*vdd} 7614.22p {0.5*vdd} 7767.80p {0.5*vdd} 7792.80p {0*vdd} 7857.08p {0*vdd}
+ 7882.08p {1*vdd}
+ ) td={tdata}
Rsrc src pad 40
Cpad pad 0 200f
Xterm pad 0 vdd_term rx_term

* set the references midway between the levels
Vrlo rlo 0 {vdd*(1-0.75*kt)}
Vrhi rhi 0 {vdd*(1-0.25*kt)}
Rr0 rlo vref0 1k
Rr1 rhi vref1 1k
Rr2 rlo vref2 1k
Rr3 rhi vref3 1k
Rr4 rlo vref4 1k
Rr5 rhi vref5 1k
Cr0 vref0 0 1p
Cr1 vref1 0 1p
Cr2 vref2 0 1p
Cr3 vref3 0 1p
Cr4 vref4 0 1p
Cr5 vref5 0 1p

* start the references settled, because the run starts without an operating point
.ic v(vref0)={vdd*(1-0.75*kt)} v(vref2)={vdd*(1-0.75*kt)} v(vref4)={vdd*(1-0.75*kt)}
.ic v(vref1)={vdd*(1-0.25*kt)} v(vref3)={vdd*(1-0.25*kt)} v(vref5)={vdd*(1-0.25*kt)}

* slicers, ck phase
Xsa0 pad vref0 ck sa0p sa0n vdd_rx 0 rx_slicer
Xsa1 pad vref1 ck sa1p sa1n vdd_rx 0 rx_slicer
Xsa2 pad vref2 ck sa2p sa2n vdd_rx 0 rx_slicer
Xsa3 pad vref3 ck sa3p sa3n vdd_rx 0 rx_slicer
Xsa4 pad vref4 ck sa4p sa4n vdd_rx 0 rx_slicer
Xsa5 pad vref5 ck sa5p sa5n vdd_rx 0 rx_slicer

* slicers, ckb phase
Xsb0 pad vref0 ckb sb0p sb0n vdd_rx 0 rx_slicer
Xsb1 pad vref1 ckb sb1p sb1n vdd_rx 0 rx_slicer
Xsb2 pad vref2 ckb sb2p sb2n vdd_rx 0 rx_slicer
Xsb3 pad vref3 ckb sb3p sb3n vdd_rx 0 rx_slicer
Xsb4 pad vref4 ckb sb4p sb4n vdd_rx 0 rx_slicer
Xsb5 pad vref5 ckb sb5p sb5n vdd_rx 0 rx_slicer

* selecting latches, each steered by the other phase
Xselecta sa0p sa0n sa1p sa1n sa2p sa2n sa3p sa3n sa4p sa4n sa5p sa5n b1 b0 ck a1 a0 vdd_rx 0 rx_select
Xselectb sb0p sb0n sb1p sb1n sb2p sb2n sb3p sb3n sb4p sb4n sb5p sb5n a1 a0 ckb b1 b0 vdd_rx 0 rx_select

* demultiplexer
Xdemux a1 a0 b1 b0 ck ckb q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15 k
+ vdd_rx 0 rx_demux

* des8to32 input and clock loads
Nl0 0 q0 0 0 nmos_lvt nfin=2
Nl1 0 q1 0 0 nmos_lvt nfin=2
Nl2 0 q2 0 0 nmos_lvt nfin=2
Nl3 0 q3 0 0 nmos_lvt nfin=2
Nl4 0 q4 0 0 nmos_lvt nfin=2
Nl5 0 q5 0 0 nmos_lvt nfin=2
Nl6 0 q6 0 0 nmos_lvt nfin=2
Nl7 0 q7 0 0 nmos_lvt nfin=2
Nl8 0 q8 0 0 nmos_lvt nfin=2
Nl9 0 q9 0 0 nmos_lvt nfin=2
Nl10 0 q10 0 0 nmos_lvt nfin=2
Nl11 0 q11 0 0 nmos_lvt nfin=2
Nl12 0 q12 0 0 nmos_lvt nfin=2
Nl13 0 q13 0 0 nmos_lvt nfin=2
Nl14 0 q14 0 0 nmos_lvt nfin=2
Nl15 0 q15 0 0 nmos_lvt nfin=2
Nk1 0 k 0 0 nmos_lvt nfin=8
Nk2 vdd_b k vdd_b vdd_b pmos_lvt nfin=8
Ck k 0 {1f*wire_scale*cscale}

.control
set num_threads=1
let vh = @vbench[dc]
let vm = vh / 2
set vmid = "$&vm"
let ui = 89.285e-12

* Start from zero with the supplies up (uic): the dynamic latches have no DC path.
* A short run at code 7 finds the clock phase. The data are then placed so that
* the rising ck edge samples each trit at its centre. Each step to 8 is placed so
* that c3 crosses half supply 2, 10 or 18 ps after a ck edge. In a sweep of the
* step instant over one period (clock path alone, typical corner) the shortest
* pulses came from c3 crossing up to about 25 ps after a ck edge.
tran 1p 1.0n 0 1p uic
meas tran tcal when v(ck)=$vmid rise=1 from=0.75n
let x = tcal + 10e-12 - 17.5e-12 - 0.5 * ui
let td = x - ui * floor(x / ui)
let tnear = tcal + ui * floor((2.5e-9 - tcal) / ui + 0.5)
let stepa = tnear + 2e-12 - 25e-12
let stepb = stepa + 3 * ui
let stepc = tnear + 6 * ui + 10e-12 - 25e-12
let stepd = stepc + 3 * ui
let stepe = tnear + 12 * ui + 18e-12 - 25e-12
set tdtext = "$&td"
set tatext = "$&stepa"
set tbtext = "$&stepb"
set tctext = "$&stepc"
set tdtext2 = "$&stepd"
set tetext = "$&stepe"
echo "data phase $tdtext s, steps at $tatext $tbtext $tctext $tdtext2 $tetext s"
destroy all
alterparam tdata = $tdtext
alterparam ta = $tatext
alterparam tb = $tbtext
alterparam tc = $tctext
alterparam td = $tdtext2
alterparam te = $tetext
reset

tran 1p 7.0n 0 1p uic
wrdata codechange_wave.txt v(ck) v(ckb) v(k) v(c0) v(c3) v(pad)
linearize v(ck) v(ckb) v(k) v(q0) v(q1) v(q2) v(q3) v(q4) v(q5) v(q6) v(q7) v(q8) v(q9) v(q10) v(q11) v(q12) v(q13) v(q14) v(q15)
compose steps values $tatext $tbtext $tctext $tdtext2 $tetext
compose kinds values 1 2 1 2 1
let tchange = $tetext
let tfirst = $tatext
let n = length(time)
let tc = time[1,n-1]

* shortest pulse on each clock phase: ending within 3 UI of a step to 8, of a
* step back to 7, or elsewhere after start-up
let widths = vector(6)
let p = 0
foreach phase ck ckb
  let x = v($phase)
  let up = x gt vm
  let edge = up[1,n-1] ne up[0,n-2]
  let last = -1
  let upmin = 1
  let downmin = 1
  let steadymin = 1
  let i = 500
  while i < n - 1
    if edge[i] > 0
      let tx = time[i] + (vm - x[i]) / (x[i + 1] - x[i]) * (time[i + 1] - time[i])
      if last > 0
        let width = tx - last
        let near = 0
        let j = 0
        while j < 5
          if tx > steps[j] - 10e-12
            if tx < steps[j] + 258e-12
              let near = kinds[j]
            end
          end
          let j = j + 1
        end
        if near = 1
          if width < upmin
            let upmin = width
          end
        end
        if near = 2
          if width < downmin
            let downmin = width
          end
        end
        if near = 0
          if width < steadymin
            let steadymin = width
          end
        end
      end
      let last = tx
    end
    let i = i + 1
  end
  let widths[p] = upmin * 1e12
  let widths[p + 1] = downmin * 1e12
  let widths[p + 2] = steadymin * 1e12
  let p = p + 3
end
let ckup = widths[0]
let ckdown = widths[1]
let cksteady = widths[2]
let ckbup = widths[3]
let ckbdown = widths[4]
let ckbsteady = widths[5]
let ckall = vecmin(widths[0,2])
let ckball = vecmin(widths[3,5])
echo "ck_pulse_up_min_ps = $&ckup"
echo "ckb_pulse_up_min_ps = $&ckbup"
echo "ck_pulse_back_min_ps = $&ckdown"
echo "ckb_pulse_back_min_ps = $&ckbdown"
echo "ck_pulse_steady_min_ps = $&cksteady"
echo "ckb_pulse_steady_min_ps = $&ckbsteady"
echo "ck_pulse_min_ps = $&ckall"
echo "ckb_pulse_min_ps = $&ckball"

* sent trits in order
compose sent values 0 0 0 1 0 0 2 0 0 1 1 0 2 2 0 1 0 1 2 0 2 1 1 1 1 2 2 1 0 0 2 1 0 1 1 0 2 1 1 1 2 1 2 1 2 0 1 1 1 1 1 2 1 2 0 2 0 1 1 1 2 2 2 1 0 0 1 0 0 1 1 0 1 1 0 1 2 1 1 0 1 1 1 1 2 1 1 0 2 2
let count = 90

* read each group of 8 trits at the rising ck1g4 edges and find its place in the stream
let hk = v(k) gt vm
let rk = (hk[1,n-1] gt hk[0,n-2]) * (tc gt 1.2e-9)
let edges = 0
let i = 0
while i < n - 1
  if rk[i] > 0
    let edges = edges + 1
  end
  let i = i + 1
end
let place = vector(edges)
let tedge = vector(edges)
let g = 0
let i = 0
while i < n - 1
  if rk[i] > 0
    let tedge[g] = tc[i]
    compose group values 0 0 0 0 0 0 0 0
    let legal = 1
    let k = 0
    while k < 8
      let lo = 2 * k
      let hi = 2 * k + 1
      set lotext = "$&lo"
      set hitext = "$&hi"
      let t0 = v(q$lotext)[i + 1] gt vm
      let t1 = v(q$hitext)[i + 1] gt vm
      if t1 > t0
        let legal = 0
      end
      let group[k] = t0 + t1
      let k = k + 1
    end
    let place[g] = -1
    if legal > 0
      let o = 0
      while o < count - 7
        let match = 1
        let k = 0
        while k < 8
          if sent[o + k] ne group[k]
            let match = 0
          end
          let k = k + 1
        end
        if match > 0
          let place[g] = o
        end
        let o = o + 1
      end
    end
    let pg = place[g]
    let wg = tedge[g] * 1e9
    echo "group at $&wg ns: trits $&group, stream offset $&pg"
    let g = g + 1
  end
  let i = i + 1
end

* follow the last group back while each group is the next 8 trits after the one before
let first = edges - 1
if place[first] >= 0
  while first > 0
    if place[first - 1] = place[first] - 8
      let first = first - 1
    else
      break
    end
  end
end
let after = 0
let g = first
while g < edges
  if tedge[g] > tchange
    let after = after + 1
  end
  let g = g + 1
end

* count the groups before the first step that follow each other
let before = 0
let g = 1
while g < edges
  if tedge[g] < tfirst
    if place[g - 1] >= 0
      if place[g] = place[g - 1] + 8
        let before = before + 1
      end
    end
  end
  let g = g + 1
end
echo "codechange_groups = $&edges"
echo "codechange_in_order_before = $&before"
echo "codechange_in_order_after = $&after"
if place[edges - 1] < 0
  echo "codechange: the last group is not in the stream, no recovery"
else
  if after < 3
    echo "codechange: fewer than 3 groups in order after the change, no recovery"
  else
    let g = first
    while tedge[g] < tchange
      let g = g + 1
    end
    let recover = (tedge[g] - tchange) * 1e9
    echo "codechange_recover_ns = $&recover"
  end
end
.endc

.end
