* tx pseudo-open-drain driver
.subckt tx_driver en40 en120 pad vdd vss

* pre-driver, 40 ohm segment
N1 p40_a en40 vdd vdd pmos_lvt nfin=5 $ 5 fins: drives a 3x larger stage b than the 120 ohm chain, same delay
N2 p40_a en40 vss vss nmos_lvt nfin=4 $ 4 fins: as N1
N3 p40_b p40_a vdd vdd pmos_lvt nfin=14 $ 14 fins: fan-out of 6 from stage a
N4 p40_b p40_a vss vss nmos_lvt nfin=10 $ 10 fins: fan-out of 6 from stage a
N5 p40_c p40_b vdd vdd pmos_lvt nfin=80 $ 80 fins: fan-out of 6 from stage b
N6 p40_c p40_b vss vss nmos_lvt nfin=60 $ 60 fins: fan-out of 6 from stage b
N7 gate40 p40_c vdd vdd pmos_lvt nfin=150 $ 150 fins: slower rise, because the switches turn on early in it
N8 gate40 p40_c vss vss nmos_lvt nfin=400 $ 400 fins: fast fall, because the switches turn off late in it

* pre-driver, 120 ohm segment, one third of the 40 ohm chain past stage a
N9 p120_a en120 vdd vdd pmos_lvt nfin=3 $ 3 fins: light load on the mux NOR
N10 p120_a en120 vss vss nmos_lvt nfin=2 $ 2 fins: with N9 a balanced first stage
N11 p120_b p120_a vdd vdd pmos_lvt nfin=5 $ 5 fins: a third of N3, rounded up
N12 p120_b p120_a vss vss nmos_lvt nfin=4 $ 4 fins: a third of N4, rounded up
N13 p120_c p120_b vdd vdd pmos_lvt nfin=27 $ 27 fins: a third of N5
N14 p120_c p120_b vss vss nmos_lvt nfin=20 $ 20 fins: a third of N6
N15 gate120 p120_c vdd vdd pmos_lvt nfin=60 $ 60 fins: a third of N7, same edge on one unit
N16 gate120 p120_c vss vss nmos_lvt nfin=110 $ 110 fins: a third of N8

* 120 ohm units: three form the 40 ohm segment, one the 120 ohm segment
Rleg1 pad leg1 {108*rscale}
N17 leg1 gate40 vss vss nmos_lvt nfin=480 $ 480 fins: about 11 ohm, under 15 % of the 120 ohm unit
Rleg2 pad leg2 {108*rscale}
N18 leg2 gate40 vss vss nmos_lvt nfin=480 $ 480 fins: copy of N17
Rleg3 pad leg3 {108*rscale}
N19 leg3 gate40 vss vss nmos_lvt nfin=480 $ 480 fins: copy of N17
Rleg4 pad leg4 {108*rscale}
N20 leg4 gate120 vss vss nmos_lvt nfin=480 $ 480 fins: copy of N17

* wire loads
Cp40_a p40_a vss {0.15f*wire_scale*cscale}
Cp40_b p40_b vss {0.15f*wire_scale*cscale}
Cp40_c p40_c vss {0.15f*wire_scale*cscale}
Cgate40 gate40 vss {0.15f*wire_scale*cscale}
Cp120_a p120_a vss {0.15f*wire_scale*cscale}
Cp120_b p120_b vss {0.15f*wire_scale*cscale}
Cp120_c p120_c vss {0.15f*wire_scale*cscale}
Cgate120 gate120 vss {0.15f*wire_scale*cscale}
Cleg1 leg1 vss {0.15f*wire_scale*cscale}
Cleg2 leg2 vss {0.15f*wire_scale*cscale}
Cleg3 leg3 vss {0.15f*wire_scale*cscale}
Cleg4 leg4 vss {0.15f*wire_scale*cscale}
.ends tx_driver
