* read demultiplexer
.subckt rx_demux a1 a0 b1 b0 ck ckb q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15 ck1g4 vdd vss

* divide-by-4 Johnson counter on ck
* Every latch in this block is dynamic. At 105 C a low-threshold pass leaks a held
* node by up to about 100 mV a nanosecond, and no node is held longer than 625 ps.
* All four counter states are valid, so the counter needs no reset.
N1 x1m ckb q2b vss nmos_slvt nfin=1 $ 1 fin: low-threshold pass keeps a passed high near 0.5 V
N2 y1m x1m vss vss nmos_lvt nfin=1 $ 1 fin: light enable load
N3 y1m x1m vdd vdd pmos_lvt nfin=1 $ matches the NMOS
N4 x1s ck y1m vss nmos_slvt nfin=1 $ 1 fin: low-threshold pass keeps a passed high near 0.5 V
N5 y1s x1s vss vss nmos_lvt nfin=1 $ 1 fin: light enable load
N6 y1s x1s vdd vdd pmos_lvt nfin=1 $ matches the NMOS
N7 x2m ckb y1s vss nmos_slvt nfin=1 $ 1 fin: low-threshold pass keeps a passed high near 0.5 V
N8 y2m x2m vss vss nmos_lvt nfin=1 $ 1 fin: light enable load
N9 y2m x2m vdd vdd pmos_lvt nfin=1 $ matches the NMOS
N10 x2s ck y2m vss nmos_slvt nfin=1 $ 1 fin: low-threshold pass keeps a passed high near 0.5 V
N11 y2s x2s vss vss nmos_lvt nfin=1 $ 1 fin: light enable load
N12 y2s x2s vdd vdd pmos_lvt nfin=1 $ matches the NMOS

* counter complements
N13 q1b y1s vss vss nmos_lvt nfin=1 $ 1 fin: light enable load
N14 q1b y1s vdd vdd pmos_lvt nfin=1 $ matches the NMOS
N15 q2b y2s vss vss nmos_lvt nfin=1 $ 1 fin: counter feedback and gate loads
N16 q2b y2s vdd vdd pmos_lvt nfin=1 $ matches the NMOS
N17 y1mb y1m vss vss nmos_lvt nfin=1 $ 1 fin: enable gates and the ck1g4 driver
N18 y1mb y1m vdd vdd pmos_lvt nfin=1 $ matches the NMOS
N19 y2mb y2m vss vss nmos_lvt nfin=1 $ 1 fin: light enable load
N20 y2mb y2m vdd vdd pmos_lvt nfin=1 $ matches the NMOS

* 1.4 GHz clock out, rising one and a half cycles after the last output moves
N21 ck1g4 y1mb vss vss nmos_lvt nfin=4 $ 4 fins: drives the des8to32 clock tree
N22 ck1g4 y1mb vdd vdd pmos_lvt nfin=4 $ matches the NMOS

* sample and output enables
* Each enable is a gate output that drives single pass devices. A series pair of
* passes would share a stale inner node onto the held node when its second gate opens.
N23 ena1 y2m vss vss nmos_lvt nfin=1 $ 1 fin: two sample passes
N24 ena1 y1m vss vss nmos_lvt nfin=1 $ matches the other pull-down
N25 ena1_p y2m vdd vdd pmos_lvt nfin=2 $ 2 fins: two in series rise as fast as one NMOS falls
N26 ena1 y1m ena1_p vdd pmos_lvt nfin=2 $ 2 fins: second of the series pair
N27 enb0 y2m vss vss nmos_lvt nfin=1 $ 1 fin: two sample passes
N28 enb0 y2s vss vss nmos_lvt nfin=1 $ matches the other pull-down
N29 enb0_p y2m vdd vdd pmos_lvt nfin=2 $ 2 fins: two in series rise as fast as one NMOS falls
N30 enb0 y2s enb0_p vdd pmos_lvt nfin=2 $ 2 fins: second of the series pair
N31 win2 y2s vss vss nmos_lvt nfin=2 $ 2 fins: twelve output passes
N32 win2 y1mb vss vss nmos_lvt nfin=2 $ matches the other pull-down
N33 win2_p y2s vdd vdd pmos_lvt nfin=4 $ 4 fins: two in series rise as fast as one NMOS falls
N34 win2 y1mb win2_p vdd pmos_lvt nfin=4 $ 4 fins: second of the series pair
N35 win3 y1m vss vss nmos_lvt nfin=1 $ 1 fin: two output passes
N36 win3 y1s vss vss nmos_lvt nfin=1 $ matches the other pull-down
N37 win3_p y1m vdd vdd pmos_lvt nfin=2 $ 2 fins: two in series rise as fast as one NMOS falls
N38 win3 y1s win3_p vdd pmos_lvt nfin=2 $ 2 fins: second of the series pair
N39 win4 q1b vss vss nmos_lvt nfin=1 $ 1 fin: two sample and two output passes
N40 win4 y2mb vss vss nmos_lvt nfin=1 $ matches the other pull-down
N41 win4_p q1b vdd vdd pmos_lvt nfin=2 $ 2 fins: two in series rise as fast as one NMOS falls
N42 win4 y2mb win4_p vdd pmos_lvt nfin=2 $ 2 fins: second of the series pair

