* read delay line
.subckt rx_delay ck run c0 c1 c2 c3 f0 f1 f2 f3 f4 f5 f6 f7 ck_out ckb_out vdd vss

* local clocks for the run retiming
N150 ckn ck vss vss nmos_lvt nfin=1 $ 1 fin: light load on the line input
N151 ckn ck vdd vdd pmos_lvt nfin=1 $ 1 fin: matches N150
N152 ckp ckn vss vss nmos_lvt nfin=1 $ 1 fin: drives six 1-fin pass gates
N153 ckp ckn vdd vdd pmos_lvt nfin=1 $ 1 fin: matches N152

* run flop, master open while ck is low
N154 ma ckn run vss nmos_lvt nfin=1 $ 1 fin: light load on the logic's run wire
N155 ma ckp run vdd pmos_lvt nfin=1 $ 1 fin: other half of the pass gate
N156 mb ma vss vss nmos_lvt nfin=1 $ 1 fin: minimum storage inverter
N157 mb ma vdd vdd pmos_lvt nfin=1 $ 1 fin: matches N156
N158 mf mb vss vss nmos_lvt nfin=1 $ 1 fin: minimum feedback inverter
N159 mf mb vdd vdd pmos_lvt nfin=1 $ 1 fin: matches N158
N160 ma ckp mf vss nmos_lvt nfin=1 $ 1 fin: feedback open only while the input gate is off
N161 ma ckn mf vdd pmos_lvt nfin=1 $ 1 fin: other half of the feedback gate

* run flop, slave open while ck is high
N162 sa ckp mb vss nmos_lvt nfin=1 $ 1 fin: minimum pass gate
N163 sa ckn mb vdd pmos_lvt nfin=1 $ 1 fin: other half of the pass gate
N164 sb sa vss vss nmos_lvt nfin=1 $ 1 fin: minimum storage inverter
N165 sb sa vdd vdd pmos_lvt nfin=1 $ 1 fin: matches N164
N166 sf sb vss vss nmos_lvt nfin=1 $ 1 fin: minimum feedback inverter
N167 sf sb vdd vdd pmos_lvt nfin=1 $ 1 fin: matches N166
N168 sa ckn sf vss nmos_lvt nfin=1 $ 1 fin: feedback open only while the input gate is off
N169 sa ckp sf vdd pmos_lvt nfin=1 $ 1 fin: other half of the feedback gate
N170 qn sb vss vss nmos_lvt nfin=1 $ 1 fin: one more stage so the gate latch has shut before a new run reaches it
N171 qn sb vdd vdd pmos_lvt nfin=1 $ 1 fin: matches N170

* clock-gate latch, open while ck is low
N172 la ckn qn vss nmos_lvt nfin=1 $ 1 fin: minimum pass gate
N173 la ckp qn vdd pmos_lvt nfin=1 $ 1 fin: other half of the pass gate
N174 en la vss vss nmos_lvt nfin=2 $ 2 fins: drives the 4-fin gate device within the low half period
N175 en la vdd vdd pmos_lvt nfin=2 $ 2 fins: matches N174
N176 lf en vss vss nmos_lvt nfin=1 $ 1 fin: minimum feedback inverter
N177 lf en vdd vdd pmos_lvt nfin=1 $ 1 fin: matches N176
N178 la ckp lf vss nmos_lvt nfin=1 $ 1 fin: feedback open only while the input gate is off
N179 la ckn lf vdd pmos_lvt nfin=1 $ 1 fin: other half of the feedback gate

* clock gate and fine section
* The gate takes the place of the first fine inverter. en sits next to fa, so while the
* line is stopped the stack node under it shares no charge with fa.
N1 fs ck vss vss nmos_lvt nfin=3 $ 3 fins: with N5, keeps the fine span and duty cycle of the 2-fin inverter it replaced
N2 fa ck vdd vdd pmos_lvt nfin=2 $ 2 fins: sets the fine step with the 3-fin loads
N5 fa en fs vss nmos_lvt nfin=4 $ 4 fins: wider than N1 because its gate is static and costs the line input nothing
N6 fa en vdd vdd pmos_lvt nfin=1 $ 1 fin: only holds fa high while stopped
N3 fb fa vss vss nmos_lvt nfin=2 $ 2 fins: about the drive of the gate, so both nodes step alike
N4 fb fa vdd vdd pmos_lvt nfin=2 $ 2 fins: matches N3

