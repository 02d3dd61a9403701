* tx clock generator
.subckt tx_clkgen ck ck2g8_0 ck2g8_90 ck2g8_180 ck2g8_270 ck1g4 vdd vss

* split the 5.6 GHz input into true and complement
N1 ck_stage ck vdd vdd pmos_lvt nfin=2 $ 2 fins: light load on the 50 ohm source
N2 ck_stage ck vss vss nmos_lvt nfin=2 $ 2 fins: matched to N1
N3 ck_true ck_stage vdd vdd pmos_lvt nfin=4 $ 4 fins: drives eight TG gates
N4 ck_true ck_stage vss vss nmos_lvt nfin=4 $ 4 fins: matched to N3
N5 ck_pass vdd ck vss nmos_lvt nfin=2 $ 2 fins: always-on pass gate stands in for the first inverter delay
N6 ck_pass vss ck vdd pmos_lvt nfin=2 $ 2 fins: pass gate partner of N5
N7 ck_comp ck_pass vdd vdd pmos_lvt nfin=4 $ 4 fins: same load as ck_true
N8 ck_comp ck_pass vss vss nmos_lvt nfin=4 $ 4 fins: matched to N7

* pull the true and complement crossings together
N9 ck_comp ck_true vdd vdd pmos_lvt nfin=1 $ 1 fin: weak, only aligns the crossings
N10 ck_comp ck_true vss vss nmos_lvt nfin=1 $ 1 fin: weak aligner
N11 ck_true ck_comp vdd vdd pmos_lvt nfin=1 $ 1 fin: weak aligner
N12 ck_true ck_comp vss vss nmos_lvt nfin=1 $ 1 fin: weak aligner

* master latch, open while ck_true is high
N13 master ck_true slave_out_b vss nmos_lvt nfin=2 $ 2 fins: overpowers the 1-fin keeper
N14 master ck_comp slave_out_b vdd pmos_lvt nfin=2 $ 2 fins: partner of N13
N15 master_b ck_true slave_out vss nmos_lvt nfin=2 $ 2 fins: as N13
N16 master_b ck_comp slave_out vdd pmos_lvt nfin=2 $ 2 fins: as N14
N17 master_b master vdd vdd pmos_lvt nfin=1 $ 1 fin: keeper, must lose to the pass gate
N18 master_b master vss vss nmos_lvt nfin=1 $ 1 fin: keeper
N19 master master_b vdd vdd pmos_lvt nfin=1 $ 1 fin: keeper
N20 master master_b vss vss nmos_lvt nfin=1 $ 1 fin: keeper
N21 master_out master vdd vdd pmos_lvt nfin=3 $ 3 fins: drives slave pass gate and output buffer
N22 master_out master vss vss nmos_lvt nfin=3 $ 3 fins: matched to N21
N23 master_out_b master_b vdd vdd pmos_lvt nfin=3 $ 3 fins: as N21
N24 master_out_b master_b vss vss nmos_lvt nfin=3 $ 3 fins: as N22

* slave latch, open while ck_true is low
N25 slave ck_comp master_out vss nmos_lvt nfin=2 $ 2 fins: overpowers the 1-fin keeper
N26 slave ck_true master_out vdd pmos_lvt nfin=2 $ 2 fins: partner of N25
N27 slave_b ck_comp master_out_b vss nmos_lvt nfin=2 $ 2 fins: as N25
N28 slave_b ck_true master_out_b vdd pmos_lvt nfin=2 $ 2 fins: as N26
N29 slave_b slave vdd vdd pmos_lvt nfin=1 $ 1 fin: keeper
N30 slave_b slave vss vss nmos_lvt nfin=1 $ 1 fin: keeper
N31 slave slave_b vdd vdd pmos_lvt nfin=1 $ 1 fin: keeper
N32 slave slave_b vss vss nmos_lvt nfin=1 $ 1 fin: keeper
N33 slave_out slave vdd vdd pmos_lvt nfin=3 $ 3 fins: drives master pass gate and output buffer
N34 slave_out slave vss vss nmos_lvt nfin=3 $ 3 fins: matched to N33
N35 slave_out_b slave_b vdd vdd pmos_lvt nfin=3 $ 3 fins: as N33
N36 slave_out_b slave_b vss vss nmos_lvt nfin=3 $ 3 fins: as N34

