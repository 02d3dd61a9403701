* tx_clkgen quadrature phase error and power
.param period=178.57p

* supplies
Vclk vclk 0 {vdd}
Vload vload 0 {vdd}

* 5.6 GHz bench clock through 50 ohm
Vck ckraw 0 pulse(0 {vdd} 30p 20p 20p {period/2-20p} {period})
Rck ckraw ck 50
Cck_wire ck 0 {0.15f*wire_scale*cscale}

Xclk ck p0 p90 p180 p270 ck1g4 vclk 0 tx_clkgen

* mux4 and serializer gate load on each phase, divider load on ck1g4
* Each phase drives 40 fins of tx_mux4 clock gates, and ck2g8_0 and ck2g8_180 two more in tx_ser2.
Xl0 p0 l0 vload 0 tx_clkgen_load phase_fins=42
Xl90 p90 l90 vload 0 tx_clkgen_load phase_fins=40
Xl180 p180 l180 vload 0 tx_clkgen_load phase_fins=42
Xl270 p270 l270 vload 0 tx_clkgen_load phase_fins=40
Xl1g4 ck1g4 l1g4 vload 0 tx_clkgen_load phase_fins=28

.subckt tx_clkgen_load in out vdd vss phase_fins=16
N1 out in vdd vdd pmos_lvt nfin={phase_fins/2}
N2 out in vss vss nmos_lvt nfin={phase_fins/2}
Cout out vss {0.5f*cscale}
.ends tx_clkgen_load

.tran 0.5p 4.5n
.control
run
let vhalf = v(vclk)[0]/2
let quarter = 178.57p/2

* rising edges over one ck1g4 period, because alternate ck2g8 periods see
* the 1.4 GHz divider load differently
meas tran t0a when v(p0)=$&vhalf rise=1 td=2n
meas tran t90a when v(p90)=$&vhalf rise=1 td=$&t0a
meas tran t180a when v(p180)=$&vhalf rise=1 td=$&t0a
meas tran t270a when v(p270)=$&vhalf rise=1 td=$&t0a
let t0x = t0a + 1p
meas tran t0b when v(p0)=$&vhalf rise=1 td=$&t0x
meas tran t90b when v(p90)=$&vhalf rise=1 td=$&t0b
meas tran t180b when v(p180)=$&vhalf rise=1 td=$&t0b
meas tran t270b when v(p270)=$&vhalf rise=1 td=$&t0b
let t0y = t0b + 1p
meas tran t0c when v(p0)=$&vhalf rise=1 td=$&t0y
let e1 = max(abs(t90a - t0a - quarter), abs(t180a - t90a - quarter))
let e2 = max(abs(t270a - t180a - quarter), abs(t0b - t270a - quarter))
let e3 = max(abs(t90b - t0b - quarter), abs(t180b - t90b - quarter))
let e4 = max(abs(t270b - t180b - quarter), abs(t0c - t270b - quarter))
let worst = 1e12*max(max(e1, e2), max(e3, e4))
echo "phase_error_ps = $&worst"

* ck1g4 rising edge against the ck2g8_0 rise that caused it
meas tran t1g4 when v(ck1g4)=$&vhalf rise=1 td=2n
let t0f = t1g4 - 178p
meas tran t0g when v(p0)=$&vhalf rise=1 td=$&t0f
let lag = 1e12*(t1g4 - t0g)
echo "ck1g4_lag_ps = $&lag"

* average power over four 1.4 GHz periods
meas tran qclk integ i(vclk) from=1.5n to=4.35714n
let mw = -1e3*v(vclk)[0]*qclk/2.85714n
echo "clkgen_mw = $&mw"
let period_ps = 1e12*(t0c - t0a)/2
echo "ck2g8_period_ps = $&period_ps"
wrdata clkgen_wave.txt v(ck) v(p0) v(p90) v(p180) v(p270) v(ck1g4) v(xclk.ck_true) v(xclk.ck_comp)
.endc
.end
