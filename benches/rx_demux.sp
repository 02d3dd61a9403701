* read demultiplexer, every divider start state

.param early=20p late=65p

* supplies
vdde vdd_e 0 {vdd}
vddl vdd_l 0 {vdd}
vbench vdd_b 0 {vdd}

* bench clocks, 20 ps edges through 50 ohm
vck cks 0 pulse(0 {vdd} 40p 20p 20p 69.29p 178.57p)
vckb ckbs 0 pulse({vdd} 0 40p 20p 20p 69.29p 178.57p)
rck cks ck 50
rckb ckbs ckb 50

* trit stream, a on the ck phase and b on the ckb phase
* Edges of the early copy start 20 ps after their clock edge and those of the late
* copy 65 ps after, so that every edge lies inside the contract window of 20 to 80 ps.
va1e a1es 0 pwl(0.00p {0*vdd} 585.71p {0*vdd} 600.71p {1*vdd} 764.28p {1*vdd} 779.28p {0*vdd} 1835.70p {0*vdd} 1850.70p {1*vdd} 2014.27p {1*vdd} 2029.27p {0*vdd} 2371.41p {0*vdd} 2386.41p {1*vdd} 2907.12p {1*vdd} 2922.12p {0*vdd} 3264.26p {0*vdd} 3279.26p {1*vdd} 3442.83p {1*vdd} 3457.83p {0*vdd} 4157.11p {0*vdd} 4172.11p {1*vdd}) td={early}
ra1e a1es a1e 1k
va1l a1ls 0 pwl(0.00p {0*vdd} 585.71p {0*vdd} 600.71p {1*vdd} 764.28p {1*vdd} 779.28p {0*vdd} 1835.70p {0*vdd} 1850.70p {1*vdd} 2014.27p {1*vdd} 2029.27p {0*vdd} 2371.41p {0*vdd} 2386.41p {1*vdd} 2907.12p {1*vdd} 2922.12p {0*vdd} 3264.26p {0*vdd} 3279.26p {1*vdd} 3442.83p {1*vdd} 3457.83p {0*vdd} 4157.11p {0*vdd} 4172.11p {1*vdd}) td={late}
ra1l a1ls a1l 1k
va0e a0es 0 pwl(0.00p {1*vdd} 407.14p {1*vdd} 422.14p {0*vdd} 585.71p {0*vdd} 600.71p {1*vdd} 942.85p {1*vdd} 957.85p {0*vdd} 1478.56p {0*vdd} 1493.56p {1*vdd} 1657.13p {1*vdd} 1672.13p {0*vdd} 1835.70p {0*vdd} 1850.70p {1*vdd} 2014.27p {1*vdd} 2029.27p {0*vdd} 2371.41p {0*vdd} 2386.41p {1*vdd} 3085.69p {1*vdd} 3100.69p {0*vdd} 3264.26p {0*vdd} 3279.26p {1*vdd} 3621.40p {1*vdd} 3636.40p {0*vdd} 3978.54p {0*vdd} 3993.54p {1*vdd}) td={early}
ra0e a0es a0e 1k
va0l a0ls 0 pwl(0.00p {1*vdd} 407.14p {1*vdd} 422.14p {0*vdd} 585.71p {0*vdd} 600.71p {1*vdd} 942.85p {1*vdd} 957.85p {0*vdd} 1478.56p {0*vdd} 1493.56p {1*vdd} 1657.13p {1*vdd} 1672.13p {0*vdd} 1835.70p {0*vdd} 1850.70p {1*vdd} 2014.27p {1*vdd} 2029.27p {0*vdd} 2371.41p {0*vdd} 2386.41p {1*vdd} 3085.69p {1*vdd} 3100.69p {0*vdd} 3264.26p {0*vdd} 3279.26p {1*vdd} 3621.40p {1*vdd} 3636.40p {0*vdd} 3978.54p {0*vdd} 3993.54p {1*vdd}) td={late}
ra0l a0ls a0l 1k
vb1e b1es 0 pwl(0.00p {0*vdd} 317.86p {0*vdd} 332.86p {1*vdd} 496.42p {1*vdd} 511.42p {0*vdd} 853.56p {0*vdd} 868.56p {1*vdd} 1210.71p {1*vdd} 1225.71p {0*vdd} 2103.55p {0*vdd} 2118.55p {1*vdd} 2282.12p {1*vdd} 2297.12p {0*vdd} 2460.69p {0*vdd} 2475.69p {1*vdd} 2639.26p {1*vdd} 2654.26p {0*vdd} 2817.83p {0*vdd} 2832.83p {1*vdd} 2996.40p {1*vdd} 3011.40p {0*vdd} 3710.68p {0*vdd} 3725.68p {1*vdd} 4246.39p {1*vdd} 4261.39p {0*vdd}) td={early}
rb1e b1es b1e 1k
vb1l b1ls 0 pwl(0.00p {0*vdd} 317.86p {0*vdd} 332.86p {1*vdd} 496.42p {1*vdd} 511.42p {0*vdd} 853.56p {0*vdd} 868.56p {1*vdd} 1210.71p {1*vdd} 1225.71p {0*vdd} 2103.55p {0*vdd} 2118.55p {1*vdd} 2282.12p {1*vdd} 2297.12p {0*vdd} 2460.69p {0*vdd} 2475.69p {1*vdd} 2639.26p {1*vdd} 2654.26p {0*vdd} 2817.83p {0*vdd} 2832.83p {1*vdd} 2996.40p {1*vdd} 3011.40p {0*vdd} 3710.68p {0*vdd} 3725.68p {1*vdd} 4246.39p {1*vdd} 4261.39p {0*vdd}) td={late}
rb1l b1ls b1l 1k
vb0e b0es 0 pwl(0.00p {0*vdd} 317.86p {0*vdd} 332.86p {1*vdd} 496.42p {1*vdd} 511.42p {0*vdd} 853.56p {0*vdd} 868.56p {1*vdd} 1210.71p {1*vdd} 1225.71p {0*vdd} 1389.28p {0*vdd} 1404.28p {1*vdd} 1567.85p {1*vdd} 1582.85p {0*vdd} 1924.98p {0*vdd} 1939.98p {1*vdd} 2282.12p {1*vdd} 2297.12p {0*vdd} 2460.69p {0*vdd} 2475.69p {1*vdd} 2639.26p {1*vdd} 2654.26p {0*vdd} 2817.83p {0*vdd} 2832.83p {1*vdd} 2996.40p {1*vdd} 3011.40p {0*vdd} 3532.11p {0*vdd} 3547.11p {1*vdd} 4246.39p {1*vdd} 4261.39p {0*vdd}) td={early}
rb0e b0es b0e 1k
vb0l b0ls 0 pwl(0.00p {0*vdd} 317.86p {0*vdd} 332.86p {1*vdd} 496.42p {1*vdd} 511.42p {0*vdd} 853.56p {0*vdd} 868.56p {1*vdd} 1210.71p {1*vdd} 1225.71p {0*vdd} 1389.28p {0*vdd} 1404.28p {1*vdd} 1567.85p {1*vdd} 1582.85p {0*vdd} 1924.98p {0*vdd} 1939.98p {1*vdd} 2282.12p {1*vdd} 2297.12p {0*vdd} 2460.69p {0*vdd} 2475.69p {1*vdd} 2639.26p {1*vdd} 2654.26p {0*vdd} 2817.83p {0*vdd} 2832.83p {1*vdd} 2996.40p {1*vdd} 3011.40p {0*vdd} 3532.11p {0*vdd} 3547.11p {1*vdd} 4246.39p {1*vdd} 4261.39p {0*vdd}) td={late}
rb0l b0ls b0l 1k

