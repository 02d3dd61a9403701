* tx 2:1 serializer
.subckt tx_ser2 d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 d10 d11 d12 d13 d14 d15 ck1g4 ck2g8_0 ck2g8_180 q0 q1 q2 q3 q4 q5 q6 q7 vdd vss

* sample ck1g4 on the ck2g8_180 rise for the trit 0 and 1 select
N1 sample ck2g8_0 ck1g4 vss nmos_lvt nfin=1 $ 1 fin: ck1g4 is 150 ps settled at the sampling edge
N2 sample ck2g8_180 ck1g4 vdd pmos_lvt nfin=1 $ 1 fin: partner of N1
N3 sample_n sample vdd vdd pmos_lvt nfin=1 $ 1 fin: drives one pass gate
N4 sample_n sample vss vss nmos_lvt nfin=1 $ 1 fin: as N3
N5 held ck2g8_180 sample_n vss nmos_lvt nfin=1 $ 1 fin: as N1
N6 held ck2g8_0 sample_n vdd pmos_lvt nfin=1 $ 1 fin: partner of N5
N7 sel_a held vdd vdd pmos_lvt nfin=3 $ 3 fins: twelve 1-fin pass-gate loads
N8 sel_a held vss vss nmos_lvt nfin=3 $ 3 fins: as N7
N9 sel_a_n sel_a vdd vdd pmos_lvt nfin=3 $ 3 fins: twelve 1-fin pass-gate loads
N10 sel_a_n sel_a vss vss nmos_lvt nfin=3 $ 3 fins: as N9

* trit 2 and 3 select is ck1g4 itself, launched on the ck2g8_0 rise
N11 sel_b ck1g4 vdd vdd pmos_lvt nfin=3 $ 3 fins: twelve 1-fin pass-gate loads
N12 sel_b ck1g4 vss vss nmos_lvt nfin=3 $ 3 fins: as N11

* q0: trit 0 direct, trit 4 held
N13 direct_n0 d0 vdd vdd pmos_lvt nfin=1 $ 1 fin: light load on the logic output
N14 direct_n0 d0 vss vss nmos_lvt nfin=1 $ 1 fin: as above
N15 merge0 sel_a direct_n0 vss nmos_lvt nfin=1 $ 1 fin: one output inverter gate behind it
N16 merge0 sel_a_n direct_n0 vdd pmos_lvt nfin=1 $ 1 fin: partner pass device
N17 hold0 sel_a d8 vss nmos_lvt nfin=1 $ 1 fin: latch open while the direct trit is sent
N18 hold0 sel_a_n d8 vdd pmos_lvt nfin=1 $ 1 fin: partner pass device
N19 hold_n0 hold0 vdd vdd pmos_lvt nfin=1 $ 1 fin: small gate on the dynamic hold node
N20 hold_n0 hold0 vss vss nmos_lvt nfin=1 $ 1 fin: as above
N21 merge0 sel_a_n hold_n0 vss nmos_lvt nfin=1 $ 1 fin: as the direct pass gate
N22 merge0 sel_a hold_n0 vdd pmos_lvt nfin=1 $ 1 fin: partner pass device
N23 q0 merge0 vdd vdd pmos_lvt nfin=2 $ 2 fins: drives one mux stack and the wire
N24 q0 merge0 vss vss nmos_lvt nfin=2 $ 2 fins: as above

* q1: trit 0 direct, trit 4 held
N25 direct_n1 d1 vdd vdd pmos_lvt nfin=1 $ 1 fin: light load on the logic output
N26 direct_n1 d1 vss vss nmos_lvt nfin=1 $ 1 fin: as above
N27 merge1 sel_a direct_n1 vss nmos_lvt nfin=1 $ 1 fin: one output inverter gate behind it
N28 merge1 sel_a_n direct_n1 vdd pmos_lvt nfin=1 $ 1 fin: partner pass device
N29 hold1 sel_a d9 vss nmos_lvt nfin=1 $ 1 fin: latch open while the direct trit is sent
N30 hold1 sel_a_n d9 vdd pmos_lvt nfin=1 $ 1 fin: partner pass device
N31 hold_n1 hold1 vdd vdd pmos_lvt nfin=1 $ 1 fin: small gate on the dynamic hold node
N32 hold_n1 hold1 vss vss nmos_lvt nfin=1 $ 1 fin: as above
N33 merge1 sel_a_n hold_n1 vss nmos_lvt nfin=1 $ 1 fin: as the direct pass gate
N34 merge1 sel_a hold_n1 vdd pmos_lvt nfin=1 $ 1 fin: partner pass device
N35 q1 merge1 vdd vdd pmos_lvt nfin=2 $ 2 fins: drives one mux stack and the wire
N36 q1 merge1 vss vss nmos_lvt nfin=2 $ 2 fins: as above

