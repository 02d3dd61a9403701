* rx_slicer bench: 10 mV overdrive in the upper sub-eye
.param period=178.57p
.param vmid={0.875*vdd}
.param vlow={0.59*vdd}

* supply each slicer from its own source
Vdd vdd 0 {vdd}
Vsa vsa 0 {vdd}
Vsb vsb 0 {vdd}
Vsc vsc 0 {vdd}

* drive the clock through 50 ohm, 20 ps edges
Vck ckraw 0 pulse(0 {vdd} 50p 20p 20p {period/2-20p} {period})
Rck ckraw ck 50

* add the clock wire, half of the 2 fF that a phase carries to its six slicers
Cck_wire ck 0 {1f*wire_scale*cscale}

* hold the pad and the references
Vin inraw 0 {vmid}
Rina inraw ina 20
Rinb inraw inb 20
Vrefa refraw_a 0 {vmid-10m}
Vrefb refraw_b 0 {vmid+10m}
Rrefa refraw_a refa 1k
Rrefb refraw_b refb 1k
Cra refa 0 1p
Crb refb 0 1p
Cpad_a ina 0 200f
Cpad_b inb 0 200f

* add a third slicer in the lower sub-eye, 10 mV below its reference
Vinc incraw 0 {vlow}
Rinc incraw inc 20
Cpad_c inc 0 200f
Vrefc refraw_c 0 {vlow+10m}
Rrefc refraw_c refc 1k
Crc refc 0 1p
Xc inc refc ck opc onc vsc 0 rx_slicer
Xlc 0 0 0 0 0 0 0 0 0 0 opc onc vdd vdd ck tc1 tc0 vdd 0 rx_select

* place slicers above and below the reference
Xa ina refa ck opa ona vsa 0 rx_slicer
Xb inb refb ck opb onb vsb 0 rx_slicer

* load each with the class-2 upper inputs of a selecting latch
Xla 0 0 0 0 0 0 0 0 0 0 opa ona vdd vdd ck ta1 ta0 vdd 0 rx_select
Xlb 0 0 0 0 0 0 0 0 0 0 opb onb vdd vdd ck tb1 tb0 vdd 0 rx_select

* add the wire from each slicer output to its select gate, one local net each
Copa_wire opa 0 {0.15f*wire_scale*cscale}
Cona_wire ona 0 {0.15f*wire_scale*cscale}
Copb_wire opb 0 {0.15f*wire_scale*cscale}
Conb_wire onb 0 {0.15f*wire_scale*cscale}
Copc_wire opc 0 {0.15f*wire_scale*cscale}
Conc_wire onc 0 {0.15f*wire_scale*cscale}

.tran 0.5p 1.1n
.control
run
let vhalf = v(vdd)[0]/2
let vhigh = 0.9*v(vdd)[0]

* time ck at half supply to the winning output at 90 %, fourth decision
meas tran t_a trig v(ck) val=$&vhalf rise=4 targ v(opa) val=$&vhigh rise=4
meas tran t_b trig v(ck) val=$&vhalf rise=4 targ v(onb) val=$&vhigh rise=4
meas tran t_c trig v(ck) val=$&vhalf rise=4 targ v(onc) val=$&vhigh rise=4
let tworst = t_a
if t_b gt tworst
  let tworst = t_b
end
let tworst = 1e12*tworst
let tap = 1e12*t_a
let tbp = 1e12*t_b
let tcp = 1e12*t_c
echo "t_resolve_ps = $&tworst"
echo "t_above_ps = $&tap"
echo "t_below_ps = $&tbp"
echo "t_resolve_low_ps = $&tcp"

* average the power per slicer over three periods
meas tran qa integ i(vsa) from=535.71p to=1071.43p
meas tran qb integ i(vsb) from=535.71p to=1071.43p
let puw = -1e6*v(vdd)[0]*(qa+qb)/2/(1071.43p-535.71p)
echo "slicer_uw = $&puw"
wrdata slicer_wave.txt v(ck) v(opa) v(ona) v(opb) v(onb) v(opc) v(onc)
.endc
.end