xe a1e a0e b1e b0e ck ckb qe0 qe1 qe2 qe3 qe4 qe5 qe6 qe7 qe8 qe9 qe10 qe11 qe12 qe13 qe14 qe15 ke vdd_e 0 rx_demux
xl a1l a0l b1l b0l ck ckb ql0 ql1 ql2 ql3 ql4 ql5 ql6 ql7 ql8 ql9 ql10 ql11 ql12 ql13 ql14 ql15 kl vdd_l 0 rx_demux

* des8to32 input and clock loads
Nle0 0 qe0 0 0 nmos_lvt nfin=2
Nll0 0 ql0 0 0 nmos_lvt nfin=2
Nle1 0 qe1 0 0 nmos_lvt nfin=2
Nll1 0 ql1 0 0 nmos_lvt nfin=2
Nle2 0 qe2 0 0 nmos_lvt nfin=2
Nll2 0 ql2 0 0 nmos_lvt nfin=2
Nle3 0 qe3 0 0 nmos_lvt nfin=2
Nll3 0 ql3 0 0 nmos_lvt nfin=2
Nle4 0 qe4 0 0 nmos_lvt nfin=2
Nll4 0 ql4 0 0 nmos_lvt nfin=2
Nle5 0 qe5 0 0 nmos_lvt nfin=2
Nll5 0 ql5 0 0 nmos_lvt nfin=2
Nle6 0 qe6 0 0 nmos_lvt nfin=2
Nll6 0 ql6 0 0 nmos_lvt nfin=2
Nle7 0 qe7 0 0 nmos_lvt nfin=2
Nll7 0 ql7 0 0 nmos_lvt nfin=2
Nle8 0 qe8 0 0 nmos_lvt nfin=2
Nll8 0 ql8 0 0 nmos_lvt nfin=2
Nle9 0 qe9 0 0 nmos_lvt nfin=2
Nll9 0 ql9 0 0 nmos_lvt nfin=2
Nle10 0 qe10 0 0 nmos_lvt nfin=2
Nll10 0 ql10 0 0 nmos_lvt nfin=2
Nle11 0 qe11 0 0 nmos_lvt nfin=2
Nll11 0 ql11 0 0 nmos_lvt nfin=2
Nle12 0 qe12 0 0 nmos_lvt nfin=2
Nll12 0 ql12 0 0 nmos_lvt nfin=2
Nle13 0 qe13 0 0 nmos_lvt nfin=2
Nll13 0 ql13 0 0 nmos_lvt nfin=2
Nle14 0 qe14 0 0 nmos_lvt nfin=2
Nll14 0 ql14 0 0 nmos_lvt nfin=2
Nle15 0 qe15 0 0 nmos_lvt nfin=2
Nll15 0 ql15 0 0 nmos_lvt nfin=2
Nke1 0 ke 0 0 nmos_lvt nfin=8
Nke2 vdd_b ke vdd_b vdd_b pmos_lvt nfin=8
Nkl1 0 kl 0 0 nmos_lvt nfin=8
Nkl2 vdd_b kl vdd_b vdd_b pmos_lvt nfin=8
Cke ke 0 {1f*wire_scale*cscale}
Ckl kl 0 {1f*wire_scale*cscale}