* fine section buffer
* Restores the edge that the fine loads slow before stage 0, so the fine step and the
* stage 0 unit do not depend on which stage 0 path is selected.
N7 fc fb vss vss nmos_lvt nfin=3 $ 3 fins: light load on fb
N8 fc fb vdd vdd pmos_lvt nfin=3 $ 3 fins: matches N7
N9 fd fc vss vss nmos_lvt nfin=6 $ 6 fins: drives stage 0 as x1 drives stage 1
N26 fd fc vdd vdd pmos_lvt nfin=6 $ 6 fins: matches N9

* fine loads
* A set bit takes its PMOS loads to vdd and its NMOS loads to vss, the same pair of MOS
* loads as a coarse unit. Equal loads on fa and fb delay both clock edges alike and keep the
* duty cycle. The span of eight steps still grows against the unit from ss to ff (0.86 of a
* unit at ss with doubled wires, 1.03 at ff), so stage 0 and 1 are sized between those corners.
N10 f0 fa f0 vdd pmos_lvt nfin=2 $ 2 fins: with N180, one fine step
N11 f0 fb f0 vdd pmos_lvt nfin=2 $ 2 fins: same load on fb
N12 f1 fa f1 vdd pmos_lvt nfin=2 $ 2 fins: with N182, one fine step
N13 f1 fb f1 vdd pmos_lvt nfin=2 $ 2 fins: same load on fb
N14 f2 fa f2 vdd pmos_lvt nfin=2 $ 2 fins: with N184, one fine step
N15 f2 fb f2 vdd pmos_lvt nfin=2 $ 2 fins: same load on fb
N16 f3 fa f3 vdd pmos_lvt nfin=2 $ 2 fins: with N186, one fine step
N17 f3 fb f3 vdd pmos_lvt nfin=2 $ 2 fins: same load on fb
N18 f4 fa f4 vdd pmos_lvt nfin=2 $ 2 fins: with N188, one fine step
N19 f4 fb f4 vdd pmos_lvt nfin=2 $ 2 fins: same load on fb
N20 f5 fa f5 vdd pmos_lvt nfin=2 $ 2 fins: with N190, one fine step
N21 f5 fb f5 vdd pmos_lvt nfin=2 $ 2 fins: same load on fb
N22 f6 fa f6 vdd pmos_lvt nfin=2 $ 2 fins: with N192, one fine step
N23 f6 fb f6 vdd pmos_lvt nfin=2 $ 2 fins: same load on fb
N24 f7 fa f7 vdd pmos_lvt nfin=2 $ 2 fins: with N194, one fine step
N25 f7 fb f7 vdd pmos_lvt nfin=2 $ 2 fins: same load on fb
N180 f0b fa f0b vss nmos_lvt nfin=1 $ 1 fin: NMOS half of the fa load
N181 f0b fb f0b vss nmos_lvt nfin=1 $ 1 fin: same load on fb
N182 f1b fa f1b vss nmos_lvt nfin=1 $ 1 fin: NMOS half of the fa load
N183 f1b fb f1b vss nmos_lvt nfin=1 $ 1 fin: same load on fb
N184 f2b fa f2b vss nmos_lvt nfin=1 $ 1 fin: NMOS half of the fa load
N185 f2b fb f2b vss nmos_lvt nfin=1 $ 1 fin: same load on fb
N186 f3b fa f3b vss nmos_lvt nfin=1 $ 1 fin: NMOS half of the fa load
N187 f3b fb f3b vss nmos_lvt nfin=1 $ 1 fin: same load on fb
N188 f4b fa f4b vss nmos_lvt nfin=1 $ 1 fin: NMOS half of the fa load
N189 f4b fb f4b vss nmos_lvt nfin=1 $ 1 fin: same load on fb
N190 f5b fa f5b vss nmos_lvt nfin=1 $ 1 fin: NMOS half of the fa load
N191 f5b fb f5b vss nmos_lvt nfin=1 $ 1 fin: same load on fb
N192 f6b fa f6b vss nmos_lvt nfin=1 $ 1 fin: NMOS half of the fa load
N193 f6b fb f6b vss nmos_lvt nfin=1 $ 1 fin: same load on fb
N194 f7b fa f7b vss nmos_lvt nfin=1 $ 1 fin: NMOS half of the fa load
N195 f7b fb f7b vss nmos_lvt nfin=1 $ 1 fin: same load on fb

