* tx quarter-rate 4:1 mux
.subckt tx_mux4 d0 d1 d2 d3 d4 d5 d6 d7 ck2g8_0 ck2g8_90 ck2g8_180 ck2g8_270 en40 en120 vdd vss

* clocked inverters, one a bit and window
* The data device sits next to the sum node and the clock pair next to the rail.
* With the clocks at the sum node, the inner stack nodes kept charge from earlier
* trits and moved the en40 and en120 edges by up to 20 ps with the pattern.
* With stacks of 2 and 3 fins the wire loads of the stack and sum nets dominated, and
* doubled wire loads at the slow corner doubled the pattern spread of the en40 edges
* (12 to 23 ps), which cost the far pad about 7 mV of write margin. 4 and 6 fins restore it.

* window 0: ck2g8_180 and ck2g8_270 high
N1 sum0_n d0 mid_dn0 vss nmos_lvt nfin=4 $ 4 fins: three in series settle the sum within half a UI with doubled wire loads
N2 mid_dn0 ck2g8_270 tail_dn0 vss nmos_lvt nfin=4 $ 4 fins: as above
N3 tail_dn0 ck2g8_180 vss vss nmos_lvt nfin=4 $ 4 fins: as above
N4 sum0_n d0 mid_up0 vdd pmos_lvt nfin=6 $ 6 fins: PMOS stack matched in strength to the NMOS stack
N5 mid_up0 ck2g8_90 tail_up0 vdd pmos_lvt nfin=6 $ 6 fins: as above
N6 tail_up0 ck2g8_0 vdd vdd pmos_lvt nfin=6 $ 6 fins: as above
N7 sum1_n d1 mid_dn1 vss nmos_lvt nfin=4 $ 4 fins: three in series settle the sum within half a UI with doubled wire loads
N8 mid_dn1 ck2g8_270 tail_dn1 vss nmos_lvt nfin=4 $ 4 fins: as above
N9 tail_dn1 ck2g8_180 vss vss nmos_lvt nfin=4 $ 4 fins: as above
N10 sum1_n d1 mid_up1 vdd pmos_lvt nfin=6 $ 6 fins: PMOS stack matched in strength to the NMOS stack
N11 mid_up1 ck2g8_90 tail_up1 vdd pmos_lvt nfin=6 $ 6 fins: as above
N12 tail_up1 ck2g8_0 vdd vdd pmos_lvt nfin=6 $ 6 fins: as above

* window 1: ck2g8_0 and ck2g8_270 high
N13 sum0_n d2 mid_dn2 vss nmos_lvt nfin=4 $ 4 fins: three in series settle the sum within half a UI with doubled wire loads
N14 mid_dn2 ck2g8_270 tail_dn2 vss nmos_lvt nfin=4 $ 4 fins: as above
N15 tail_dn2 ck2g8_0 vss vss nmos_lvt nfin=4 $ 4 fins: as above
N16 sum0_n d2 mid_up2 vdd pmos_lvt nfin=6 $ 6 fins: PMOS stack matched in strength to the NMOS stack
N17 mid_up2 ck2g8_90 tail_up2 vdd pmos_lvt nfin=6 $ 6 fins: as above
N18 tail_up2 ck2g8_180 vdd vdd pmos_lvt nfin=6 $ 6 fins: as above
N19 sum1_n d3 mid_dn3 vss nmos_lvt nfin=4 $ 4 fins: three in series settle the sum within half a UI with doubled wire loads
N20 mid_dn3 ck2g8_270 tail_dn3 vss nmos_lvt nfin=4 $ 4 fins: as above
N21 tail_dn3 ck2g8_0 vss vss nmos_lvt nfin=4 $ 4 fins: as above
N22 sum1_n d3 mid_up3 vdd pmos_lvt nfin=6 $ 6 fins: PMOS stack matched in strength to the NMOS stack
N23 mid_up3 ck2g8_90 tail_up3 vdd pmos_lvt nfin=6 $ 6 fins: as above
N24 tail_up3 ck2g8_180 vdd vdd pmos_lvt nfin=6 $ 6 fins: as above

