* rx_select bench: both read phases on a PAM3 pattern with one-tap ISI
.param period=178.57p

* estimate the termination, switch included, for the ideal thresholds
.param rt={40.1+44*(rscale-1)}
.param kt={rt/(rt+40)}

* split the supplies: front end, termination, bench
Vfe vfe 0 {vdd}
Vterm vterm 0 {vdd}
Vdd vdd 0 {vdd}

* drive complementary clocks through 50 ohm, 20 ps edges, both low at the start
Vck ckraw 0 pulse(0 {vdd} 100p 20p 20p {period/2-20p} {period})
Vckb ckbraw 0 pulse(0 {vdd} {100p-period/2} 20p 20p {period/2-20p} {period})
Rck ckraw ck 50
Rckb ckbraw ckb 50

* add each phase's clock wire to its six slicers, select and demux, as in benches delay and codechange
Cck_wire ck 0 {2f*wire_scale*cscale}
Cckb_wire ckb 0 {2f*wire_scale*cscale}

* send PAM3 through 40 ohm with 25 ps edges, h1 = 0.16 h0 built into the levels
Vsrc src 0 pwl(
+ 0.00p {0.50000*vdd}
+ 142.14p {0.50000*vdd}
+ 167.14p {0.50000*vdd}
+ 231.43p {0.50000*vdd}
+ 256.43p {0.50000*vdd}
+ 320.71p {0.50000*vdd}
+ 345.71p {0.50000*vdd}
+ 410.00p {0.50000*vdd}
+ 435.00p {0.50000*vdd}
+ 499.29p {0.50000*vdd}
+ 524.29p {0.06897*vdd}
+ 588.57p {0.06897*vdd}
+ 613.57p {0.43103*vdd}
+ 677.86p {0.43103*vdd}
+ 702.86p {0.93103*vdd}
+ 767.14p {0.93103*vdd}
+ 792.14p {0.13793*vdd}
+ 856.43p {0.13793*vdd}
+ 881.43p {0.00000*vdd}
+ 945.71p {0.00000*vdd}
+ 970.71p {0.86207*vdd}
+ 1035.00p {0.86207*vdd}
+ 1060.00p {0.13793*vdd}
+ 1124.29p {0.13793*vdd}
+ 1149.29p {0.43103*vdd}
+ 1213.57p {0.43103*vdd}
+ 1238.57p {0.93103*vdd}
+ 1302.86p {0.93103*vdd}
+ 1327.86p {0.13793*vdd}
+ 1392.14p {0.13793*vdd}
+ 1417.14p {0.86207*vdd}
+ 1481.43p {0.86207*vdd}
+ 1506.43p {0.13793*vdd}
+ 1570.71p {0.13793*vdd}
+ 1595.71p {0.00000*vdd}
+ 1660.00p {0.00000*vdd}
+ 1685.00p {0.00000*vdd}
+ 1749.29p {0.00000*vdd}
+ 1774.29p {0.43103*vdd}
+ 1838.57p {0.43103*vdd}
+ 1863.57p {0.50000*vdd}
+ 1927.86p {0.50000*vdd}
+ 1952.86p {0.06897*vdd}
+ 2017.14p {0.06897*vdd}
+ 2042.14p {0.00000*vdd}
+ 2106.43p {0.00000*vdd}
+ 2131.43p {0.00000*vdd}
+ 2195.71p {0.00000*vdd}
+ 2220.71p {0.86207*vdd}
+ 2285.00p {0.86207*vdd}
+ 2310.00p {0.56897*vdd}
+ 2374.29p {0.56897*vdd}
+ 2399.29p {0.06897*vdd}
+ 2463.57p {0.06897*vdd}
+ 2488.57p {0.86207*vdd}
+ 2552.86p {0.86207*vdd}
+ 2577.86p {0.13793*vdd}
+ 2642.14p {0.13793*vdd}
+ 2667.14p {0.00000*vdd}
+ 2731.43p {0.00000*vdd}
+ 2756.43p {0.86207*vdd}
+ 2820.71p {0.86207*vdd}
+ 2845.71p {1.00000*vdd}
+ 2910.00p {1.00000*vdd}
+ 2935.00p {1.00000*vdd}
+ 2999.29p {1.00000*vdd}
+ 3024.29p {0.13793*vdd}
+ 3088.57p {0.13793*vdd}
+ 3113.57p {0.86207*vdd}
+ 3177.86p {0.86207*vdd}
+ 3202.86p {1.00000*vdd}
+ 3267.14p {1.00000*vdd}
+ 3292.14p {0.56897*vdd}
+ 3356.43p {0.56897*vdd}
+ 3381.43p {0.06897*vdd}
+ 3445.71p {0.06897*vdd}
+ 3470.71p {0.00000*vdd}
+ 3535.00p {0.00000*vdd}
+ 3560.00p {0.00000*vdd}
+ 3624.29p {0.00000*vdd}
+ 3649.29p {0.86207*vdd}
+ 3713.57p {0.86207*vdd}
+ 3738.57p {0.13793*vdd}
+ 3802.86p {0.13793*vdd}
+ 3827.86p {0.43103*vdd}
+ 3892.14p {0.43103*vdd}
+ 3917.14p {0.50000*vdd}
+ 3981.43p {0.50000*vdd}
+ 4006.43p {0.06897*vdd}
+ 4070.71p {0.06897*vdd}
+ 4095.71p {0.86207*vdd}
+ 4160.00p {0.86207*vdd}
+ 4185.00p {0.13793*vdd}
+ 4249.29p {0.13793*vdd}
+ 4274.29p {0.86207*vdd}
+ 4545.71p {0.86207*vdd}
+ )
Rsrc src pad 40
Cpad pad 0 200f
Xterm pad 0 vterm rx_term