* fine select complements
N196 f0b f0 vss vss nmos_lvt nfin=1 $ 1 fin: static select
N197 f0b f0 vdd vdd pmos_lvt nfin=1 $ 1 fin: static select
N198 f1b f1 vss vss nmos_lvt nfin=1 $ 1 fin: static select
N199 f1b f1 vdd vdd pmos_lvt nfin=1 $ 1 fin: static select
N200 f2b f2 vss vss nmos_lvt nfin=1 $ 1 fin: static select
N201 f2b f2 vdd vdd pmos_lvt nfin=1 $ 1 fin: static select
N202 f3b f3 vss vss nmos_lvt nfin=1 $ 1 fin: static select
N203 f3b f3 vdd vdd pmos_lvt nfin=1 $ 1 fin: static select
N204 f4b f4 vss vss nmos_lvt nfin=1 $ 1 fin: static select
N205 f4b f4 vdd vdd pmos_lvt nfin=1 $ 1 fin: static select
N206 f5b f5 vss vss nmos_lvt nfin=1 $ 1 fin: static select
N207 f5b f5 vdd vdd pmos_lvt nfin=1 $ 1 fin: static select
N208 f6b f6 vss vss nmos_lvt nfin=1 $ 1 fin: static select
N209 f6b f6 vdd vdd pmos_lvt nfin=1 $ 1 fin: static select
N210 f7b f7 vss vss nmos_lvt nfin=1 $ 1 fin: static select
N211 f7b f7 vdd vdd pmos_lvt nfin=1 $ 1 fin: static select

* select complements
N30 c0b c0 vss vss nmos_lvt nfin=1 $ 1 fin: static select
N31 c0b c0 vdd vdd pmos_lvt nfin=1 $ 1 fin: static select
N32 c1b c1 vss vss nmos_lvt nfin=1 $ 1 fin: static select
N33 c1b c1 vdd vdd pmos_lvt nfin=1 $ 1 fin: static select
N34 c2b c2 vss vss nmos_lvt nfin=1 $ 1 fin: static select
N35 c2b c2 vdd vdd pmos_lvt nfin=1 $ 1 fin: static select
N36 c3b c3 vss vss nmos_lvt nfin=1 $ 1 fin: static select
N37 c3b c3 vdd vdd pmos_lvt nfin=1 $ 1 fin: static select

* Every coarse stage loads its chain nodes with NMOS and PMOS gates in turn, because the
* chain passes the rising and the falling clock edge with opposite polarities. An NMOS gate
* load holds back a falling node more than a rising one and a PMOS load the reverse, so the
* mix on each node sets that stage's unit for the ckb_out rising edge against ck_out's.
* The totals set the unit itself. Both edges then step within 3 ps at every corner.