* sample latches
* The first three trits of a group are sampled in windows shorter than two
* cycles, so they are still held when six trits move to the outputs together.
N43 sa0t0 win4 a0 vss nmos_slvt nfin=2 $ 2 fins: charges its node within 20 ps of setup
N44 za0t0 sa0t0 vss vss nmos_lvt nfin=1 $ 1 fin: drives one output latch
N45 za0t0 sa0t0 vdd vdd pmos_lvt nfin=1 $ matches the NMOS
N46 sa0t1 win4 a1 vss nmos_slvt nfin=2 $ 2 fins: charges its node within 20 ps of setup
N47 za0t1 sa0t1 vss vss nmos_lvt nfin=1 $ 1 fin: drives one output latch
N48 za0t1 sa0t1 vdd vdd pmos_lvt nfin=1 $ matches the NMOS
N49 sb0t0 enb0 b0 vss nmos_slvt nfin=2 $ 2 fins: charges its node within 20 ps of setup
N50 zb0t0 sb0t0 vss vss nmos_lvt nfin=1 $ 1 fin: drives one output latch
N51 zb0t0 sb0t0 vdd vdd pmos_lvt nfin=1 $ matches the NMOS
N52 sb0t1 enb0 b1 vss nmos_slvt nfin=2 $ 2 fins: charges its node within 20 ps of setup
N53 zb0t1 sb0t1 vss vss nmos_lvt nfin=1 $ 1 fin: drives one output latch
N54 zb0t1 sb0t1 vdd vdd pmos_lvt nfin=1 $ matches the NMOS
N55 sa1t0 ena1 a0 vss nmos_slvt nfin=2 $ 2 fins: charges its node within 20 ps of setup
N56 za1t0 sa1t0 vss vss nmos_lvt nfin=1 $ 1 fin: drives one output latch
N57 za1t0 sa1t0 vdd vdd pmos_lvt nfin=1 $ matches the NMOS
N58 sa1t1 ena1 a1 vss nmos_slvt nfin=2 $ 2 fins: charges its node within 20 ps of setup
N59 za1t1 sa1t1 vss vss nmos_lvt nfin=1 $ 1 fin: drives one output latch
N60 za1t1 sa1t1 vdd vdd pmos_lvt nfin=1 $ matches the NMOS
N61 sb1t0 y1s b0 vss nmos_slvt nfin=2 $ 2 fins: charges its node within 20 ps of setup
N62 zb1t0 sb1t0 vss vss nmos_lvt nfin=1 $ 1 fin: drives one output latch
N63 zb1t0 sb1t0 vdd vdd pmos_lvt nfin=1 $ matches the NMOS
N64 sb1t1 y1s b1 vss nmos_slvt nfin=2 $ 2 fins: charges its node within 20 ps of setup
N65 zb1t1 sb1t1 vss vss nmos_lvt nfin=1 $ 1 fin: drives one output latch
N66 zb1t1 sb1t1 vdd vdd pmos_lvt nfin=1 $ matches the NMOS
N67 sa2t0 y2mb a0 vss nmos_slvt nfin=2 $ 2 fins: charges its node within 20 ps of setup
N68 za2t0 sa2t0 vss vss nmos_lvt nfin=1 $ 1 fin: drives one output latch
N69 za2t0 sa2t0 vdd vdd pmos_lvt nfin=1 $ matches the NMOS
N70 sa2t1 y2mb a1 vss nmos_slvt nfin=2 $ 2 fins: charges its node within 20 ps of setup
N71 za2t1 sa2t1 vss vss nmos_lvt nfin=1 $ 1 fin: drives one output latch
N72 za2t1 sa2t1 vdd vdd pmos_lvt nfin=1 $ matches the NMOS
N73 sb2t0 y2s b0 vss nmos_slvt nfin=2 $ 2 fins: charges its node within 20 ps of setup
N74 zb2t0 sb2t0 vss vss nmos_lvt nfin=1 $ 1 fin: drives one output latch
N75 zb2t0 sb2t0 vdd vdd pmos_lvt nfin=1 $ matches the NMOS
N76 sb2t1 y2s b1 vss nmos_slvt nfin=2 $ 2 fins: charges its node within 20 ps of setup
N77 zb2t1 sb2t1 vss vss nmos_lvt nfin=1 $ 1 fin: drives one output latch
N78 zb2t1 sb2t1 vdd vdd pmos_lvt nfin=1 $ matches the NMOS
N79 sa3t0 y1m a0 vss nmos_slvt nfin=2 $ 2 fins: charges its node within 20 ps of setup
N80 za3t0 sa3t0 vss vss nmos_lvt nfin=1 $ 1 fin: drives one output latch
N81 za3t0 sa3t0 vdd vdd pmos_lvt nfin=1 $ matches the NMOS
N82 sa3t1 y1m a1 vss nmos_slvt nfin=2 $ 2 fins: charges its node within 20 ps of setup
N83 za3t1 sa3t1 vss vss nmos_lvt nfin=1 $ 1 fin: drives one output latch
N84 za3t1 sa3t1 vdd vdd pmos_lvt nfin=1 $ matches the NMOS
N85 sb3t0 q1b b0 vss nmos_slvt nfin=2 $ 2 fins: charges its node within 20 ps of setup
N86 zb3t0 sb3t0 vss vss nmos_lvt nfin=1 $ 1 fin: drives one output latch
N87 zb3t0 sb3t0 vdd vdd pmos_lvt nfin=1 $ matches the NMOS
N88 sb3t1 q1b b1 vss nmos_slvt nfin=2 $ 2 fins: charges its node within 20 ps of setup
N89 zb3t1 sb3t1 vss vss nmos_lvt nfin=1 $ 1 fin: drives one output latch
N90 zb3t1 sb3t1 vdd vdd pmos_lvt nfin=1 $ matches the NMOS