* q2: trit 1 direct, trit 5 held
N37 direct_n2 d2 vdd vdd pmos_lvt nfin=1 $ 1 fin: light load on the logic output
N38 direct_n2 d2 vss vss nmos_lvt nfin=1 $ 1 fin: as above
N39 merge2 sel_a direct_n2 vss nmos_lvt nfin=1 $ 1 fin: one output inverter gate behind it
N40 merge2 sel_a_n direct_n2 vdd pmos_lvt nfin=1 $ 1 fin: partner pass device
N41 hold2 sel_a d10 vss nmos_lvt nfin=1 $ 1 fin: latch open while the direct trit is sent
N42 hold2 sel_a_n d10 vdd pmos_lvt nfin=1 $ 1 fin: partner pass device
N43 hold_n2 hold2 vdd vdd pmos_lvt nfin=1 $ 1 fin: small gate on the dynamic hold node
N44 hold_n2 hold2 vss vss nmos_lvt nfin=1 $ 1 fin: as above
N45 merge2 sel_a_n hold_n2 vss nmos_lvt nfin=1 $ 1 fin: as the direct pass gate
N46 merge2 sel_a hold_n2 vdd pmos_lvt nfin=1 $ 1 fin: partner pass device
N47 q2 merge2 vdd vdd pmos_lvt nfin=2 $ 2 fins: drives one mux stack and the wire
N48 q2 merge2 vss vss nmos_lvt nfin=2 $ 2 fins: as above

* q3: trit 1 direct, trit 5 held
N49 direct_n3 d3 vdd vdd pmos_lvt nfin=1 $ 1 fin: light load on the logic output
N50 direct_n3 d3 vss vss nmos_lvt nfin=1 $ 1 fin: as above
N51 merge3 sel_a direct_n3 vss nmos_lvt nfin=1 $ 1 fin: one output inverter gate behind it
N52 merge3 sel_a_n direct_n3 vdd pmos_lvt nfin=1 $ 1 fin: partner pass device
N53 hold3 sel_a d11 vss nmos_lvt nfin=1 $ 1 fin: latch open while the direct trit is sent
N54 hold3 sel_a_n d11 vdd pmos_lvt nfin=1 $ 1 fin: partner pass device
N55 hold_n3 hold3 vdd vdd pmos_lvt nfin=1 $ 1 fin: small gate on the dynamic hold node
N56 hold_n3 hold3 vss vss nmos_lvt nfin=1 $ 1 fin: as above
N57 merge3 sel_a_n hold_n3 vss nmos_lvt nfin=1 $ 1 fin: as the direct pass gate
N58 merge3 sel_a hold_n3 vdd pmos_lvt nfin=1 $ 1 fin: partner pass device
N59 q3 merge3 vdd vdd pmos_lvt nfin=2 $ 2 fins: drives one mux stack and the wire
N60 q3 merge3 vss vss nmos_lvt nfin=2 $ 2 fins: as above