* window 2: ck2g8_0 and ck2g8_90 high
N25 sum0_n d4 mid_dn4 vss nmos_lvt nfin=4 $ 4 fins: three in series settle the sum within half a UI with doubled wire loads
N26 mid_dn4 ck2g8_90 tail_dn4 vss nmos_lvt nfin=4 $ 4 fins: as above
N27 tail_dn4 ck2g8_0 vss vss nmos_lvt nfin=4 $ 4 fins: as above
N28 sum0_n d4 mid_up4 vdd pmos_lvt nfin=6 $ 6 fins: PMOS stack matched in strength to the NMOS stack
N29 mid_up4 ck2g8_270 tail_up4 vdd pmos_lvt nfin=6 $ 6 fins: as above
N30 tail_up4 ck2g8_180 vdd vdd pmos_lvt nfin=6 $ 6 fins: as above
N31 sum1_n d5 mid_dn5 vss nmos_lvt nfin=4 $ 4 fins: three in series settle the sum within half a UI with doubled wire loads
N32 mid_dn5 ck2g8_90 tail_dn5 vss nmos_lvt nfin=4 $ 4 fins: as above
N33 tail_dn5 ck2g8_0 vss vss nmos_lvt nfin=4 $ 4 fins: as above
N34 sum1_n d5 mid_up5 vdd pmos_lvt nfin=6 $ 6 fins: PMOS stack matched in strength to the NMOS stack
N35 mid_up5 ck2g8_270 tail_up5 vdd pmos_lvt nfin=6 $ 6 fins: as above
N36 tail_up5 ck2g8_180 vdd vdd pmos_lvt nfin=6 $ 6 fins: as above

* window 3: ck2g8_180 and ck2g8_90 high
N37 sum0_n d6 mid_dn6 vss nmos_lvt nfin=4 $ 4 fins: three in series settle the sum within half a UI with doubled wire loads
N38 mid_dn6 ck2g8_90 tail_dn6 vss nmos_lvt nfin=4 $ 4 fins: as above
N39 tail_dn6 ck2g8_180 vss vss nmos_lvt nfin=4 $ 4 fins: as above
N40 sum0_n d6 mid_up6 vdd pmos_lvt nfin=6 $ 6 fins: PMOS stack matched in strength to the NMOS stack
N41 mid_up6 ck2g8_270 tail_up6 vdd pmos_lvt nfin=6 $ 6 fins: as above
N42 tail_up6 ck2g8_0 vdd vdd pmos_lvt nfin=6 $ 6 fins: as above
N43 sum1_n d7 mid_dn7 vss nmos_lvt nfin=4 $ 4 fins: three in series settle the sum within half a UI with doubled wire loads
N44 mid_dn7 ck2g8_90 tail_dn7 vss nmos_lvt nfin=4 $ 4 fins: as above
N45 tail_dn7 ck2g8_180 vss vss nmos_lvt nfin=4 $ 4 fins: as above
N46 sum1_n d7 mid_up7 vdd pmos_lvt nfin=6 $ 6 fins: PMOS stack matched in strength to the NMOS stack
N47 mid_up7 ck2g8_270 tail_up7 vdd pmos_lvt nfin=6 $ 6 fins: as above
N48 tail_up7 ck2g8_0 vdd vdd pmos_lvt nfin=6 $ 6 fins: as above

* en40 for trit 0
N49 sum0 sum0_n vdd vdd pmos_lvt nfin=2 $ 2 fins: one inverter and the wire
N50 sum0 sum0_n vss vss nmos_lvt nfin=2 $ 2 fins: as above
N51 en40 sum0 vdd vdd pmos_lvt nfin=4 $ 4 fins: 9-fin pre-driver input, NOR input and the route
N52 en40 sum0 vss vss nmos_lvt nfin=3 $ 3 fins: as above

