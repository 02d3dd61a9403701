* Reference ladder and tap selectors
.subckt rx_ladder sel0_0 sel0_1 sel0_2 sel0_3 sel0_4 sel0_5 sel0_6 sel0_7 sel0_8 sel0_9 sel0_10
+ sel0_11 sel0_12 sel0_13 sel0_14 sel0_15 sel0_16 sel0_17 sel0_18 sel0_19 sel0_20 sel0_21 sel0_22
+ sel0_23 sel0_24 sel0_25 sel0_26 sel0_27 sel0_28 sel0_29 sel0_30 sel0_31 sel1_0 sel1_1 sel1_2
+ sel1_3 sel1_4 sel1_5 sel1_6 sel1_7 sel1_8 sel1_9 sel1_10 sel1_11 sel1_12 sel1_13 sel1_14 sel1_15
+ sel1_16 sel1_17 sel1_18 sel1_19 sel1_20 sel1_21 sel1_22 sel1_23 sel1_24 sel1_25 sel1_26 sel1_27
+ sel1_28 sel1_29 sel1_30 sel1_31 sel2_0 sel2_1 sel2_2 sel2_3 sel2_4 sel2_5 sel2_6 sel2_7 sel2_8
+ sel2_9 sel2_10 sel2_11 sel2_12 sel2_13 sel2_14 sel2_15 sel2_16 sel2_17 sel2_18 sel2_19 sel2_20
+ sel2_21 sel2_22 sel2_23 sel2_24 sel2_25 sel2_26 sel2_27 sel2_28 sel2_29 sel2_30 sel2_31 sel3_0
+ sel3_1 sel3_2 sel3_3 sel3_4 sel3_5 sel3_6 sel3_7 sel3_8 sel3_9 sel3_10 sel3_11 sel3_12 sel3_13
+ sel3_14 sel3_15 sel3_16 sel3_17 sel3_18 sel3_19 sel3_20 sel3_21 sel3_22 sel3_23 sel3_24 sel3_25
+ sel3_26 sel3_27 sel3_28 sel3_29 sel3_30 sel3_31 sel4_0 sel4_1 sel4_2 sel4_3 sel4_4 sel4_5 sel4_6
+ sel4_7 sel4_8 sel4_9 sel4_10 sel4_11 sel4_12 sel4_13 sel4_14 sel4_15 sel4_16 sel4_17 sel4_18
+ sel4_19 sel4_20 sel4_21 sel4_22 sel4_23 sel4_24 sel4_25 sel4_26 sel4_27 sel4_28 sel4_29 sel4_30
+ sel4_31 sel5_0 sel5_1 sel5_2 sel5_3 sel5_4 sel5_5 sel5_6 sel5_7 sel5_8 sel5_9 sel5_10 sel5_11
+ sel5_12 sel5_13 sel5_14 sel5_15 sel5_16 sel5_17 sel5_18 sel5_19 sel5_20 sel5_21 sel5_22 sel5_23
+ sel5_24 sel5_25 sel5_26 sel5_27 sel5_28 sel5_29 sel5_30 sel5_31 vref0 vref1 vref2 vref3 vref4
+ vref5 vdd vss

* divide from 0.40 to 1.0 of vdd
* 7.5 kohm in all: 93 uA at typical and 122 uA at the fast corner, under the 150 uA ceiling
Rbottom vss tap0 {3000*rscale}
Rstep1 tap0 tap1 {4500*rscale/63}
Rstep2 tap1 tap2 {4500*rscale/63}
Rstep3 tap2 tap3 {4500*rscale/63}
Rstep4 tap3 tap4 {4500*rscale/63}
Rstep5 tap4 tap5 {4500*rscale/63}
Rstep6 tap5 tap6 {4500*rscale/63}
Rstep7 tap6 tap7 {4500*rscale/63}
Rstep8 tap7 tap8 {4500*rscale/63}
Rstep9 tap8 tap9 {4500*rscale/63}
Rstep10 tap9 tap10 {4500*rscale/63}
Rstep11 tap10 tap11 {4500*rscale/63}
Rstep12 tap11 tap12 {4500*rscale/63}
Rstep13 tap12 tap13 {4500*rscale/63}
Rstep14 tap13 tap14 {4500*rscale/63}
Rstep15 tap14 tap15 {4500*rscale/63}
Rstep16 tap15 tap16 {4500*rscale/63}
Rstep17 tap16 tap17 {4500*rscale/63}
Rstep18 tap17 tap18 {4500*rscale/63}
Rstep19 tap18 tap19 {4500*rscale/63}
Rstep20 tap19 tap20 {4500*rscale/63}
Rstep21 tap20 tap21 {4500*rscale/63}
Rstep22 tap21 tap22 {4500*rscale/63}
Rstep23 tap22 tap23 {4500*rscale/63}
Rstep24 tap23 tap24 {4500*rscale/63}
Rstep25 tap24 tap25 {4500*rscale/63}
Rstep26 tap25 tap26 {4500*rscale/63}
Rstep27 tap26 tap27 {4500*rscale/63}
Rstep28 tap27 tap28 {4500*rscale/63}
Rstep29 tap28 tap29 {4500*rscale/63}
Rstep30 tap29 tap30 {4500*rscale/63}
Rstep31 tap30 tap31 {4500*rscale/63}
Rstep32 tap31 tap32 {4500*rscale/63}
Rstep33 tap32 tap33 {4500*rscale/63}
Rstep34 tap33 tap34 {4500*rscale/63}
Rstep35 tap34 tap35 {4500*rscale/63}
Rstep36 tap35 tap36 {4500*rscale/63}
Rstep37 tap36 tap37 {4500*rscale/63}
Rstep38 tap37 tap38 {4500*rscale/63}
Rstep39 tap38 tap39 {4500*rscale/63}
Rstep40 tap39 tap40 {4500*rscale/63}
Rstep41 tap40 tap41 {4500*rscale/63}
Rstep42 tap41 tap42 {4500*rscale/63}
Rstep43 tap42 tap43 {4500*rscale/63}
Rstep44 tap43 tap44 {4500*rscale/63}
Rstep45 tap44 tap45 {4500*rscale/63}
Rstep46 tap45 tap46 {4500*rscale/63}
Rstep47 tap46 tap47 {4500*rscale/63}
Rstep48 tap47 tap48 {4500*rscale/63}
Rstep49 tap48 tap49 {4500*rscale/63}
Rstep50 tap49 tap50 {4500*rscale/63}
Rstep51 tap50 tap51 {4500*rscale/63}
Rstep52 tap51 tap52 {4500*rscale/63}
Rstep53 tap52 tap53 {4500*rscale/63}
Rstep54 tap53 tap54 {4500*rscale/63}
Rstep55 tap54 tap55 {4500*rscale/63}
Rstep56 tap55 tap56 {4500*rscale/63}
Rstep57 tap56 tap57 {4500*rscale/63}
Rstep58 tap57 tap58 {4500*rscale/63}
Rstep59 tap58 tap59 {4500*rscale/63}
Rstep60 tap59 tap60 {4500*rscale/63}
Rstep61 tap60 tap61 {4500*rscale/63}
Rstep62 tap61 tap62 {4500*rscale/63}
Rstep63 tap62 vdd {4500*rscale/63}