* q4: trit 2 direct, trit 6 held
N61 direct_n4 d4 vdd vdd pmos_lvt nfin=1 $ 1 fin: light load on the logic output
N62 direct_n4 d4 vss vss nmos_lvt nfin=1 $ 1 fin: as above
N63 merge4 sel_b direct_n4 vss nmos_lvt nfin=1 $ 1 fin: one output inverter gate behind it
N64 merge4 ck1g4 direct_n4 vdd pmos_lvt nfin=1 $ 1 fin: partner pass device
N65 hold4 sel_b d12 vss nmos_lvt nfin=1 $ 1 fin: latch open while the direct trit is sent
N66 hold4 ck1g4 d12 vdd pmos_lvt nfin=1 $ 1 fin: partner pass device
N67 hold_n4 hold4 vdd vdd pmos_lvt nfin=1 $ 1 fin: small gate on the dynamic hold node
N68 hold_n4 hold4 vss vss nmos_lvt nfin=1 $ 1 fin: as above
N69 merge4 ck1g4 hold_n4 vss nmos_lvt nfin=1 $ 1 fin: as the direct pass gate
N70 merge4 sel_b hold_n4 vdd pmos_lvt nfin=1 $ 1 fin: partner pass device
N71 q4 merge4 vdd vdd pmos_lvt nfin=2 $ 2 fins: drives one mux stack and the wire
N72 q4 merge4 vss vss nmos_lvt nfin=2 $ 2 fins: as above

* q5: trit 2 direct, trit 6 held
N73 direct_n5 d5 vdd vdd pmos_lvt nfin=1 $ 1 fin: light load on the logic output
N74 direct_n5 d5 vss vss nmos_lvt nfin=1 $ 1 fin: as above
N75 merge5 sel_b direct_n5 vss nmos_lvt nfin=1 $ 1 fin: one output inverter gate behind it
N76 merge5 ck1g4 direct_n5 vdd pmos_lvt nfin=1 $ 1 fin: partner pass device
N77 hold5 sel_b d13 vss nmos_lvt nfin=1 $ 1 fin: latch open while the direct trit is sent
N78 hold5 ck1g4 d13 vdd pmos_lvt nfin=1 $ 1 fin: partner pass device
N79 hold_n5 hold5 vdd vdd pmos_lvt nfin=1 $ 1 fin: small gate on the dynamic hold node
N80 hold_n5 hold5 vss vss nmos_lvt nfin=1 $ 1 fin: as above
N81 merge5 ck1g4 hold_n5 vss nmos_lvt nfin=1 $ 1 fin: as the direct pass gate
N82 merge5 sel_b hold_n5 vdd pmos_lvt nfin=1 $ 1 fin: partner pass device
N83 q5 merge5 vdd vdd pmos_lvt nfin=2 $ 2 fins: drives one mux stack and the wire
N84 q5 merge5 vss vss nmos_lvt nfin=2 $ 2 fins: as above

* q6: trit 3 direct, trit 7 held
N85 direct_n6 d6 vdd vdd pmos_lvt nfin=1 $ 1 fin: light load on the logic output
N86 direct_n6 d6 vss vss nmos_lvt nfin=1 $ 1 fin: as above
N87 merge6 sel_b direct_n6 vss nmos_lvt nfin=1 $ 1 fin: one output inverter gate behind it
N88 merge6 ck1g4 direct_n6 vdd pmos_lvt nfin=1 $ 1 fin: partner pass device
N89 hold6 sel_b d14 vss nmos_lvt nfin=1 $ 1 fin: latch open while the direct trit is sent
N90 hold6 ck1g4 d14 vdd pmos_lvt nfin=1 $ 1 fin: partner pass device
N91 hold_n6 hold6 vdd vdd pmos_lvt nfin=1 $ 1 fin: small gate on the dynamic hold node
N92 hold_n6 hold6 vss vss nmos_lvt nfin=1 $ 1 fin: as above
N93 merge6 ck1g4 hold_n6 vss nmos_lvt nfin=1 $ 1 fin: as the direct pass gate
N94 merge6 sel_b hold_n6 vdd pmos_lvt nfin=1 $ 1 fin: partner pass device
N95 q6 merge6 vdd vdd pmos_lvt nfin=2 $ 2 fins: drives one mux stack and the wire
N96 q6 merge6 vss vss nmos_lvt nfin=2 $ 2 fins: as above