* output latches, open half a cycle each
N91 oa0t0 win2 za0t0 vss nmos_slvt nfin=1 $ 1 fin: 0.3 fF node inside a half-cycle window
N92 q0 oa0t0 vss vss nmos_lvt nfin=1 $ 1 fin: one des8to32 input
N93 q0 oa0t0 vdd vdd pmos_lvt nfin=1 $ matches the NMOS
N94 oa0t1 win2 za0t1 vss nmos_slvt nfin=1 $ 1 fin: 0.3 fF node inside a half-cycle window
N95 q1 oa0t1 vss vss nmos_lvt nfin=1 $ 1 fin: one des8to32 input
N96 q1 oa0t1 vdd vdd pmos_lvt nfin=1 $ matches the NMOS
N97 ob0t0 win2 zb0t0 vss nmos_slvt nfin=1 $ 1 fin: 0.3 fF node inside a half-cycle window
N98 q2 ob0t0 vss vss nmos_lvt nfin=1 $ 1 fin: one des8to32 input
N99 q2 ob0t0 vdd vdd pmos_lvt nfin=1 $ matches the NMOS
N100 ob0t1 win2 zb0t1 vss nmos_slvt nfin=1 $ 1 fin: 0.3 fF node inside a half-cycle window
N101 q3 ob0t1 vss vss nmos_lvt nfin=1 $ 1 fin: one des8to32 input
N102 q3 ob0t1 vdd vdd pmos_lvt nfin=1 $ matches the NMOS
N103 oa1t0 win2 za1t0 vss nmos_slvt nfin=1 $ 1 fin: 0.3 fF node inside a half-cycle window
N104 q4 oa1t0 vss vss nmos_lvt nfin=1 $ 1 fin: one des8to32 input
N105 q4 oa1t0 vdd vdd pmos_lvt nfin=1 $ matches the NMOS
N106 oa1t1 win2 za1t1 vss nmos_slvt nfin=1 $ 1 fin: 0.3 fF node inside a half-cycle window
N107 q5 oa1t1 vss vss nmos_lvt nfin=1 $ 1 fin: one des8to32 input
N108 q5 oa1t1 vdd vdd pmos_lvt nfin=1 $ matches the NMOS
N109 ob1t0 win2 zb1t0 vss nmos_slvt nfin=1 $ 1 fin: 0.3 fF node inside a half-cycle window
N110 q6 ob1t0 vss vss nmos_lvt nfin=1 $ 1 fin: one des8to32 input
N111 q6 ob1t0 vdd vdd pmos_lvt nfin=1 $ matches the NMOS
N112 ob1t1 win2 zb1t1 vss nmos_slvt nfin=1 $ 1 fin: 0.3 fF node inside a half-cycle window
N113 q7 ob1t1 vss vss nmos_lvt nfin=1 $ 1 fin: one des8to32 input
N114 q7 ob1t1 vdd vdd pmos_lvt nfin=1 $ matches the NMOS
N115 oa2t0 win2 za2t0 vss nmos_slvt nfin=1 $ 1 fin: 0.3 fF node inside a half-cycle window
N116 q8 oa2t0 vss vss nmos_lvt nfin=1 $ 1 fin: one des8to32 input
N117 q8 oa2t0 vdd vdd pmos_lvt nfin=1 $ matches the NMOS
N118 oa2t1 win2 za2t1 vss nmos_slvt nfin=1 $ 1 fin: 0.3 fF node inside a half-cycle window
N119 q9 oa2t1 vss vss nmos_lvt nfin=1 $ 1 fin: one des8to32 input
N120 q9 oa2t1 vdd vdd pmos_lvt nfin=1 $ matches the NMOS
N121 ob2t0 win2 zb2t0 vss nmos_slvt nfin=1 $ 1 fin: 0.3 fF node inside a half-cycle window
N122 q10 ob2t0 vss vss nmos_lvt nfin=1 $ 1 fin: one des8to32 input
N123 q10 ob2t0 vdd vdd pmos_lvt nfin=1 $ matches the NMOS
N124 ob2t1 win2 zb2t1 vss nmos_slvt nfin=1 $ 1 fin: 0.3 fF node inside a half-cycle window
N125 q11 ob2t1 vss vss nmos_lvt nfin=1 $ 1 fin: one des8to32 input
N126 q11 ob2t1 vdd vdd pmos_lvt nfin=1 $ matches the NMOS
N127 oa3t0 win3 za3t0 vss nmos_slvt nfin=1 $ 1 fin: 0.3 fF node inside a half-cycle window
N128 q12 oa3t0 vss vss nmos_lvt nfin=1 $ 1 fin: one des8to32 input
N129 q12 oa3t0 vdd vdd pmos_lvt nfin=1 $ matches the NMOS
N130 oa3t1 win3 za3t1 vss nmos_slvt nfin=1 $ 1 fin: 0.3 fF node inside a half-cycle window
N131 q13 oa3t1 vss vss nmos_lvt nfin=1 $ 1 fin: one des8to32 input
N132 q13 oa3t1 vdd vdd pmos_lvt nfin=1 $ matches the NMOS
N133 ob3t0 win4 zb3t0 vss nmos_slvt nfin=1 $ 1 fin: 0.3 fF node inside a half-cycle window
N134 q14 ob3t0 vss vss nmos_lvt nfin=1 $ 1 fin: one des8to32 input
N135 q14 ob3t0 vdd vdd pmos_lvt nfin=1 $ matches the NMOS
N136 ob3t1 win4 zb3t1 vss nmos_slvt nfin=1 $ 1 fin: 0.3 fF node inside a half-cycle window
N137 q15 ob3t1 vss vss nmos_lvt nfin=1 $ 1 fin: one des8to32 input
N138 q15 ob3t1 vdd vdd pmos_lvt nfin=1 $ matches the NMOS