* select one tap for each reference
* Each switch is sized to about 2.5 kohm at its own tap at ss_0p665v_105c, the weakest corner,
* so that six references stepping together settle within 100 ns. Lower selectors use slvt
* NMOS on active-high pins. Their top taps keep only 0.18 V of gate drive, so the fin count
* rises with the tap. Upper selectors use rvt PMOS on active-low pins, with 0.47 V or more of
* gate drive. slvt or lvt PMOS leak enough from the top taps, at 105 C, to pull every tap
* by 0.4 to 3 mV.
* connect vref0 to taps 4 to 35
* 5 fins: 2.2 kohm at ss, gate drive 0.37 V
N1 tap4 sel0_0 vref0 vss nmos_slvt nfin=5
* 5 fins: 2.3 kohm at ss, gate drive 0.37 V
N2 tap5 sel0_1 vref0 vss nmos_slvt nfin=5
* 5 fins: 2.3 kohm at ss, gate drive 0.36 V
N3 tap6 sel0_2 vref0 vss nmos_slvt nfin=5
* 5 fins: 2.4 kohm at ss, gate drive 0.35 V
N4 tap7 sel0_3 vref0 vss nmos_slvt nfin=5
* 5 fins: 2.4 kohm at ss, gate drive 0.35 V
N5 tap8 sel0_4 vref0 vss nmos_slvt nfin=5
* 5 fins: 2.5 kohm at ss, gate drive 0.34 V
N6 tap9 sel0_5 vref0 vss nmos_slvt nfin=5
* 6 fins: 2.1 kohm at ss, gate drive 0.34 V
N7 tap10 sel0_6 vref0 vss nmos_slvt nfin=6
* 6 fins: 2.2 kohm at ss, gate drive 0.33 V
N8 tap11 sel0_7 vref0 vss nmos_slvt nfin=6
* 6 fins: 2.3 kohm at ss, gate drive 0.32 V
N9 tap12 sel0_8 vref0 vss nmos_slvt nfin=6
* 6 fins: 2.3 kohm at ss, gate drive 0.32 V
N10 tap13 sel0_9 vref0 vss nmos_slvt nfin=6
* 6 fins: 2.4 kohm at ss, gate drive 0.31 V
N11 tap14 sel0_10 vref0 vss nmos_slvt nfin=6
* 7 fins: 2.2 kohm at ss, gate drive 0.30 V
N12 tap15 sel0_11 vref0 vss nmos_slvt nfin=7
* 7 fins: 2.2 kohm at ss, gate drive 0.30 V
N13 tap16 sel0_12 vref0 vss nmos_slvt nfin=7
* 7 fins: 2.3 kohm at ss, gate drive 0.29 V
N14 tap17 sel0_13 vref0 vss nmos_slvt nfin=7
* 7 fins: 2.4 kohm at ss, gate drive 0.29 V
N15 tap18 sel0_14 vref0 vss nmos_slvt nfin=7
* 8 fins: 2.2 kohm at ss, gate drive 0.28 V
N16 tap19 sel0_15 vref0 vss nmos_slvt nfin=8
* 8 fins: 2.3 kohm at ss, gate drive 0.27 V
N17 tap20 sel0_16 vref0 vss nmos_slvt nfin=8
* 8 fins: 2.4 kohm at ss, gate drive 0.27 V
N18 tap21 sel0_17 vref0 vss nmos_slvt nfin=8
* 9 fins: 2.3 kohm at ss, gate drive 0.26 V
N19 tap22 sel0_18 vref0 vss nmos_slvt nfin=9
* 9 fins: 2.4 kohm at ss, gate drive 0.25 V
N20 tap23 sel0_19 vref0 vss nmos_slvt nfin=9
* 10 fins: 2.3 kohm at ss, gate drive 0.25 V
N21 tap24 sel0_20 vref0 vss nmos_slvt nfin=10
* 10 fins: 2.4 kohm at ss, gate drive 0.24 V
N22 tap25 sel0_21 vref0 vss nmos_slvt nfin=10
* 11 fins: 2.4 kohm at ss, gate drive 0.23 V
N23 tap26 sel0_22 vref0 vss nmos_slvt nfin=11
* 12 fins: 2.3 kohm at ss, gate drive 0.23 V
N24 tap27 sel0_23 vref0 vss nmos_slvt nfin=12
* 13 fins: 2.3 kohm at ss, gate drive 0.22 V
N25 tap28 sel0_24 vref0 vss nmos_slvt nfin=13
* 14 fins: 2.3 kohm at ss, gate drive 0.22 V
N26 tap29 sel0_25 vref0 vss nmos_slvt nfin=14
* 15 fins: 2.4 kohm at ss, gate drive 0.21 V
N27 tap30 sel0_26 vref0 vss nmos_slvt nfin=15
* 16 fins: 2.4 kohm at ss, gate drive 0.20 V
N28 tap31 sel0_27 vref0 vss nmos_slvt nfin=16
* 17 fins: 2.5 kohm at ss, gate drive 0.20 V
N29 tap32 sel0_28 vref0 vss nmos_slvt nfin=17
* 19 fins: 2.5 kohm at ss, gate drive 0.19 V
N30 tap33 sel0_29 vref0 vss nmos_slvt nfin=19
* 21 fins: 2.5 kohm at ss, gate drive 0.18 V
N31 tap34 sel0_30 vref0 vss nmos_slvt nfin=21
* 24 fins: 2.4 kohm at ss, gate drive 0.18 V
N32 tap35 sel0_31 vref0 vss nmos_slvt nfin=24
* connect vref1 to taps 32 to 63
* 9 fins: 2.4 kohm at ss, gate drive 0.47 V
N33 tap32 sel1_0 vref1 vdd pmos_rvt nfin=9
* 9 fins: 2.4 kohm at ss, gate drive 0.48 V
N34 tap33 sel1_1 vref1 vdd pmos_rvt nfin=9
* 9 fins: 2.3 kohm at ss, gate drive 0.48 V
N35 tap34 sel1_2 vref1 vdd pmos_rvt nfin=9
* 9 fins: 2.2 kohm at ss, gate drive 0.49 V
N36 tap35 sel1_3 vref1 vdd pmos_rvt nfin=9
* 8 fins: 2.5 kohm at ss, gate drive 0.49 V
N37 tap36 sel1_4 vref1 vdd pmos_rvt nfin=8
* 8 fins: 2.4 kohm at ss, gate drive 0.50 V
N38 tap37 sel1_5 vref1 vdd pmos_rvt nfin=8
* 8 fins: 2.4 kohm at ss, gate drive 0.51 V
N39 tap38 sel1_6 vref1 vdd pmos_rvt nfin=8
* 8 fins: 2.3 kohm at ss, gate drive 0.51 V
N40 tap39 sel1_7 vref1 vdd pmos_rvt nfin=8
* 8 fins: 2.3 kohm at ss, gate drive 0.52 V
N41 tap40 sel1_8 vref1 vdd pmos_rvt nfin=8
* 8 fins: 2.2 kohm at ss, gate drive 0.53 V
N42 tap41 sel1_9 vref1 vdd pmos_rvt nfin=8
* 7 fins: 2.5 kohm at ss, gate drive 0.53 V
N43 tap42 sel1_10 vref1 vdd pmos_rvt nfin=7
* 7 fins: 2.4 kohm at ss, gate drive 0.54 V
N44 tap43 sel1_11 vref1 vdd pmos_rvt nfin=7
* 7 fins: 2.4 kohm at ss, gate drive 0.54 V
N45 tap44 sel1_12 vref1 vdd pmos_rvt nfin=7
* 7 fins: 2.4 kohm at ss, gate drive 0.55 V
N46 tap45 sel1_13 vref1 vdd pmos_rvt nfin=7
* 7 fins: 2.3 kohm at ss, gate drive 0.56 V
N47 tap46 sel1_14 vref1 vdd pmos_rvt nfin=7
* 7 fins: 2.3 kohm at ss, gate drive 0.56 V
N48 tap47 sel1_15 vref1 vdd pmos_rvt nfin=7
* 7 fins: 2.2 kohm at ss, gate drive 0.57 V
N49 tap48 sel1_16 vref1 vdd pmos_rvt nfin=7
* 7 fins: 2.2 kohm at ss, gate drive 0.58 V
N50 tap49 sel1_17 vref1 vdd pmos_rvt nfin=7
* 7 fins: 2.2 kohm at ss, gate drive 0.58 V
N51 tap50 sel1_18 vref1 vdd pmos_rvt nfin=7
* 6 fins: 2.5 kohm at ss, gate drive 0.59 V
N52 tap51 sel1_19 vref1 vdd pmos_rvt nfin=6
* 6 fins: 2.4 kohm at ss, gate drive 0.60 V
N53 tap52 sel1_20 vref1 vdd pmos_rvt nfin=6
* 6 fins: 2.4 kohm at ss, gate drive 0.60 V
N54 tap53 sel1_21 vref1 vdd pmos_rvt nfin=6
* 6 fins: 2.4 kohm at ss, gate drive 0.61 V
N55 tap54 sel1_22 vref1 vdd pmos_rvt nfin=6
* 6 fins: 2.3 kohm at ss, gate drive 0.61 V
N56 tap55 sel1_23 vref1 vdd pmos_rvt nfin=6
* 6 fins: 2.3 kohm at ss, gate drive 0.62 V
N57 tap56 sel1_24 vref1 vdd pmos_rvt nfin=6
* 6 fins: 2.3 kohm at ss, gate drive 0.63 V
N58 tap57 sel1_25 vref1 vdd pmos_rvt nfin=6
* 6 fins: 2.2 kohm at ss, gate drive 0.63 V
N59 tap58 sel1_26 vref1 vdd pmos_rvt nfin=6
* 6 fins: 2.2 kohm at ss, gate drive 0.64 V
N60 tap59 sel1_27 vref1 vdd pmos_rvt nfin=6
* 6 fins: 2.2 kohm at ss, gate drive 0.65 V
N61 tap60 sel1_28 vref1 vdd pmos_rvt nfin=6
* 6 fins: 2.2 kohm at ss, gate drive 0.65 V
N62 tap61 sel1_29 vref1 vdd pmos_rvt nfin=6
* 6 fins: 2.1 kohm at ss, gate drive 0.66 V
N63 tap62 sel1_30 vref1 vdd pmos_rvt nfin=6
* 6 fins: 2.1 kohm at ss, gate drive 0.67 V
N64 vdd sel1_31 vref1 vdd pmos_rvt nfin=6
* connect vref2 to taps 4 to 35
* 5 fins: 2.2 kohm at ss, gate drive 0.37 V
N65 tap4 sel2_0 vref2 vss nmos_slvt nfin=5
* 5 fins: 2.3 kohm at ss, gate drive 0.37 V
N66 tap5 sel2_1 vref2 vss nmos_slvt nfin=5
* 5 fins: 2.3 kohm at ss, gate drive 0.36 V
N67 tap6 sel2_2 vref2 vss nmos_slvt nfin=5
* 5 fins: 2.4 kohm at ss, gate drive 0.35 V
N68 tap7 sel2_3 vref2 vss nmos_slvt nfin=5
* 5 fins: 2.4 kohm at ss, gate drive 0.35 V
N69 tap8 sel2_4 vref2 vss nmos_slvt nfin=5
* 5 fins: 2.5 kohm at ss, gate drive 0.34 V
N70 tap9 sel2_5 vref2 vss nmos_slvt nfin=5
* 6 fins: 2.1 kohm at ss, gate drive 0.34 V
N71 tap10 sel2_6 vref2 vss nmos_slvt nfin=6
* 6 fins: 2.2 kohm at ss, gate drive 0.33 V
N72 tap11 sel2_7 vref2 vss nmos_slvt nfin=6
* 6 fins: 2.3 kohm at ss, gate drive 0.32 V
N73 tap12 sel2_8 vref2 vss nmos_slvt nfin=6
* 6 fins: 2.3 kohm at ss, gate drive 0.32 V
N74 tap13 sel2_9 vref2 vss nmos_slvt nfin=6
* 6 fins: 2.4 kohm at ss, gate drive 0.31 V
N75 tap14 sel2_10 vref2 vss nmos_slvt nfin=6
* 7 fins: 2.2 kohm at ss, gate drive 0.30 V
N76 tap15 sel2_11 vref2 vss nmos_slvt nfin=7
* 7 fins: 2.2 kohm at ss, gate drive 0.30 V
N77 tap16 sel2_12 vref2 vss nmos_slvt nfin=7
* 7 fins: 2.3 kohm at ss, gate drive 0.29 V
N78 tap17 sel2_13 vref2 vss nmos_slvt nfin=7
* 7 fins: 2.4 kohm at ss, gate drive 0.29 V
N79 tap18 sel2_14 vref2 vss nmos_slvt nfin=7
* 8 fins: 2.2 kohm at ss, gate drive 0.28 V
N80 tap19 sel2_15 vref2 vss nmos_slvt nfin=8
* 8 fins: 2.3 kohm at ss, gate drive 0.27 V
N81 tap20 sel2_16 vref2 vss nmos_slvt nfin=8
* 8 fins: 2.4 kohm at ss, gate drive 0.27 V
N82 tap21 sel2_17 vref2 vss nmos_slvt nfin=8
* 9 fins: 2.3 kohm at ss, gate drive 0.26 V
N83 tap22 sel2_18 vref2 vss nmos_slvt nfin=9
* 9 fins: 2.4 kohm at ss, gate drive 0.25 V
N84 tap23 sel2_19 vref2 vss nmos_slvt nfin=9
* 10 fins: 2.3 kohm at ss, gate drive 0.25 V
N85 tap24 sel2_20 vref2 vss nmos_slvt nfin=10
* 10 fins: 2.4 kohm at ss, gate drive 0.24 V
N86 tap25 sel2_21 vref2 vss nmos_slvt nfin=10
* 11 fins: 2.4 kohm at ss, gate drive 0.23 V
N87 tap26 sel2_22 vref2 vss nmos_slvt nfin=11
* 12 fins: 2.3 kohm at ss, gate drive 0.23 V
N88 tap27 sel2_23 vref2 vss nmos_slvt nfin=12
* 13 fins: 2.3 kohm at ss, gate drive 0.22 V
N89 tap28 sel2_24 vref2 vss nmos_slvt nfin=13
* 14 fins: 2.3 kohm at ss, gate drive 0.22 V
N90 tap29 sel2_25 vref2 vss nmos_slvt nfin=14
* 15 fins: 2.4 kohm at ss, gate drive 0.21 V
N91 tap30 sel2_26 vref2 vss nmos_slvt nfin=15
* 16 fins: 2.4 kohm at ss, gate drive 0.20 V
N92 tap31 sel2_27 vref2 vss nmos_slvt nfin=16
* 17 fins: 2.5 kohm at ss, gate drive 0.20 V
N93 tap32 sel2_28 vref2 vss nmos_slvt nfin=17
* 19 fins: 2.5 kohm at ss, gate drive 0.19 V
N94 tap33 sel2_29 vref2 vss nmos_slvt nfin=19
* 21 fins: 2.5 kohm at ss, gate drive 0.18 V
N95 tap34 sel2_30 vref2 vss nmos_slvt nfin=21
* 24 fins: 2.4 kohm at ss, gate drive 0.18 V
N96 tap35 sel2_31 vref2 vss nmos_slvt nfin=24
* connect vref3 to taps 32 to 63
* 9 fins: 2.4 kohm at ss, gate drive 0.47 V
N97 tap32 sel3_0 vref3 vdd pmos_rvt nfin=9
* 9 fins: 2.4 kohm at ss, gate drive 0.48 V
N98 tap33 sel3_1 vref3 vdd pmos_rvt nfin=9
* 9 fins: 2.3 kohm at ss, gate drive 0.48 V
N99 tap34 sel3_2 vref3 vdd pmos_rvt nfin=9
* 9 fins: 2.2 kohm at ss, gate drive 0.49 V
N100 tap35 sel3_3 vref3 vdd pmos_rvt nfin=9
* 8 fins: 2.5 kohm at ss, gate drive 0.49 V
N101 tap36 sel3_4 vref3 vdd pmos_rvt nfin=8
* 8 fins: 2.4 kohm at ss, gate drive 0.50 V
N102 tap37 sel3_5 vref3 vdd pmos_rvt nfin=8
* 8 fins: 2.4 kohm at ss, gate drive 0.51 V
N103 tap38 sel3_6 vref3 vdd pmos_rvt nfin=8
* 8 fins: 2.3 kohm at ss, gate drive 0.51 V
N104 tap39 sel3_7 vref3 vdd pmos_rvt nfin=8
* 8 fins: 2.3 kohm at ss, gate drive 0.52 V
N105 tap40 sel3_8 vref3 vdd pmos_rvt nfin=8
* 8 fins: 2.2 kohm at ss, gate drive 0.53 V
N106 tap41 sel3_9 vref3 vdd pmos_rvt nfin=8
* 7 fins: 2.5 kohm at ss, gate drive 0.53 V
N107 tap42 sel3_10 vref3 vdd pmos_rvt nfin=7
* 7 fins: 2.4 kohm at ss, gate drive 0.54 V
N108 tap43 sel3_11 vref3 vdd pmos_rvt nfin=7
* 7 fins: 2.4 kohm at ss, gate drive 0.54 V
N109 tap44 sel3_12 vref3 vdd pmos_rvt nfin=7
* 7 fins: 2.4 kohm at ss, gate drive 0.55 V
N110 tap45 sel3_13 vref3 vdd pmos_rvt nfin=7
* 7 fins: 2.3 kohm at ss, gate drive 0.56 V
N111 tap46 sel3_14 vref3 vdd pmos_rvt nfin=7
* 7 fins: 2.3 kohm at ss, gate drive 0.56 V
N112 tap47 sel3_15 vref3 vdd pmos_rvt nfin=7
* 7 fins: 2.2 kohm at ss, gate drive 0.57 V
N113 tap48 sel3_16 vref3 vdd pmos_rvt nfin=7
* 7 fins: 2.2 kohm at ss, gate drive 0.58 V
N114 tap49 sel3_17 vref3 vdd pmos_rvt nfin=7
* 7 fins: 2.2 kohm at ss, gate drive 0.58 V
N115 tap50 sel3_18 vref3 vdd pmos_rvt nfin=7
* 6 fins: 2.5 kohm at ss, gate drive 0.59 V
N116 tap51 sel3_19 vref3 vdd pmos_rvt nfin=6
* 6 fins: 2.4 kohm at ss, gate drive 0.60 V
N117 tap52 sel3_20 vref3 vdd pmos_rvt nfin=6
* 6 fins: 2.4 kohm at ss, gate drive 0.60 V
N118 tap53 sel3_21 vref3 vdd pmos_rvt nfin=6
* 6 fins: 2.4 kohm at ss, gate drive 0.61 V
N119 tap54 sel3_22 vref3 vdd pmos_rvt nfin=6
* 6 fins: 2.3 kohm at ss, gate drive 0.61 V
N120 tap55 sel3_23 vref3 vdd pmos_rvt nfin=6
* 6 fins: 2.3 kohm at ss, gate drive 0.62 V
N121 tap56 sel3_24 vref3 vdd pmos_rvt nfin=6
* 6 fins: 2.3 kohm at ss, gate drive 0.63 V
N122 tap57 sel3_25 vref3 vdd pmos_rvt nfin=6
* 6 fins: 2.2 kohm at ss, gate drive 0.63 V
N123 tap58 sel3_26 vref3 vdd pmos_rvt nfin=6
* 6 fins: 2.2 kohm at ss, gate drive 0.64 V
N124 tap59 sel3_27 vref3 vdd pmos_rvt nfin=6
* 6 fins: 2.2 kohm at ss, gate drive 0.65 V
N125 tap60 sel3_28 vref3 vdd pmos_rvt nfin=6
* 6 fins: 2.2 kohm at ss, gate drive 0.65 V
N126 tap61 sel3_29 vref3 vdd pmos_rvt nfin=6
* 6 fins: 2.1 kohm at ss, gate drive 0.66 V
N127 tap62 sel3_30 vref3 vdd pmos_rvt nfin=6
* 6 fins: 2.1 kohm at ss, gate drive 0.67 V
N128 vdd sel3_31 vref3 vdd pmos_rvt nfin=6
* connect vref4 to taps 4 to 35
* 5 fins: 2.2 kohm at ss, gate drive 0.37 V
N129 tap4 sel4_0 vref4 vss nmos_slvt nfin=5
* 5 fins: 2.3 kohm at ss, gate drive 0.37 V
N130 tap5 sel4_1 vref4 vss nmos_slvt nfin=5
* 5 fins: 2.3 kohm at ss, gate drive 0.36 V
N131 tap6 sel4_2 vref4 vss nmos_slvt nfin=5
* 5 fins: 2.4 kohm at ss, gate drive 0.35 V
N132 tap7 sel4_3 vref4 vss nmos_slvt nfin=5
* 5 fins: 2.4 kohm at ss, gate drive 0.35 V
N133 tap8 sel4_4 vref4 vss nmos_slvt nfin=5
* 5 fins: 2.5 kohm at ss, gate drive 0.34 V
N134 tap9 sel4_5 vref4 vss nmos_slvt nfin=5
* 6 fins: 2.1 kohm at ss, gate drive 0.34 V
N135 tap10 sel4_6 vref4 vss nmos_slvt nfin=6
* 6 fins: 2.2 kohm at ss, gate drive 0.33 V
N136 tap11 sel4_7 vref4 vss nmos_slvt nfin=6
* 6 fins: 2.3 kohm at ss, gate drive 0.32 V
N137 tap12 sel4_8 vref4 vss nmos_slvt nfin=6
* 6 fins: 2.3 kohm at ss, gate drive 0.32 V
N138 tap13 sel4_9 vref4 vss nmos_slvt nfin=6
* 6 fins: 2.4 kohm at ss, gate drive 0.31 V
N139 tap14 sel4_10 vref4 vss nmos_slvt nfin=6
* 7 fins: 2.2 kohm at ss, gate drive 0.30 V
N140 tap15 sel4_11 vref4 vss nmos_slvt nfin=7
* 7 fins: 2.2 kohm at ss, gate drive 0.30 V
N141 tap16 sel4_12 vref4 vss nmos_slvt nfin=7
* 7 fins: 2.3 kohm at ss, gate drive 0.29 V
N142 tap17 sel4_13 vref4 vss nmos_slvt nfin=7
* 7 fins: 2.4 kohm at ss, gate drive 0.29 V
N143 tap18 sel4_14 vref4 vss nmos_slvt nfin=7
* 8 fins: 2.2 kohm at ss, gate drive 0.28 V
N144 tap19 sel4_15 vref4 vss nmos_slvt nfin=8
* 8 fins: 2.3 kohm at ss, gate drive 0.27 V
N145 tap20 sel4_16 vref4 vss nmos_slvt nfin=8
* 8 fins: 2.4 kohm at ss, gate drive 0.27 V
N146 tap21 sel4_17 vref4 vss nmos_slvt nfin=8
* 9 fins: 2.3 kohm at ss, gate drive 0.26 V
N147 tap22 sel4_18 vref4 vss nmos_slvt nfin=9
* 9 fins: 2.4 kohm at ss, gate drive 0.25 V
N148 tap23 sel4_19 vref4 vss nmos_slvt nfin=9
* 10 fins: 2.3 kohm at ss, gate drive 0.25 V
N149 tap24 sel4_20 vref4 vss nmos_slvt nfin=10
* 10 fins: 2.4 kohm at ss, gate drive 0.24 V
N150 tap25 sel4_21 vref4 vss nmos_slvt nfin=10
* 11 fins: 2.4 kohm at ss, gate drive 0.23 V
N151 tap26 sel4_22 vref4 vss nmos_slvt nfin=11
* 12 fins: 2.3 kohm at ss, gate drive 0.23 V
N152 tap27 sel4_23 vref4 vss nmos_slvt nfin=12
* 13 fins: 2.3 kohm at ss, gate drive 0.22 V
N153 tap28 sel4_24 vref4 vss nmos_slvt nfin=13
* 14 fins: 2.3 kohm at ss, gate drive 0.22 V
N154 tap29 sel4_25 vref4 vss nmos_slvt nfin=14
* 15 fins: 2.4 kohm at ss, gate drive 0.21 V
N155 tap30 sel4_26 vref4 vss nmos_slvt nfin=15
* 16 fins: 2.4 kohm at ss, gate drive 0.20 V
N156 tap31 sel4_27 vref4 vss nmos_slvt nfin=16
* 17 fins: 2.5 kohm at ss, gate drive 0.20 V
N157 tap32 sel4_28 vref4 vss nmos_slvt nfin=17
* 19 fins: 2.5 kohm at ss, gate drive 0.19 V
N158 tap33 sel4_29 vref4 vss nmos_slvt nfin=19
* 21 fins: 2.5 kohm at ss, gate drive 0.18 V
N159 tap34 sel4_30 vref4 vss nmos_slvt nfin=21
* 24 fins: 2.4 kohm at ss, gate drive 0.18 V
N160 tap35 sel4_31 vref4 vss nmos_slvt nfin=24
* connect vref5 to taps 32 to 63
* 9 fins: 2.4 kohm at ss, gate drive 0.47 V
N161 tap32 sel5_0 vref5 vdd pmos_rvt nfin=9
* 9 fins: 2.4 kohm at ss, gate drive 0.48 V
N162 tap33 sel5_1 vref5 vdd pmos_rvt nfin=9
* 9 fins: 2.3 kohm at ss, gate drive 0.48 V
N163 tap34 sel5_2 vref5 vdd pmos_rvt nfin=9
* 9 fins: 2.2 kohm at ss, gate drive 0.49 V
N164 tap35 sel5_3 vref5 vdd pmos_rvt nfin=9
* 8 fins: 2.5 kohm at ss, gate drive 0.49 V
N165 tap36 sel5_4 vref5 vdd pmos_rvt nfin=8
* 8 fins: 2.4 kohm at ss, gate drive 0.50 V
N166 tap37 sel5_5 vref5 vdd pmos_rvt nfin=8
* 8 fins: 2.4 kohm at ss, gate drive 0.51 V
N167 tap38 sel5_6 vref5 vdd pmos_rvt nfin=8
* 8 fins: 2.3 kohm at ss, gate drive 0.51 V
N168 tap39 sel5_7 vref5 vdd pmos_rvt nfin=8
* 8 fins: 2.3 kohm at ss, gate drive 0.52 V
N169 tap40 sel5_8 vref5 vdd pmos_rvt nfin=8
* 8 fins: 2.2 kohm at ss, gate drive 0.53 V
N170 tap41 sel5_9 vref5 vdd pmos_rvt nfin=8
* 7 fins: 2.5 kohm at ss, gate drive 0.53 V
N171 tap42 sel5_10 vref5 vdd pmos_rvt nfin=7
* 7 fins: 2.4 kohm at ss, gate drive 0.54 V
N172 tap43 sel5_11 vref5 vdd pmos_rvt nfin=7
* 7 fins: 2.4 kohm at ss, gate drive 0.54 V
N173 tap44 sel5_12 vref5 vdd pmos_rvt nfin=7
* 7 fins: 2.4 kohm at ss, gate drive 0.55 V
N174 tap45 sel5_13 vref5 vdd pmos_rvt nfin=7
* 7 fins: 2.3 kohm at ss, gate drive 0.56 V
N175 tap46 sel5_14 vref5 vdd pmos_rvt nfin=7
* 7 fins: 2.3 kohm at ss, gate drive 0.56 V
N176 tap47 sel5_15 vref5 vdd pmos_rvt nfin=7
* 7 fins: 2.2 kohm at ss, gate drive 0.57 V
N177 tap48 sel5_16 vref5 vdd pmos_rvt nfin=7
* 7 fins: 2.2 kohm at ss, gate drive 0.58 V
N178 tap49 sel5_17 vref5 vdd pmos_rvt nfin=7
* 7 fins: 2.2 kohm at ss, gate drive 0.58 V
N179 tap50 sel5_18 vref5 vdd pmos_rvt nfin=7
* 6 fins: 2.5 kohm at ss, gate drive 0.59 V
N180 tap51 sel5_19 vref5 vdd pmos_rvt nfin=6
* 6 fins: 2.4 kohm at ss, gate drive 0.60 V
N181 tap52 sel5_20 vref5 vdd pmos_rvt nfin=6
* 6 fins: 2.4 kohm at ss, gate drive 0.60 V
N182 tap53 sel5_21 vref5 vdd pmos_rvt nfin=6
* 6 fins: 2.4 kohm at ss, gate drive 0.61 V
N183 tap54 sel5_22 vref5 vdd pmos_rvt nfin=6
* 6 fins: 2.3 kohm at ss, gate drive 0.61 V
N184 tap55 sel5_23 vref5 vdd pmos_rvt nfin=6
* 6 fins: 2.3 kohm at ss, gate drive 0.62 V
N185 tap56 sel5_24 vref5 vdd pmos_rvt nfin=6
* 6 fins: 2.3 kohm at ss, gate drive 0.63 V
N186 tap57 sel5_25 vref5 vdd pmos_rvt nfin=6
* 6 fins: 2.2 kohm at ss, gate drive 0.63 V
N187 tap58 sel5_26 vref5 vdd pmos_rvt nfin=6
* 6 fins: 2.2 kohm at ss, gate drive 0.64 V
N188 tap59 sel5_27 vref5 vdd pmos_rvt nfin=6
* 6 fins: 2.2 kohm at ss, gate drive 0.65 V
N189 tap60 sel5_28 vref5 vdd pmos_rvt nfin=6
* 6 fins: 2.2 kohm at ss, gate drive 0.65 V
N190 tap61 sel5_29 vref5 vdd pmos_rvt nfin=6
* 6 fins: 2.1 kohm at ss, gate drive 0.66 V
N191 tap62 sel5_30 vref5 vdd pmos_rvt nfin=6
* 6 fins: 2.1 kohm at ss, gate drive 0.67 V
N192 vdd sel5_31 vref5 vdd pmos_rvt nfin=6