* stage 0, one unit
N40 d0a fd vss vss nmos_lvt nfin=8 $ 8 fins: keeps the 0.15 fF wire a small share of the node
N41 d0a fd vdd vdd pmos_lvt nfin=8 $ 8 fins: matches the NMOS
N42 d0b d0a vss vss nmos_lvt nfin=8 $ 8 fins: keeps the 0.15 fF wire a small share of the node
N43 d0b d0a vdd vdd pmos_lvt nfin=8 $ 8 fins: matches the NMOS
N44 vss d0a vss vss nmos_lvt nfin=6 $ 6 fins: with N45, PMOS-heavy first node; see the note above stage 0
N45 vdd d0a vdd vdd pmos_lvt nfin=26 $ 26 fins: delays the rising edge of d0a more than its falling edge
N46 vss d0b vss vss nmos_lvt nfin=26 $ 26 fins: NMOS-heavy second node, the mirror of d0a
N47 vdd d0b vdd vdd pmos_lvt nfin=6 $ 6 fins: with N46, one unit between ss with doubled wires and ff
N48 m0 c0b fd vss nmos_lvt nfin=4 $ 4 fins: bypass gate
N49 m0 c0 fd vdd pmos_lvt nfin=4 $ 4 fins: matches the NMOS half
N50 m0 c0 d0b vss nmos_lvt nfin=4 $ 4 fins: equal to the bypass gate
N51 m0 c0b d0b vdd pmos_lvt nfin=4 $ 4 fins: matches the NMOS half
N52 x1 m0 vss vss nmos_lvt nfin=6 $ 6 fins: restores the mux edge for the next stage
N53 x1 m0 vdd vdd pmos_lvt nfin=6 $ 6 fins: matches the NMOS

* stage 1, two units
N60 d1a x1 vss vss nmos_lvt nfin=8 $ 8 fins: keeps the 0.15 fF wire a small share of the node
N61 d1a x1 vdd vdd pmos_lvt nfin=8 $ 8 fins: matches the NMOS
N62 d1b d1a vss vss nmos_lvt nfin=8 $ 8 fins: keeps the 0.15 fF wire a small share of the node
N63 d1b d1a vdd vdd pmos_lvt nfin=8 $ 8 fins: matches the NMOS
N64 vss d1a vss vss nmos_lvt nfin=38 $ 38 fins: with N65, two units, 12 fins PMOS-heavy
N65 vdd d1a vdd vdd pmos_lvt nfin=50 $ 50 fins: evens out the edges of stage 1
N66 vss d1b vss vss nmos_lvt nfin=50 $ 50 fins: the mirror of d1a
N67 vdd d1b vdd vdd pmos_lvt nfin=38 $ 38 fins: the mirror of d1a
N68 m1 c1b x1 vss nmos_lvt nfin=4 $ 4 fins: bypass gate
N69 m1 c1 x1 vdd pmos_lvt nfin=4 $ 4 fins: matches the NMOS half
N70 m1 c1 d1b vss nmos_lvt nfin=4 $ 4 fins: equal to the bypass gate
N71 m1 c1b d1b vdd pmos_lvt nfin=4 $ 4 fins: matches the NMOS half
N72 x2 m1 vss vss nmos_lvt nfin=6 $ 6 fins: restores the mux edge for the next stage
N73 x2 m1 vdd vdd pmos_lvt nfin=6 $ 6 fins: matches the NMOS

* stage 2, four units
N80 d2a x2 vss vss nmos_lvt nfin=8 $ 8 fins: keeps the 0.15 fF wire a small share of the node
N81 d2a x2 vdd vdd pmos_lvt nfin=8 $ 8 fins: matches the NMOS
N82 d2b d2a vss vss nmos_lvt nfin=8 $ 8 fins: keeps the 0.15 fF wire a small share of the node
N83 d2b d2a vdd vdd pmos_lvt nfin=8 $ 8 fins: matches the NMOS
N84 vss d2a vss vss nmos_lvt nfin=142 $ 142 fins: with N85, most of four units, NMOS-heavy
N85 vdd d2a vdd vdd pmos_lvt nfin=117 $ 117 fins: 25 fewer than N84, the mix set with the other stages' for equal ck and ckb steps
N86 vss d2b vss vss nmos_lvt nfin=67 $ 67 fins: lighter last node keeps the mux edge sharp
N87 vdd d2b vdd vdd pmos_lvt nfin=92 $ 92 fins: PMOS-heavy, leaning the other way from d2a
N88 m2 c2b x2 vss nmos_lvt nfin=4 $ 4 fins: bypass gate
N89 m2 c2 x2 vdd pmos_lvt nfin=4 $ 4 fins: matches the NMOS half
N90 m2 c2 d2b vss nmos_lvt nfin=4 $ 4 fins: equal to the bypass gate
N91 m2 c2b d2b vdd pmos_lvt nfin=4 $ 4 fins: matches the NMOS half
N92 x3 m2 vss vss nmos_lvt nfin=12 $ 12 fins: stage 3 timing must not depend on this stage
N93 x3 m2 vdd vdd pmos_lvt nfin=12 $ 12 fins: matches the NMOS

