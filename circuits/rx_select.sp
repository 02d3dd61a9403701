* Selecting latch of one read phase
.subckt rx_select s0p s0n s1p s1n s2p s2n s3p s3n s4p s4n s5p s5n prev1 prev0 ck t1 t0 vdd vss

* class decode
* 2 fins: drives four class gates within the half period left after the other phase decides
N1 nprev0 prev0 vdd vdd pmos_lvt nfin=2
* 2 fins: same load as N1
N2 nprev0 prev0 vss vss nmos_lvt nfin=2
* 2 fins: drives four class gates
N3 nprev1 prev1 vdd vdd pmos_lvt nfin=2
* 2 fins: same load as N3
N4 nprev1 prev1 vss vss nmos_lvt nfin=2

* bit 0 set and reset stacks, slicer gate on top
* 4 fins: class 0 set of bit 0, pulls qb0 through the 1-fin keeper
N5 qb0 s0p set0_0 vss nmos_lvt nfin=4
N6 set0_0 nprev0 vss vss nmos_lvt nfin=4
* 5 fins: class 1 set of bit 0, three high so a fin wider
N7 qb0 s2p set0_1 vss nmos_lvt nfin=5
N8 set0_1 prev0 set0_1x vss nmos_lvt nfin=5
N9 set0_1x nprev1 vss vss nmos_lvt nfin=5
* 4 fins: class 2 set of bit 0
N10 qb0 s4p set0_2 vss nmos_lvt nfin=4
N11 set0_2 prev1 vss vss nmos_lvt nfin=4
* 4 fins: class 0 reset of bit 0, pulls q0 through the 1-fin keeper
N12 q0 s0n reset0_0 vss nmos_lvt nfin=4
N13 reset0_0 nprev0 vss vss nmos_lvt nfin=4
* 5 fins: class 1 reset of bit 0, three high so a fin wider
N14 q0 s2n reset0_1 vss nmos_lvt nfin=5
N15 reset0_1 prev0 reset0_1x vss nmos_lvt nfin=5
N16 reset0_1x nprev1 vss vss nmos_lvt nfin=5
* 4 fins: class 2 reset of bit 0
N17 q0 s4n reset0_2 vss nmos_lvt nfin=4
N18 reset0_2 prev1 vss vss nmos_lvt nfin=4

* bit 0 keeper
* 1 fin: weak, so one stack overturns it
N19 qb0 q0 vdd vdd pmos_lvt nfin=1
N20 qb0 q0 vss vss nmos_lvt nfin=1
N21 q0 qb0 vdd vdd pmos_lvt nfin=1
N22 q0 qb0 vss vss nmos_lvt nfin=1
* bit 0 output
* 4 fins: drives the demux and the other phase's class gates
N23 t0 qb0 vdd vdd pmos_lvt nfin=4
N24 t0 qb0 vss vss nmos_lvt nfin=3

* bit 1 set and reset stacks, slicer gate on top
* 4 fins: class 0 set of bit 1, pulls qb1 through the 1-fin keeper
N25 qb1 s1p set1_0 vss nmos_lvt nfin=4
N26 set1_0 nprev0 vss vss nmos_lvt nfin=4
* 5 fins: class 1 set of bit 1, three high so a fin wider
N27 qb1 s3p set1_1 vss nmos_lvt nfin=5
N28 set1_1 prev0 set1_1x vss nmos_lvt nfin=5
N29 set1_1x nprev1 vss vss nmos_lvt nfin=5
* 4 fins: class 2 set of bit 1
N30 qb1 s5p set1_2 vss nmos_lvt nfin=4
N31 set1_2 prev1 vss vss nmos_lvt nfin=4
* 4 fins: class 0 reset of bit 1, pulls q1 through the 1-fin keeper
N32 q1 s1n reset1_0 vss nmos_lvt nfin=4
N33 reset1_0 nprev0 vss vss nmos_lvt nfin=4
* 5 fins: class 1 reset of bit 1, three high so a fin wider
N34 q1 s3n reset1_1 vss nmos_lvt nfin=5
N35 reset1_1 prev0 reset1_1x vss nmos_lvt nfin=5
N36 reset1_1x nprev1 vss vss nmos_lvt nfin=5
* 4 fins: class 2 reset of bit 1
N37 q1 s5n reset1_2 vss nmos_lvt nfin=4
N38 reset1_2 prev1 vss vss nmos_lvt nfin=4

* bit 1 keeper
* 1 fin: weak, so one stack overturns it
N39 qb1 q1 vdd vdd pmos_lvt nfin=1
N40 qb1 q1 vss vss nmos_lvt nfin=1
N41 q1 qb1 vdd vdd pmos_lvt nfin=1
N42 q1 qb1 vss vss nmos_lvt nfin=1
* bit 1 output
* 4 fins: drives the demux and the other phase's class gates
N43 t1 qb1 vdd vdd pmos_lvt nfin=4
N44 t1 qb1 vss vss nmos_lvt nfin=3

* wire load
Cnprev0 nprev0 vss {0.15f*wire_scale*cscale}
Cnprev1 nprev1 vss {0.15f*wire_scale*cscale}
Cqb0 qb0 vss {0.15f*wire_scale*cscale}
Cq0 q0 vss {0.15f*wire_scale*cscale}
Cset0_0 set0_0 vss {0.15f*wire_scale*cscale}
Cset0_1 set0_1 vss {0.15f*wire_scale*cscale}
Cset0_1x set0_1x vss {0.15f*wire_scale*cscale}
Cset0_2 set0_2 vss {0.15f*wire_scale*cscale}
Creset0_0 reset0_0 vss {0.15f*wire_scale*cscale}
Creset0_1 reset0_1 vss {0.15f*wire_scale*cscale}
Creset0_1x reset0_1x vss {0.15f*wire_scale*cscale}
Creset0_2 reset0_2 vss {0.15f*wire_scale*cscale}
Cqb1 qb1 vss {0.15f*wire_scale*cscale}
Cq1 q1 vss {0.15f*wire_scale*cscale}
Cset1_0 set1_0 vss {0.15f*wire_scale*cscale}
Cset1_1 set1_1 vss {0.15f*wire_scale*cscale}
Cset1_1x set1_1x vss {0.15f*wire_scale*cscale}
Cset1_2 set1_2 vss {0.15f*wire_scale*cscale}
Creset1_0 reset1_0 vss {0.15f*wire_scale*cscale}
Creset1_1 reset1_1 vss {0.15f*wire_scale*cscale}
Creset1_1x reset1_1x vss {0.15f*wire_scale*cscale}
Creset1_2 reset1_2 vss {0.15f*wire_scale*cscale}
.ends