* decouple the references
* 0.2 pF each at the ladder end. Each of the two slicers on a reference adds 0.4 pF at its gate
* (rx_slicer Cref), beyond the route resistance that carries their clock-edge current, so a
* reference keeps 1.0 pF in all and settles as fast as before.
Cdecouple0 vref0 vss {0.2p*cscale}
Cdecouple1 vref1 vss {0.2p*cscale}
Cdecouple2 vref2 vss {0.2p*cscale}
Cdecouple3 vref3 vss {0.2p*cscale}
Cdecouple4 vref4 vss {0.2p*cscale}
Cdecouple5 vref5 vss {0.2p*cscale}

* add wire load
Ctap0 tap0 vss {0.15f*wire_scale*cscale}
Ctap1 tap1 vss {0.15f*wire_scale*cscale}
Ctap2 tap2 vss {0.15f*wire_scale*cscale}
Ctap3 tap3 vss {0.15f*wire_scale*cscale}
Ctap4 tap4 vss {0.15f*wire_scale*cscale}
Ctap5 tap5 vss {0.15f*wire_scale*cscale}
Ctap6 tap6 vss {0.15f*wire_scale*cscale}
Ctap7 tap7 vss {0.15f*wire_scale*cscale}
Ctap8 tap8 vss {0.15f*wire_scale*cscale}
Ctap9 tap9 vss {0.15f*wire_scale*cscale}
Ctap10 tap10 vss {0.15f*wire_scale*cscale}
Ctap11 tap11 vss {0.15f*wire_scale*cscale}
Ctap12 tap12 vss {0.15f*wire_scale*cscale}
Ctap13 tap13 vss {0.15f*wire_scale*cscale}
Ctap14 tap14 vss {0.15f*wire_scale*cscale}
Ctap15 tap15 vss {0.15f*wire_scale*cscale}
Ctap16 tap16 vss {0.15f*wire_scale*cscale}
Ctap17 tap17 vss {0.15f*wire_scale*cscale}
Ctap18 tap18 vss {0.15f*wire_scale*cscale}
Ctap19 tap19 vss {0.15f*wire_scale*cscale}
Ctap20 tap20 vss {0.15f*wire_scale*cscale}
Ctap21 tap21 vss {0.15f*wire_scale*cscale}
Ctap22 tap22 vss {0.15f*wire_scale*cscale}
Ctap23 tap23 vss {0.15f*wire_scale*cscale}
Ctap24 tap24 vss {0.15f*wire_scale*cscale}
Ctap25 tap25 vss {0.15f*wire_scale*cscale}
Ctap26 tap26 vss {0.15f*wire_scale*cscale}
Ctap27 tap27 vss {0.15f*wire_scale*cscale}
Ctap28 tap28 vss {0.15f*wire_scale*cscale}
Ctap29 tap29 vss {0.15f*wire_scale*cscale}
Ctap30 tap30 vss {0.15f*wire_scale*cscale}
Ctap31 tap31 vss {0.15f*wire_scale*cscale}
Ctap32 tap32 vss {0.15f*wire_scale*cscale}
Ctap33 tap33 vss {0.15f*wire_scale*cscale}
Ctap34 tap34 vss {0.15f*wire_scale*cscale}
Ctap35 tap35 vss {0.15f*wire_scale*cscale}
Ctap36 tap36 vss {0.15f*wire_scale*cscale}
Ctap37 tap37 vss {0.15f*wire_scale*cscale}
Ctap38 tap38 vss {0.15f*wire_scale*cscale}
Ctap39 tap39 vss {0.15f*wire_scale*cscale}
Ctap40 tap40 vss {0.15f*wire_scale*cscale}
Ctap41 tap41 vss {0.15f*wire_scale*cscale}
Ctap42 tap42 vss {0.15f*wire_scale*cscale}
Ctap43 tap43 vss {0.15f*wire_scale*cscale}
Ctap44 tap44 vss {0.15f*wire_scale*cscale}
Ctap45 tap45 vss {0.15f*wire_scale*cscale}
Ctap46 tap46 vss {0.15f*wire_scale*cscale}
Ctap47 tap47 vss {0.15f*wire_scale*cscale}
Ctap48 tap48 vss {0.15f*wire_scale*cscale}
Ctap49 tap49 vss {0.15f*wire_scale*cscale}
Ctap50 tap50 vss {0.15f*wire_scale*cscale}
Ctap51 tap51 vss {0.15f*wire_scale*cscale}
Ctap52 tap52 vss {0.15f*wire_scale*cscale}
Ctap53 tap53 vss {0.15f*wire_scale*cscale}
Ctap54 tap54 vss {0.15f*wire_scale*cscale}
Ctap55 tap55 vss {0.15f*wire_scale*cscale}
Ctap56 tap56 vss {0.15f*wire_scale*cscale}
Ctap57 tap57 vss {0.15f*wire_scale*cscale}
Ctap58 tap58 vss {0.15f*wire_scale*cscale}
Ctap59 tap59 vss {0.15f*wire_scale*cscale}
Ctap60 tap60 vss {0.15f*wire_scale*cscale}
Ctap61 tap61 vss {0.15f*wire_scale*cscale}
Ctap62 tap62 vss {0.15f*wire_scale*cscale}
.ends