* q7: trit 3 direct, trit 7 held
N97 direct_n7 d7 vdd vdd pmos_lvt nfin=1 $ 1 fin: light load on the logic output
N98 direct_n7 d7 vss vss nmos_lvt nfin=1 $ 1 fin: as above
N99 merge7 sel_b direct_n7 vss nmos_lvt nfin=1 $ 1 fin: one output inverter gate behind it
N100 merge7 ck1g4 direct_n7 vdd pmos_lvt nfin=1 $ 1 fin: partner pass device
N101 hold7 sel_b d15 vss nmos_lvt nfin=1 $ 1 fin: latch open while the direct trit is sent
N102 hold7 ck1g4 d15 vdd pmos_lvt nfin=1 $ 1 fin: partner pass device
N103 hold_n7 hold7 vdd vdd pmos_lvt nfin=1 $ 1 fin: small gate on the dynamic hold node
N104 hold_n7 hold7 vss vss nmos_lvt nfin=1 $ 1 fin: as above
N105 merge7 ck1g4 hold_n7 vss nmos_lvt nfin=1 $ 1 fin: as the direct pass gate
N106 merge7 sel_b hold_n7 vdd pmos_lvt nfin=1 $ 1 fin: partner pass device
N107 q7 merge7 vdd vdd pmos_lvt nfin=2 $ 2 fins: drives one mux stack and the wire
N108 q7 merge7 vss vss nmos_lvt nfin=2 $ 2 fins: as above

* wire loads
Csample sample vss {0.15f*wire_scale*cscale}
Csample_n sample_n vss {0.15f*wire_scale*cscale}
Cheld held vss {0.15f*wire_scale*cscale}
Csel_a sel_a vss {0.15f*wire_scale*cscale}
Csel_a_n sel_a_n vss {0.15f*wire_scale*cscale}
Csel_b sel_b vss {0.15f*wire_scale*cscale}
Cdirect_n0 direct_n0 vss {0.15f*wire_scale*cscale}
Chold0 hold0 vss {0.15f*wire_scale*cscale}
Chold_n0 hold_n0 vss {0.15f*wire_scale*cscale}
Cmerge0 merge0 vss {0.15f*wire_scale*cscale}
Cdirect_n1 direct_n1 vss {0.15f*wire_scale*cscale}
Chold1 hold1 vss {0.15f*wire_scale*cscale}
Chold_n1 hold_n1 vss {0.15f*wire_scale*cscale}
Cmerge1 merge1 vss {0.15f*wire_scale*cscale}
Cdirect_n2 direct_n2 vss {0.15f*wire_scale*cscale}
Chold2 hold2 vss {0.15f*wire_scale*cscale}
Chold_n2 hold_n2 vss {0.15f*wire_scale*cscale}
Cmerge2 merge2 vss {0.15f*wire_scale*cscale}
Cdirect_n3 direct_n3 vss {0.15f*wire_scale*cscale}
Chold3 hold3 vss {0.15f*wire_scale*cscale}
Chold_n3 hold_n3 vss {0.15f*wire_scale*cscale}
Cmerge3 merge3 vss {0.15f*wire_scale*cscale}
Cdirect_n4 direct_n4 vss {0.15f*wire_scale*cscale}
Chold4 hold4 vss {0.15f*wire_scale*cscale}
Chold_n4 hold_n4 vss {0.15f*wire_scale*cscale}
Cmerge4 merge4 vss {0.15f*wire_scale*cscale}
Cdirect_n5 direct_n5 vss {0.15f*wire_scale*cscale}
Chold5 hold5 vss {0.15f*wire_scale*cscale}
Chold_n5 hold_n5 vss {0.15f*wire_scale*cscale}
Cmerge5 merge5 vss {0.15f*wire_scale*cscale}
Cdirect_n6 direct_n6 vss {0.15f*wire_scale*cscale}
Chold6 hold6 vss {0.15f*wire_scale*cscale}
Chold_n6 hold_n6 vss {0.15f*wire_scale*cscale}
Cmerge6 merge6 vss {0.15f*wire_scale*cscale}
Cdirect_n7 direct_n7 vss {0.15f*wire_scale*cscale}
Chold7 hold7 vss {0.15f*wire_scale*cscale}
Chold_n7 hold_n7 vss {0.15f*wire_scale*cscale}
Cmerge7 merge7 vss {0.15f*wire_scale*cscale}
.ends tx_ser2