* route the pad to the twelve slicer gates, one local net of about 1 um
* The asap7 wire RC of the OpenROAD flow gives a signal wire 32 ohm and 0.17 fF a um.
Rpad_wire pad sin {30*rscale}
Cpad_wire sin 0 {0.15f*wire_scale*cscale}

* set the references at the ideal DFE thresholds, vref(2p+j) for class p and threshold j
Vr0 r0 0 {vdd*(1-kt*(0.5-0.5*(-0.5-0.16)/1.16))}
Vr1 r1 0 {vdd*(1-kt*(0.5-0.5*(0.5-0.16)/1.16))}
Vr2 r2 0 {vdd*(1-kt*(0.5-0.5*(-0.5)/1.16))}
Vr3 r3 0 {vdd*(1-kt*(0.5-0.5*(0.5)/1.16))}
Vr4 r4 0 {vdd*(1-kt*(0.5-0.5*(-0.5+0.16)/1.16))}
Vr5 r5 0 {vdd*(1-kt*(0.5-0.5*(0.5+0.16)/1.16))}
Rr0 r0 vref0 1k
Rr1 r1 vref1 1k
Rr2 r2 vref2 1k
Rr3 r3 vref3 1k
Rr4 r4 vref4 1k
Rr5 r5 vref5 1k
Cr0 vref0 0 1p
Cr1 vref1 0 1p
Cr2 vref2 0 1p
Cr3 vref3 0 1p
Cr4 vref4 0 1p
Cr5 vref5 0 1p

* sample phase a on ck
Xa0 sin vref0 ck a0p a0n vfe 0 rx_slicer
Xa1 sin vref1 ck a1p a1n vfe 0 rx_slicer
Xa2 sin vref2 ck a2p a2n vfe 0 rx_slicer
Xa3 sin vref3 ck a3p a3n vfe 0 rx_slicer
Xa4 sin vref4 ck a4p a4n vfe 0 rx_slicer
Xa5 sin vref5 ck a5p a5n vfe 0 rx_slicer

* sample phase b on ckb
Xb0 sin vref0 ckb b0p b0n vfe 0 rx_slicer
Xb1 sin vref1 ckb b1p b1n vfe 0 rx_slicer
Xb2 sin vref2 ckb b2p b2n vfe 0 rx_slicer
Xb3 sin vref3 ckb b3p b3n vfe 0 rx_slicer
Xb4 sin vref4 ckb b4p b4n vfe 0 rx_slicer
Xb5 sin vref5 ckb b5p b5n vfe 0 rx_slicer

* select, each phase steered by the other
Xsa a0p a0n a1p a1n a2p a2n a3p a3n a4p a4n a5p a5n tb1 tb0 ck ta1 ta0 vfe 0 rx_select
Xsb b0p b0n b1p b1n b2p b2n b3p b3n b4p b4n b5p b5n ta1 ta0 ckb tb1 tb0 vfe 0 rx_select

