* Read termination to VDDQ
.subckt rx_term pad en_n vdd

* place the switch at the supply end
* 1800 fins: about 4 ohm, a tenth of the leg, with the full supply as gate drive at every pad level
N1 mid en_n vdd vdd pmos_lvt nfin=1800

* set the leg
Rterm mid pad {36*rscale}

* tie the wire load to vdd, as the block has no ground pin
Cmid mid vdd {0.15f*wire_scale*cscale}
.ends
