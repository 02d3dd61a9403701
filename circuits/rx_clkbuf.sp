* read clock buffer
.subckt rx_clkbuf ckin ck vdd vss

* squaring stage
N1 ckn ckin vss vss nmos_lvt nfin=3 $ 3 fins: lowers the trip point to lengthen the high phase lost in the line
N2 ckn ckin vdd vdd pmos_lvt nfin=2 $ 2 fins: light load on the 50 ohm bench line

* line driver
N3 ck ckn vss vss nmos_lvt nfin=4 $ 4 fins: 6 ps edges into the 7-fin delay line input and its run flop
N4 ck ckn vdd vdd pmos_lvt nfin=4 $ 4 fins: matches N3

Cckn ckn vss {0.15f*wire_scale*cscale}
.ends