* stage 3, eight units
N100 d3a x3 vss vss nmos_lvt nfin=8 $ 8 fins: keeps the 0.15 fF wire a small share of the node
N101 d3a x3 vdd vdd pmos_lvt nfin=8 $ 8 fins: matches the NMOS
N102 d3b d3a vss vss nmos_lvt nfin=8 $ 8 fins: keeps the 0.15 fF wire a small share of the node
N103 d3b d3a vdd vdd pmos_lvt nfin=8 $ 8 fins: matches the NMOS
N104 d3c d3b vss vss nmos_lvt nfin=8 $ 8 fins: keeps the 0.15 fF wire a small share of the node
N105 d3c d3b vdd vdd pmos_lvt nfin=8 $ 8 fins: matches the NMOS
N106 d3d d3c vss vss nmos_lvt nfin=8 $ 8 fins: keeps the 0.15 fF wire a small share of the node
N107 d3d d3c vdd vdd pmos_lvt nfin=8 $ 8 fins: matches the NMOS
N108 vss d3a vss vss nmos_lvt nfin=88 $ 88 fins: with N109, a quarter of eight units
N109 vdd d3a vdd vdd pmos_lvt nfin=98 $ 98 fins: odd nodes PMOS-heavy to even out the edges
N110 vss d3b vss vss nmos_lvt nfin=99 $ 99 fins: even nodes NMOS-heavy
N111 vdd d3b vdd vdd pmos_lvt nfin=88 $ 88 fins: the mirror of d3a
N112 vss d3c vss vss nmos_lvt nfin=88 $ 88 fins: as d3a
N113 vdd d3c vdd vdd pmos_lvt nfin=98 $ 98 fins: as d3a
N114 vss d3d vss vss nmos_lvt nfin=97 $ 97 fins: as d3b, trimmed for the step into coarse code 8
N115 vdd d3d vdd vdd pmos_lvt nfin=88 $ 88 fins: as d3b
N116 m3 c3b x3 vss nmos_lvt nfin=4 $ 4 fins: bypass gate
N117 m3 c3 x3 vdd pmos_lvt nfin=4 $ 4 fins: matches the NMOS half
N118 m3 c3 d3d vss nmos_lvt nfin=4 $ 4 fins: equal to the bypass gate
N119 m3 c3b d3d vdd pmos_lvt nfin=4 $ 4 fins: matches the NMOS half
N120 x4 m3 vss vss nmos_lvt nfin=9 $ 9 fins: keeps the splitter delay independent of this stage
N121 x4 m3 vdd vdd pmos_lvt nfin=9 $ 9 fins: matches the NMOS

* phase splitter
N130 p1 x4 vss vss nmos_lvt nfin=6 $ 6 fins: drives the 24-fin output driver, matched by the pass gate N132/N133
N131 p1 x4 vdd vdd pmos_lvt nfin=6 $ 6 fins: matches N130
N132 q1 vdd x4 vss nmos_lvt nfin=6 $ 6 fins: always-on pass gate, delay close to N130/N131
N133 q1 vss x4 vdd pmos_lvt nfin=6 $ 6 fins: other half of the pass gate
N134 q1 p1 vss vss nmos_lvt nfin=1 $ 1 fin: weak cross-coupling pulls the crossings together
N135 q1 p1 vdd vdd pmos_lvt nfin=1 $ 1 fin: weak cross-coupling
N136 p1 q1 vss vss nmos_lvt nfin=1 $ 1 fin: weak cross-coupling
N137 p1 q1 vdd vdd pmos_lvt nfin=1 $ 1 fin: weak cross-coupling