* add the wire from each slicer output to its select gate, one local net each
Ca0p_wire a0p 0 {0.15f*wire_scale*cscale}
Ca0n_wire a0n 0 {0.15f*wire_scale*cscale}
Ca1p_wire a1p 0 {0.15f*wire_scale*cscale}
Ca1n_wire a1n 0 {0.15f*wire_scale*cscale}
Ca2p_wire a2p 0 {0.15f*wire_scale*cscale}
Ca2n_wire a2n 0 {0.15f*wire_scale*cscale}
Ca3p_wire a3p 0 {0.15f*wire_scale*cscale}
Ca3n_wire a3n 0 {0.15f*wire_scale*cscale}
Ca4p_wire a4p 0 {0.15f*wire_scale*cscale}
Ca4n_wire a4n 0 {0.15f*wire_scale*cscale}
Ca5p_wire a5p 0 {0.15f*wire_scale*cscale}
Ca5n_wire a5n 0 {0.15f*wire_scale*cscale}
Cb0p_wire b0p 0 {0.15f*wire_scale*cscale}
Cb0n_wire b0n 0 {0.15f*wire_scale*cscale}
Cb1p_wire b1p 0 {0.15f*wire_scale*cscale}
Cb1n_wire b1n 0 {0.15f*wire_scale*cscale}
Cb2p_wire b2p 0 {0.15f*wire_scale*cscale}
Cb2n_wire b2n 0 {0.15f*wire_scale*cscale}
Cb3p_wire b3p 0 {0.15f*wire_scale*cscale}
Cb3n_wire b3n 0 {0.15f*wire_scale*cscale}
Cb4p_wire b4p 0 {0.15f*wire_scale*cscale}
Cb4n_wire b4n 0 {0.15f*wire_scale*cscale}
Cb5p_wire b5p 0 {0.15f*wire_scale*cscale}
Cb5n_wire b5n 0 {0.15f*wire_scale*cscale}

* add the trit wires to the other phase's select and the demux, one local net each
Cta1_wire ta1 0 {0.15f*wire_scale*cscale}
Cta0_wire ta0 0 {0.15f*wire_scale*cscale}
Ctb1_wire tb1 0 {0.15f*wire_scale*cscale}
Ctb0_wire tb0 0 {0.15f*wire_scale*cscale}

* load each trit wire with a 2-fin inverter for the demux
Nla1p la1 ta1 vdd vdd pmos_lvt nfin=2
Nla1n la1 ta1 0 0 nmos_lvt nfin=2
Nla0p la0 ta0 vdd vdd pmos_lvt nfin=2
Nla0n la0 ta0 0 0 nmos_lvt nfin=2
Nlb1p lb1 tb1 vdd vdd pmos_lvt nfin=2
Nlb1n lb1 tb1 0 0 nmos_lvt nfin=2
Nlb0p lb0 tb0 vdd vdd pmos_lvt nfin=2
Nlb0n lb0 tb0 0 0 nmos_lvt nfin=2

.tran 1p 4546p 0 0.5p
.control
run

* average the front-end power over 20 clock periods
meas tran qfe integ i(vfe) from=500p to=4071.4p
let fe_uw = -1e6*v(vdd)[0]*qfe/3571.4p
echo "frontend_uw = $&fe_uw"

* read the termination at the quiet start, pad at the trit-1 level
let term_ohm = (v(vdd)[0] - v(pad)[0])/(-i(vterm)[0])
echo "term_ohm = $&term_ohm"

* resample on the 1 ps grid
linearize v(ta0) v(ta1) v(tb0) v(tb1) v(vdd) v(ck) v(pad) v(a0p) v(a0n) v(a1p) v(a1n) v(a2p) v(a2n) v(a3p) v(a3n) v(a4p) v(a4n) v(a5p) v(a5n) v(b0p) v(b0n) v(b1p) v(b1n) v(b2p) v(b2n) v(b3p) v(b3n) v(b4p) v(b4n) v(b5p) v(b5n) v(xsa.sn0) v(xsa.rn0) v(xsa.sn1) v(xsa.rn1) v(xsb.sn0) v(xsb.rn0) v(xsb.sn1) v(xsb.rn1)
let vd = v(vdd)[0]
let vh = vd/2
let hi = 0.9*vd
let lo = 0.1*vd

* compare decided trits with sent ones, phase a even and phase b odd
compose sent values 1 1 1 1 1 0 1 2 0 0 2 0 1 2 0 2 0 0 0 1 1 0 0 0 2 1 0 2 0 0 2 2 2 0 2 2 1 0 0 0 2 0 1 1 0 2 0 2
let errors = 0
let k = 4
while k < 48
  let idx = floor(110 + k*89.2857 + 170 + 0.5)
  let got = (v(ta1)[idx] gt vh) + (v(ta0)[idx] gt vh)
  if k % 2 eq 1
    let got = (v(tb1)[idx] gt vh) + (v(tb0)[idx] gt vh)
  end
  if got ne sent[k]
    let errors = errors + 1
    let sk = sent[k]
    echo "trit $&k sent $&sk got $&got"
  end
  let k = k + 1
end
echo "select_errors = $&errors"