* quadrature output buffers
N37 ck2g8_0 master_out_b vdd vdd pmos_lvt nfin=6 $ 6 fins: 12 ps edges into mux, serializer and divider gates
N38 ck2g8_0 master_out_b vss vss nmos_lvt nfin=6 $ 6 fins: matched to N37
N39 ck2g8_90 slave_out vdd vdd pmos_lvt nfin=6 $ 6 fins: same buffer on every phase keeps the spacing
N40 ck2g8_90 slave_out vss vss nmos_lvt nfin=6 $ 6 fins: matched to N39
N41 ck2g8_180 master_out vdd vdd pmos_lvt nfin=6 $ 6 fins: as N37
N42 ck2g8_180 master_out vss vss nmos_lvt nfin=6 $ 6 fins: as N38
N43 ck2g8_270 slave_out_b vdd vdd pmos_lvt nfin=6 $ 6 fins: as N39
N44 ck2g8_270 slave_out_b vss vss nmos_lvt nfin=6 $ 6 fins: as N40

* divide ck2g8_0 by two so that ck1g4 always rises just after a ck2g8_0 rise
N45 div_master ck2g8_180 ck1g4 vss nmos_lvt nfin=1 $ 1 fin: 2.8 GHz sampling has 170 ps to settle
N46 div_master ck2g8_0 ck1g4 vdd pmos_lvt nfin=1 $ 1 fin: partner of N45
N47 div_master_b div_master vdd vdd pmos_lvt nfin=1 $ 1 fin: drives one pass gate
N48 div_master_b div_master vss vss nmos_lvt nfin=1 $ 1 fin: as N47
N49 div_slave ck2g8_0 div_master_b vss nmos_lvt nfin=1 $ 1 fin: as N45
N50 div_slave ck2g8_180 div_master_b vdd pmos_lvt nfin=1 $ 1 fin: partner of N49
N51 div_slave_b div_slave vdd vdd pmos_lvt nfin=2 $ 2 fins: drives the output stage
N52 div_slave_b div_slave vss vss nmos_lvt nfin=2 $ 2 fins: as N51
N53 ck1g4 div_slave_b vdd vdd pmos_lvt nfin=6 $ 6 fins: ck1g4 fans out to about 30 serializer gates
N54 ck1g4 div_slave_b vss vss nmos_lvt nfin=6 $ 6 fins: matched to N53

* wire loads
Cck_stage ck_stage vss {0.15f*wire_scale*cscale}
Cck_true ck_true vss {0.15f*wire_scale*cscale}
Cck_pass ck_pass vss {0.15f*wire_scale*cscale}
Cck_comp ck_comp vss {0.15f*wire_scale*cscale}
Cmaster master vss {0.15f*wire_scale*cscale}
Cmaster_b master_b vss {0.15f*wire_scale*cscale}
Cmaster_out master_out vss {0.15f*wire_scale*cscale}
Cmaster_out_b master_out_b vss {0.15f*wire_scale*cscale}
Cslave slave vss {0.15f*wire_scale*cscale}
Cslave_b slave_b vss {0.15f*wire_scale*cscale}
Cslave_out slave_out vss {0.15f*wire_scale*cscale}
Cslave_out_b slave_out_b vss {0.15f*wire_scale*cscale}
Cdiv_master div_master vss {0.15f*wire_scale*cscale}
Cdiv_master_b div_master_b vss {0.15f*wire_scale*cscale}
Cdiv_slave div_slave vss {0.15f*wire_scale*cscale}
Cdiv_slave_b div_slave_b vss {0.15f*wire_scale*cscale}
.ends tx_clkgen