* clock drivers
N140 ck_out p1 vss vss nmos_lvt nfin=24 $ 24 fins: 8 ps edges into six slicers, rx_select and rx_demux, about 200 fins of gate
N141 ck_out p1 vdd vdd pmos_lvt nfin=24 $ 24 fins: matches N140
N142 ckb_out q1 vss vss nmos_lvt nfin=24 $ 24 fins: same load as ck_out
N143 ckb_out q1 vdd vdd pmos_lvt nfin=24 $ 24 fins: matches N142

* wire loads
Crun run vss {0.15f*wire_scale*cscale}
Cckn ckn vss {0.15f*wire_scale*cscale}
Cckp ckp vss {0.15f*wire_scale*cscale}
Cma ma vss {0.15f*wire_scale*cscale}
Cmb mb vss {0.15f*wire_scale*cscale}
Cmf mf vss {0.15f*wire_scale*cscale}
Csa sa vss {0.15f*wire_scale*cscale}
Csb sb vss {0.15f*wire_scale*cscale}
Csf sf vss {0.15f*wire_scale*cscale}
Cqn qn vss {0.15f*wire_scale*cscale}
Cla la vss {0.15f*wire_scale*cscale}
Cen en vss {0.15f*wire_scale*cscale}
Clf lf vss {0.15f*wire_scale*cscale}
Cfs fs vss {0.15f*wire_scale*cscale}
Cfa fa vss {0.15f*wire_scale*cscale}
Cfb fb vss {0.15f*wire_scale*cscale}
Cfc fc vss {0.15f*wire_scale*cscale}
Cfd fd vss {0.15f*wire_scale*cscale}
Cc0b c0b vss {0.15f*wire_scale*cscale}
Cc1b c1b vss {0.15f*wire_scale*cscale}
Cc2b c2b vss {0.15f*wire_scale*cscale}
Cc3b c3b vss {0.15f*wire_scale*cscale}
Cd0a d0a vss {0.15f*wire_scale*cscale}
Cd0b d0b vss {0.15f*wire_scale*cscale}
Cm0 m0 vss {0.15f*wire_scale*cscale}
Cx1 x1 vss {0.15f*wire_scale*cscale}
Cd1a d1a vss {0.15f*wire_scale*cscale}
Cd1b d1b vss {0.15f*wire_scale*cscale}
Cm1 m1 vss {0.15f*wire_scale*cscale}
Cx2 x2 vss {0.15f*wire_scale*cscale}
Cd2a d2a vss {0.15f*wire_scale*cscale}
Cd2b d2b vss {0.15f*wire_scale*cscale}
Cm2 m2 vss {0.15f*wire_scale*cscale}
Cx3 x3 vss {0.15f*wire_scale*cscale}
Cd3a d3a vss {0.15f*wire_scale*cscale}
Cd3b d3b vss {0.15f*wire_scale*cscale}
Cd3c d3c vss {0.15f*wire_scale*cscale}
Cd3d d3d vss {0.15f*wire_scale*cscale}
Cm3 m3 vss {0.15f*wire_scale*cscale}
Cx4 x4 vss {0.15f*wire_scale*cscale}
Cf0b f0b vss {0.15f*wire_scale*cscale}
Cf1b f1b vss {0.15f*wire_scale*cscale}
Cf2b f2b vss {0.15f*wire_scale*cscale}
Cf3b f3b vss {0.15f*wire_scale*cscale}
Cf4b f4b vss {0.15f*wire_scale*cscale}
Cf5b f5b vss {0.15f*wire_scale*cscale}
Cf6b f6b vss {0.15f*wire_scale*cscale}
Cf7b f7b vss {0.15f*wire_scale*cscale}
Cp1 p1 vss {0.15f*wire_scale*cscale}
Cq1 q1 vss {0.15f*wire_scale*cscale}
.ends