* wire loads
Cy1m y1m vss {0.15f*wire_scale*cscale}
Cy1s y1s vss {0.15f*wire_scale*cscale}
Cy2m y2m vss {0.15f*wire_scale*cscale}
Cy2s y2s vss {0.15f*wire_scale*cscale}
Cx1m x1m vss {0.15f*wire_scale*cscale}
Cx1s x1s vss {0.15f*wire_scale*cscale}
Cx2m x2m vss {0.15f*wire_scale*cscale}
Cx2s x2s vss {0.15f*wire_scale*cscale}
Cq1b q1b vss {0.15f*wire_scale*cscale}
Cq2b q2b vss {0.15f*wire_scale*cscale}
Cy1mb y1mb vss {0.15f*wire_scale*cscale}
Cy2mb y2mb vss {0.15f*wire_scale*cscale}
Cena1_p ena1_p vss {0.15f*wire_scale*cscale}
Cena1 ena1 vss {0.15f*wire_scale*cscale}
Cenb0_p enb0_p vss {0.15f*wire_scale*cscale}
Cenb0 enb0 vss {0.15f*wire_scale*cscale}
Cwin2_p win2_p vss {0.15f*wire_scale*cscale}
Cwin2 win2 vss {0.15f*wire_scale*cscale}
Cwin3_p win3_p vss {0.15f*wire_scale*cscale}
Cwin3 win3 vss {0.15f*wire_scale*cscale}
Cwin4_p win4_p vss {0.15f*wire_scale*cscale}
Cwin4 win4 vss {0.15f*wire_scale*cscale}
Csa0t0 sa0t0 vss {0.15f*wire_scale*cscale}
Cza0t0 za0t0 vss {0.15f*wire_scale*cscale}
Csa0t1 sa0t1 vss {0.15f*wire_scale*cscale}
Cza0t1 za0t1 vss {0.15f*wire_scale*cscale}
Csb0t0 sb0t0 vss {0.15f*wire_scale*cscale}
Czb0t0 zb0t0 vss {0.15f*wire_scale*cscale}
Csb0t1 sb0t1 vss {0.15f*wire_scale*cscale}
Czb0t1 zb0t1 vss {0.15f*wire_scale*cscale}
Csa1t0 sa1t0 vss {0.15f*wire_scale*cscale}
Cza1t0 za1t0 vss {0.15f*wire_scale*cscale}
Csa1t1 sa1t1 vss {0.15f*wire_scale*cscale}
Cza1t1 za1t1 vss {0.15f*wire_scale*cscale}
Csb1t0 sb1t0 vss {0.15f*wire_scale*cscale}
Czb1t0 zb1t0 vss {0.15f*wire_scale*cscale}
Csb1t1 sb1t1 vss {0.15f*wire_scale*cscale}
Czb1t1 zb1t1 vss {0.15f*wire_scale*cscale}
Csa2t0 sa2t0 vss {0.15f*wire_scale*cscale}
Cza2t0 za2t0 vss {0.15f*wire_scale*cscale}
Csa2t1 sa2t1 vss {0.15f*wire_scale*cscale}
Cza2t1 za2t1 vss {0.15f*wire_scale*cscale}
Csb2t0 sb2t0 vss {0.15f*wire_scale*cscale}
Czb2t0 zb2t0 vss {0.15f*wire_scale*cscale}
Csb2t1 sb2t1 vss {0.15f*wire_scale*cscale}
Czb2t1 zb2t1 vss {0.15f*wire_scale*cscale}
Csa3t0 sa3t0 vss {0.15f*wire_scale*cscale}
Cza3t0 za3t0 vss {0.15f*wire_scale*cscale}
Csa3t1 sa3t1 vss {0.15f*wire_scale*cscale}
Cza3t1 za3t1 vss {0.15f*wire_scale*cscale}
Csb3t0 sb3t0 vss {0.15f*wire_scale*cscale}
Czb3t0 zb3t0 vss {0.15f*wire_scale*cscale}
Csb3t1 sb3t1 vss {0.15f*wire_scale*cscale}
Czb3t1 zb3t1 vss {0.15f*wire_scale*cscale}
Coa0t0 oa0t0 vss {0.15f*wire_scale*cscale}
Coa0t1 oa0t1 vss {0.15f*wire_scale*cscale}
Cob0t0 ob0t0 vss {0.15f*wire_scale*cscale}
Cob0t1 ob0t1 vss {0.15f*wire_scale*cscale}
Coa1t0 oa1t0 vss {0.15f*wire_scale*cscale}
Coa1t1 oa1t1 vss {0.15f*wire_scale*cscale}
Cob1t0 ob1t0 vss {0.15f*wire_scale*cscale}
Cob1t1 ob1t1 vss {0.15f*wire_scale*cscale}
Coa2t0 oa2t0 vss {0.15f*wire_scale*cscale}
Coa2t1 oa2t1 vss {0.15f*wire_scale*cscale}
Cob2t0 ob2t0 vss {0.15f*wire_scale*cscale}
Cob2t1 ob2t1 vss {0.15f*wire_scale*cscale}
Coa3t0 oa3t0 vss {0.15f*wire_scale*cscale}
Coa3t1 oa3t1 vss {0.15f*wire_scale*cscale}
Cob3t0 ob3t0 vss {0.15f*wire_scale*cscale}
Cob3t1 ob3t1 vss {0.15f*wire_scale*cscale}
.ends