* en120 for trit 1, t0 high and t1 low
* t1 rises before en40 falls, so en120 stays low from trit 0 to trit 2. From trit 2
* to trit 0 en120 pulses for about 10 ps just ahead of en40. That pulse only starts
* the pad fall a little early and leaves the pad monotonic.
N53 sum1 sum1_n vdd vdd pmos_lvt nfin=2 $ 2 fins: t1 rise ahead of the en40 fall
N54 sum1 sum1_n vss vss nmos_lvt nfin=2 $ 2 fins: a weaker pull-down delays every trit 2 to 1 change
N55 nor_mid en40 vdd vdd pmos_lvt nfin=6 $ 6 fins: two in series drive the 5-fin pre-driver
N56 en120 sum1 nor_mid vdd pmos_lvt nfin=6 $ 6 fins: as above
N57 en120 en40 vss vss nmos_lvt nfin=3 $ 3 fins: fall matched to the en40 inverter
N58 en120 sum1 vss vss nmos_lvt nfin=3 $ 3 fins: as above

* wire loads
Cmid_dn0 mid_dn0 vss {0.15f*wire_scale*cscale}
Ctail_dn0 tail_dn0 vss {0.15f*wire_scale*cscale}
Cmid_up0 mid_up0 vss {0.15f*wire_scale*cscale}
Ctail_up0 tail_up0 vss {0.15f*wire_scale*cscale}
Cmid_dn1 mid_dn1 vss {0.15f*wire_scale*cscale}
Ctail_dn1 tail_dn1 vss {0.15f*wire_scale*cscale}
Cmid_up1 mid_up1 vss {0.15f*wire_scale*cscale}
Ctail_up1 tail_up1 vss {0.15f*wire_scale*cscale}
Cmid_dn2 mid_dn2 vss {0.15f*wire_scale*cscale}
Ctail_dn2 tail_dn2 vss {0.15f*wire_scale*cscale}
Cmid_up2 mid_up2 vss {0.15f*wire_scale*cscale}
Ctail_up2 tail_up2 vss {0.15f*wire_scale*cscale}
Cmid_dn3 mid_dn3 vss {0.15f*wire_scale*cscale}
Ctail_dn3 tail_dn3 vss {0.15f*wire_scale*cscale}
Cmid_up3 mid_up3 vss {0.15f*wire_scale*cscale}
Ctail_up3 tail_up3 vss {0.15f*wire_scale*cscale}
Cmid_dn4 mid_dn4 vss {0.15f*wire_scale*cscale}
Ctail_dn4 tail_dn4 vss {0.15f*wire_scale*cscale}
Cmid_up4 mid_up4 vss {0.15f*wire_scale*cscale}
Ctail_up4 tail_up4 vss {0.15f*wire_scale*cscale}
Cmid_dn5 mid_dn5 vss {0.15f*wire_scale*cscale}
Ctail_dn5 tail_dn5 vss {0.15f*wire_scale*cscale}
Cmid_up5 mid_up5 vss {0.15f*wire_scale*cscale}
Ctail_up5 tail_up5 vss {0.15f*wire_scale*cscale}
Cmid_dn6 mid_dn6 vss {0.15f*wire_scale*cscale}
Ctail_dn6 tail_dn6 vss {0.15f*wire_scale*cscale}
Cmid_up6 mid_up6 vss {0.15f*wire_scale*cscale}
Ctail_up6 tail_up6 vss {0.15f*wire_scale*cscale}
Cmid_dn7 mid_dn7 vss {0.15f*wire_scale*cscale}
Ctail_dn7 tail_dn7 vss {0.15f*wire_scale*cscale}
Cmid_up7 mid_up7 vss {0.15f*wire_scale*cscale}
Ctail_up7 tail_up7 vss {0.15f*wire_scale*cscale}
Csum0_n sum0_n vss {0.15f*wire_scale*cscale}
Csum1_n sum1_n vss {0.15f*wire_scale*cscale}
Csum0 sum0 vss {0.15f*wire_scale*cscale}
Csum1 sum1 vss {0.15f*wire_scale*cscale}
Cnor_mid nor_mid vss {0.15f*wire_scale*cscale}
.ends tx_mux4