* find the last settling of each trit wire after its own clock rise
let nl = length(time) - 1
let tnow = time[1,nl]
let pha = tnow - 110p - 178.57p*floor((tnow - 110p)/178.57p)
let phb = tnow - 199.29p - 178.57p*floor((tnow - 199.29p)/178.57p)
let late = tnow gt 500p
let x = v(ta0)
let ea = ((x[1,nl] gt hi)*(x[0,nl-1] le hi) + (x[1,nl] lt lo)*(x[0,nl-1] ge lo))*pha*late
let x = v(ta1)
let eb = ((x[1,nl] gt hi)*(x[0,nl-1] le hi) + (x[1,nl] lt lo)*(x[0,nl-1] ge lo))*pha*late
let x = v(tb0)
let ec = ((x[1,nl] gt hi)*(x[0,nl-1] le hi) + (x[1,nl] lt lo)*(x[0,nl-1] ge lo))*phb*late
let x = v(tb1)
let ed = ((x[1,nl] gt hi)*(x[0,nl-1] le hi) + (x[1,nl] lt lo)*(x[0,nl-1] ge lo))*phb*late
let tda = vecmax(ea)
let tdb = vecmax(eb)
let tdc = vecmax(ec)
let tdd = vecmax(ed)
let td = tda
if tdb gt td
  let td = tdb
end
if tdc gt td
  let td = tdc
end
if tdd gt td
  let td = tdd
end
let td = 1e12*td
echo "t_decide_ps = $&td"

* check that a phase's slicers are back in reset before the other phase's trit moves
let first_a = 1
foreach node ta0 ta1
  let x = v($node)
  let c = ((x[1,nl] gt hi)*(x[0,nl-1] le hi) + (x[1,nl] lt lo)*(x[0,nl-1] ge lo))*late
  let z = vecmin(c*pha + (1 - c))
  if z lt first_a
    let first_a = z
  end
end
let first_b = 1
foreach node tb0 tb1
  let x = v($node)
  let c = ((x[1,nl] gt hi)*(x[0,nl-1] le hi) + (x[1,nl] lt lo)*(x[0,nl-1] ge lo))*late
  let z = vecmin(c*phb + (1 - c))
  if z lt first_b
    let first_b = z
  end
end
let reset_a = 0
foreach node a0p a0n a1p a1n a2p a2n a3p a3n a4p a4n a5p a5n
  let x = v($node)
  let z = vecmax((x[1,nl] lt lo)*(x[0,nl-1] ge lo)*late*phb)
  if z gt reset_a
    let reset_a = z
  end
end
let reset_b = 0
foreach node b0p b0n b1p b1n b2p b2n b3p b3n b4p b4n b5p b5n
  let x = v($node)
  let z = vecmax((x[1,nl] lt lo)*(x[0,nl-1] ge lo)*late*pha)
  if z gt reset_b
    let reset_b = z
  end
end
let margin = first_b - reset_a
if first_a - reset_b lt margin
  let margin = first_a - reset_b
end
let margin = 1e12*margin
let reset_worst = reset_a
if reset_b gt reset_worst
  let reset_worst = reset_b
end
let reset_worst = 1e12*reset_worst
let t_hold = first_a
if first_b lt t_hold
  let t_hold = first_b
end
let t_hold = 1e12*t_hold
echo "t_hold_ps = $&t_hold"
echo "t_reset_ps = $&reset_worst"
echo "race_margin_ps = $&margin"

* check that a dynamic node left alone stays high through its evaluation
let dyn = vd
foreach node xsa.sn0 xsa.rn0 xsa.sn1 xsa.rn1
  let x = v($node)
  let k = 3
  while k < 23
    let i0 = floor(110 + k*178.57 + 5)
    let i1 = floor(110 + k*178.57 + 85)
    let z = vecmin(x[i0,i1])
    if z gt vh
      if z lt dyn
        let dyn = z
      end
    end
    let k = k + 1
  end
end
foreach node xsb.sn0 xsb.rn0 xsb.sn1 xsb.rn1
  let x = v($node)
  let k = 3
  while k < 23
    let i0 = floor(199.29 + k*178.57 + 5)
    let i1 = floor(199.29 + k*178.57 + 85)
    let z = vecmin(x[i0,i1])
    if z gt vh
      if z lt dyn
        let dyn = z
      end
    end
    let k = k + 1
  end
end
let dynamic_min_frac = dyn/vd
echo "dynamic_min_frac = $&dynamic_min_frac"
wrdata select_wave.txt v(ck) v(pad) v(ta1) v(ta0) v(tb1) v(tb0)
.endc
.end