* divider start state, forced for the first 30 ps
.model preset sw vt=0.5 vh=0.1 ron=100 roff=1e12
vpre pre 0 pwl(0 1 20p 1 30p 0)
vs1 s1 0 dc 0
vs2 s2 0 dc 0
Sxe1 xe.x1s s1 pre 0 preset
Sxe2 xe.x2s s2 pre 0 preset
Sxl1 xl.x1s s1 pre 0 preset
Sxl2 xl.x2s s2 pre 0 preset

.control
set num_threads=1
let vh = @vbench[dc]
let vm = vh / 2
compose sent values 1 0 1 2 0 0 2 0 1 2 0 2 0 0 0 1 1 0 0 0 2 1 0 2 0 0 2 2 2 0 2 2 1 0 0 0 2 0 1 1 0 2 0 2 1 2 2 0
set errors = 0
set setupmin = 1e6
set holdmin = 1e6

* the four counter states (q1, q2) = 00, 10, 11, 01
compose q1list values 0 1 1 0
compose q2list values 0 0 1 1
let state = 0
while state < 4
  let p1 = vh * (1 - q1list[state])
  let p2 = vh * (1 - q2list[state])
  alter vs1 dc = p1
  alter vs2 dc = p2
  set statetext = "$&state"
  * Start from the forced state without an operating point. The dynamic latch
  * nodes have no DC path, and the operating point fails at the slow corner.
  tran 1p 4.4n uic

  if state = 0
    wrdata demux_wave_state0.txt v(ck) v(ke) v(a0e) v(b0e) v(qe0) v(qe1) v(qe2) v(qe3) v(qe4) v(qe5) v(qe6) v(qe7) v(qe8) v(qe9) v(qe10) v(qe11) v(qe12) v(qe13) v(qe14) v(qe15)
    meas tran idemux_a avg i(vdde) from=1.2n to=4.057n
    let pw = -idemux_a * vh * 1e3
    set power = "$&pw"
  end

  linearize
  let n = length(time)
  let tc = time[1,n-1]
  let statebad = 0
  foreach inst e l
    * rising ck1g4 edges after the first frame
    let hk = v(k$inst) gt vm
    let rk = (hk[1,n-1] gt hk[0,n-2]) * (tc gt 1.2e-9) * (tc lt 4.3e-9)
    let bad = 0
    let offset = -1
    let edge = 0
    let i = 0
    while i < n - 1
      if rk[i] > 0
        let te = tc[i]
        * sample the 8 trits
        compose group values 0 0 0 0 0 0 0 0
        let k = 0
        while k < 8
          let lo = 2 * k
          let hi = 2 * k + 1
          set lotext = "$&lo"
          set hitext = "$&hi"
          let t0 = v(q$inst$lotext)[i + 1] gt vm
          let t1 = v(q$inst$hitext)[i + 1] gt vm
          if t1 > t0
            let bad = 1
          end
          let group[k] = t0 + t1
          let k = k + 1
        end
        * find the stream offset on the first group, then follow it
        if offset < 0
          let o = 0
          while o < 41
            let match = 1
            let k = 0
            while k < 8
              if sent[o + k] ne group[k]
                let match = 0
              end
              let k = k + 1
            end
            if match > 0
              if offset < 0
                let offset = o
              end
            end
            let o = o + 1
          end
          if offset < 0
            let bad = 1
            let offset = 100
          end
        else
          let offset = offset + 8
          if offset < 41
            let k = 0
            while k < 8
              if sent[offset + k] ne group[k]
                let bad = 1
              end
              let k = k + 1
            end
          end
        end
        * settling before and after this edge, over all 16 outputs
        let bit = 0
        while bit < 16
          set bittext = "$&bit"
          let hq = v(q$inst$bittext) gt vm
          let cq = hq[1,n-1] ne hq[0,n-2]
          let before = vecmax(cq * tc * (tc lt te))
          let after = vecmin(tc + (1 - cq * (tc gt te)))
          let su = (te - before) * 1e12
          let ho = (after - te) * 1e12
          if su < $setupmin
            set setupmin = "$&su"
          end
          if ho < $holdmin
            set holdmin = "$&ho"
          end
          let bit = bit + 1
        end
        let edge = edge + 1
      end
      let i = i + 1
    end
    if edge < 3
      let bad = 1
    end
    set offtext = "$&offset"
    set badtext = "$&bad"
    echo "state $statetext copy $inst: last offset $offtext, order error $badtext"
    if bad > 0
      let statebad = 1
    end
  end
  if statebad > 0
    let e = $errors + 1
    set errors = "$&e"
  end
  destroy all
  let state = state + 1
end

echo "demux_order_errors = $errors"
echo "demux_setup_ps = $setupmin"
echo "demux_hold_ps = $holdmin"
echo "demux_mw = $power"
.endc

.end
