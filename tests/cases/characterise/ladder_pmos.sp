* Reference ladder with PMOS upper selectors, a test input
.subckt rx_ladder sel0_0 sel0_1 sel0_2 sel0_3 sel0_4 sel0_5 sel0_6 sel0_7 sel0_8 sel0_9 sel0_10 sel0_11 sel0_12 sel0_13 sel0_14 sel0_15 sel0_16 sel0_17 sel0_18 sel0_19 sel0_20 sel0_21 sel0_22 sel0_23 sel0_24 sel0_25 sel0_26 sel0_27 sel0_28 sel0_29 sel0_30 sel0_31 sel1_0 sel1_1 sel1_2 sel1_3 sel1_4 sel1_5 sel1_6 sel1_7 sel1_8 sel1_9 sel1_10 sel1_11 sel1_12 sel1_13 sel1_14 sel1_15 sel1_16 sel1_17 sel1_18 sel1_19 sel1_20 sel1_21 sel1_22 sel1_23 sel1_24 sel1_25 sel1_26 sel1_27 sel1_28 sel1_29 sel1_30 sel1_31 sel2_0 sel2_1 sel2_2 sel2_3 sel2_4 sel2_5 sel2_6 sel2_7 sel2_8 sel2_9 sel2_10 sel2_11 sel2_12 sel2_13 sel2_14 sel2_15 sel2_16 sel2_17 sel2_18 sel2_19 sel2_20 sel2_21 sel2_22 sel2_23 sel2_24 sel2_25 sel2_26 sel2_27 sel2_28 sel2_29 sel2_30 sel2_31 sel3_0 sel3_1 sel3_2 sel3_3 sel3_4 sel3_5 sel3_6 sel3_7 sel3_8 sel3_9 sel3_10 sel3_11 sel3_12 sel3_13 sel3_14 sel3_15 sel3_16 sel3_17 sel3_18 sel3_19 sel3_20 sel3_21 sel3_22 sel3_23 sel3_24 sel3_25 sel3_26 sel3_27 sel3_28 sel3_29 sel3_30 sel3_31 sel4_0 sel4_1 sel4_2 sel4_3 sel4_4 sel4_5 sel4_6 sel4_7 sel4_8 sel4_9 sel4_10 sel4_11 sel4_12 sel4_13 sel4_14 sel4_15 sel4_16 sel4_17 sel4_18 sel4_19 sel4_20 sel4_21 sel4_22 sel4_23 sel4_24 sel4_25 sel4_26 sel4_27 sel4_28 sel4_29 sel4_30 sel4_31 sel5_0 sel5_1 sel5_2 sel5_3 sel5_4 sel5_5 sel5_6 sel5_7 sel5_8 sel5_9 sel5_10 sel5_11 sel5_12 sel5_13 sel5_14 sel5_15 sel5_16 sel5_17 sel5_18 sel5_19 sel5_20 sel5_21 sel5_22 sel5_23 sel5_24 sel5_25 sel5_26 sel5_27 sel5_28 sel5_29 sel5_30 sel5_31 vref0 vref1 vref2 vref3 vref4 vref5 vdd vss
Rbottom vss tap0 {3000*rscale}
Rstep1 tap0 tap1 {71.43*rscale}
Rstep2 tap1 tap2 {71.43*rscale}
Rstep3 tap2 tap3 {71.43*rscale}
Rstep4 tap3 tap4 {71.43*rscale}
Rstep5 tap4 tap5 {71.43*rscale}
Rstep6 tap5 tap6 {71.43*rscale}
Rstep7 tap6 tap7 {71.43*rscale}
Rstep8 tap7 tap8 {71.43*rscale}
Rstep9 tap8 tap9 {71.43*rscale}
Rstep10 tap9 tap10 {71.43*rscale}
Rstep11 tap10 tap11 {71.43*rscale}
Rstep12 tap11 tap12 {71.43*rscale}
Rstep13 tap12 tap13 {71.43*rscale}
Rstep14 tap13 tap14 {71.43*rscale}
Rstep15 tap14 tap15 {71.43*rscale}
Rstep16 tap15 tap16 {71.43*rscale}
Rstep17 tap16 tap17 {71.43*rscale}
Rstep18 tap17 tap18 {71.43*rscale}
Rstep19 tap18 tap19 {71.43*rscale}
Rstep20 tap19 tap20 {71.43*rscale}
Rstep21 tap20 tap21 {71.43*rscale}
Rstep22 tap21 tap22 {71.43*rscale}
Rstep23 tap22 tap23 {71.43*rscale}
Rstep24 tap23 tap24 {71.43*rscale}
Rstep25 tap24 tap25 {71.43*rscale}
Rstep26 tap25 tap26 {71.43*rscale}
Rstep27 tap26 tap27 {71.43*rscale}
Rstep28 tap27 tap28 {71.43*rscale}
Rstep29 tap28 tap29 {71.43*rscale}
Rstep30 tap29 tap30 {71.43*rscale}
Rstep31 tap30 tap31 {71.43*rscale}
Rstep32 tap31 tap32 {71.43*rscale}
Rstep33 tap32 tap33 {71.43*rscale}
Rstep34 tap33 tap34 {71.43*rscale}
Rstep35 tap34 tap35 {71.43*rscale}
Rstep36 tap35 tap36 {71.43*rscale}
Rstep37 tap36 tap37 {71.43*rscale}
Rstep38 tap37 tap38 {71.43*rscale}
Rstep39 tap38 tap39 {71.43*rscale}
Rstep40 tap39 tap40 {71.43*rscale}
Rstep41 tap40 tap41 {71.43*rscale}
Rstep42 tap41 tap42 {71.43*rscale}
Rstep43 tap42 tap43 {71.43*rscale}
Rstep44 tap43 tap44 {71.43*rscale}
Rstep45 tap44 tap45 {71.43*rscale}
Rstep46 tap45 tap46 {71.43*rscale}
Rstep47 tap46 tap47 {71.43*rscale}
Rstep48 tap47 tap48 {71.43*rscale}
Rstep49 tap48 tap49 {71.43*rscale}
Rstep50 tap49 tap50 {71.43*rscale}
Rstep51 tap50 tap51 {71.43*rscale}
Rstep52 tap51 tap52 {71.43*rscale}
Rstep53 tap52 tap53 {71.43*rscale}
Rstep54 tap53 tap54 {71.43*rscale}
Rstep55 tap54 tap55 {71.43*rscale}
Rstep56 tap55 tap56 {71.43*rscale}
Rstep57 tap56 tap57 {71.43*rscale}
Rstep58 tap57 tap58 {71.43*rscale}
Rstep59 tap58 tap59 {71.43*rscale}
Rstep60 tap59 tap60 {71.43*rscale}
Rstep61 tap60 tap61 {71.43*rscale}
Rstep62 tap61 tap62 {71.43*rscale}
Rstep63 tap62 top {71.43*rscale}
Rtop top vdd {1*rscale}
N1 tap4 sel0_0 vref0 vss nmos_slvt nfin=2
N2 tap5 sel0_1 vref0 vss nmos_slvt nfin=2
N3 tap6 sel0_2 vref0 vss nmos_slvt nfin=2
N4 tap7 sel0_3 vref0 vss nmos_slvt nfin=2
N5 tap8 sel0_4 vref0 vss nmos_slvt nfin=2
N6 tap9 sel0_5 vref0 vss nmos_slvt nfin=2
N7 tap10 sel0_6 vref0 vss nmos_slvt nfin=2
N8 tap11 sel0_7 vref0 vss nmos_slvt nfin=2
N9 tap12 sel0_8 vref0 vss nmos_slvt nfin=2
N10 tap13 sel0_9 vref0 vss nmos_slvt nfin=2
N11 tap14 sel0_10 vref0 vss nmos_slvt nfin=2
N12 tap15 sel0_11 vref0 vss nmos_slvt nfin=2
N13 tap16 sel0_12 vref0 vss nmos_slvt nfin=2
N14 tap17 sel0_13 vref0 vss nmos_slvt nfin=2
N15 tap18 sel0_14 vref0 vss nmos_slvt nfin=2
N16 tap19 sel0_15 vref0 vss nmos_slvt nfin=2
N17 tap20 sel0_16 vref0 vss nmos_slvt nfin=2
N18 tap21 sel0_17 vref0 vss nmos_slvt nfin=2
N19 tap22 sel0_18 vref0 vss nmos_slvt nfin=2
N20 tap23 sel0_19 vref0 vss nmos_slvt nfin=2
N21 tap24 sel0_20 vref0 vss nmos_slvt nfin=2
N22 tap25 sel0_21 vref0 vss nmos_slvt nfin=2
N23 tap26 sel0_22 vref0 vss nmos_slvt nfin=2
N24 tap27 sel0_23 vref0 vss nmos_slvt nfin=2
N25 tap28 sel0_24 vref0 vss nmos_slvt nfin=2
N26 tap29 sel0_25 vref0 vss nmos_slvt nfin=2
N27 tap30 sel0_26 vref0 vss nmos_slvt nfin=2
N28 tap31 sel0_27 vref0 vss nmos_slvt nfin=2
N29 tap32 sel0_28 vref0 vss nmos_slvt nfin=2
N30 tap33 sel0_29 vref0 vss nmos_slvt nfin=2
N31 tap34 sel0_30 vref0 vss nmos_slvt nfin=2
N32 tap35 sel0_31 vref0 vss nmos_slvt nfin=2
N33 tap32 sel1_0 vref1 vdd pmos_lvt nfin=4
N34 tap33 sel1_1 vref1 vdd pmos_lvt nfin=4
N35 tap34 sel1_2 vref1 vdd pmos_lvt nfin=4
N36 tap35 sel1_3 vref1 vdd pmos_lvt nfin=4
N37 tap36 sel1_4 vref1 vdd pmos_lvt nfin=4
N38 tap37 sel1_5 vref1 vdd pmos_lvt nfin=4
N39 tap38 sel1_6 vref1 vdd pmos_lvt nfin=4
N40 tap39 sel1_7 vref1 vdd pmos_lvt nfin=4
N41 tap40 sel1_8 vref1 vdd pmos_lvt nfin=4
N42 tap41 sel1_9 vref1 vdd pmos_lvt nfin=4
N43 tap42 sel1_10 vref1 vdd pmos_lvt nfin=4
N44 tap43 sel1_11 vref1 vdd pmos_lvt nfin=4
N45 tap44 sel1_12 vref1 vdd pmos_lvt nfin=4
N46 tap45 sel1_13 vref1 vdd pmos_lvt nfin=4
N47 tap46 sel1_14 vref1 vdd pmos_lvt nfin=4
N48 tap47 sel1_15 vref1 vdd pmos_lvt nfin=4
N49 tap48 sel1_16 vref1 vdd pmos_lvt nfin=4
N50 tap49 sel1_17 vref1 vdd pmos_lvt nfin=4
N51 tap50 sel1_18 vref1 vdd pmos_lvt nfin=4
N52 tap51 sel1_19 vref1 vdd pmos_lvt nfin=4
N53 tap52 sel1_20 vref1 vdd pmos_lvt nfin=4
N54 tap53 sel1_21 vref1 vdd pmos_lvt nfin=4
N55 tap54 sel1_22 vref1 vdd pmos_lvt nfin=4
N56 tap55 sel1_23 vref1 vdd pmos_lvt nfin=4
N57 tap56 sel1_24 vref1 vdd pmos_lvt nfin=4
N58 tap57 sel1_25 vref1 vdd pmos_lvt nfin=4
N59 tap58 sel1_26 vref1 vdd pmos_lvt nfin=4
N60 tap59 sel1_27 vref1 vdd pmos_lvt nfin=4
N61 tap60 sel1_28 vref1 vdd pmos_lvt nfin=4
N62 tap61 sel1_29 vref1 vdd pmos_lvt nfin=4
N63 tap62 sel1_30 vref1 vdd pmos_lvt nfin=4
N64 top sel1_31 vref1 vdd pmos_lvt nfin=4
N65 tap4 sel2_0 vref2 vss nmos_slvt nfin=2
N66 tap5 sel2_1 vref2 vss nmos_slvt nfin=2
N67 tap6 sel2_2 vref2 vss nmos_slvt nfin=2
N68 tap7 sel2_3 vref2 vss nmos_slvt nfin=2
N69 tap8 sel2_4 vref2 vss nmos_slvt nfin=2
N70 tap9 sel2_5 vref2 vss nmos_slvt nfin=2
N71 tap10 sel2_6 vref2 vss nmos_slvt nfin=2
N72 tap11 sel2_7 vref2 vss nmos_slvt nfin=2
N73 tap12 sel2_8 vref2 vss nmos_slvt nfin=2
N74 tap13 sel2_9 vref2 vss nmos_slvt nfin=2
N75 tap14 sel2_10 vref2 vss nmos_slvt nfin=2
N76 tap15 sel2_11 vref2 vss nmos_slvt nfin=2
N77 tap16 sel2_12 vref2 vss nmos_slvt nfin=2
N78 tap17 sel2_13 vref2 vss nmos_slvt nfin=2
N79 tap18 sel2_14 vref2 vss nmos_slvt nfin=2
N80 tap19 sel2_15 vref2 vss nmos_slvt nfin=2
N81 tap20 sel2_16 vref2 vss nmos_slvt nfin=2
N82 tap21 sel2_17 vref2 vss nmos_slvt nfin=2
N83 tap22 sel2_18 vref2 vss nmos_slvt nfin=2
N84 tap23 sel2_19 vref2 vss nmos_slvt nfin=2
N85 tap24 sel2_20 vref2 vss nmos_slvt nfin=2
N86 tap25 sel2_21 vref2 vss nmos_slvt nfin=2
N87 tap26 sel2_22 vref2 vss nmos_slvt nfin=2
N88 tap27 sel2_23 vref2 vss nmos_slvt nfin=2
N89 tap28 sel2_24 vref2 vss nmos_slvt nfin=2
N90 tap29 sel2_25 vref2 vss nmos_slvt nfin=2
N91 tap30 sel2_26 vref2 vss nmos_slvt nfin=2
N92 tap31 sel2_27 vref2 vss nmos_slvt nfin=2
N93 tap32 sel2_28 vref2 vss nmos_slvt nfin=2
N94 tap33 sel2_29 vref2 vss nmos_slvt nfin=2
N95 tap34 sel2_30 vref2 vss nmos_slvt nfin=2
N96 tap35 sel2_31 vref2 vss nmos_slvt nfin=2
N97 tap32 sel3_0 vref3 vdd pmos_lvt nfin=4
N98 tap33 sel3_1 vref3 vdd pmos_lvt nfin=4
N99 tap34 sel3_2 vref3 vdd pmos_lvt nfin=4
N100 tap35 sel3_3 vref3 vdd pmos_lvt nfin=4
N101 tap36 sel3_4 vref3 vdd pmos_lvt nfin=4
N102 tap37 sel3_5 vref3 vdd pmos_lvt nfin=4
N103 tap38 sel3_6 vref3 vdd pmos_lvt nfin=4
N104 tap39 sel3_7 vref3 vdd pmos_lvt nfin=4
N105 tap40 sel3_8 vref3 vdd pmos_lvt nfin=4
N106 tap41 sel3_9 vref3 vdd pmos_lvt nfin=4
N107 tap42 sel3_10 vref3 vdd pmos_lvt nfin=4
N108 tap43 sel3_11 vref3 vdd pmos_lvt nfin=4
N109 tap44 sel3_12 vref3 vdd pmos_lvt nfin=4
N110 tap45 sel3_13 vref3 vdd pmos_lvt nfin=4
N111 tap46 sel3_14 vref3 vdd pmos_lvt nfin=4
N112 tap47 sel3_15 vref3 vdd pmos_lvt nfin=4
N113 tap48 sel3_16 vref3 vdd pmos_lvt nfin=4
N114 tap49 sel3_17 vref3 vdd pmos_lvt nfin=4
N115 tap50 sel3_18 vref3 vdd pmos_lvt nfin=4
N116 tap51 sel3_19 vref3 vdd pmos_lvt nfin=4
N117 tap52 sel3_20 vref3 vdd pmos_lvt nfin=4
N118 tap53 sel3_21 vref3 vdd pmos_lvt nfin=4
N119 tap54 sel3_22 vref3 vdd pmos_lvt nfin=4
N120 tap55 sel3_23 vref3 vdd pmos_lvt nfin=4
N121 tap56 sel3_24 vref3 vdd pmos_lvt nfin=4
N122 tap57 sel3_25 vref3 vdd pmos_lvt nfin=4
N123 tap58 sel3_26 vref3 vdd pmos_lvt nfin=4
N124 tap59 sel3_27 vref3 vdd pmos_lvt nfin=4
N125 tap60 sel3_28 vref3 vdd pmos_lvt nfin=4
N126 tap61 sel3_29 vref3 vdd pmos_lvt nfin=4
N127 tap62 sel3_30 vref3 vdd pmos_lvt nfin=4
N128 top sel3_31 vref3 vdd pmos_lvt nfin=4
N129 tap4 sel4_0 vref4 vss nmos_slvt nfin=2
N130 tap5 sel4_1 vref4 vss nmos_slvt nfin=2
N131 tap6 sel4_2 vref4 vss nmos_slvt nfin=2
N132 tap7 sel4_3 vref4 vss nmos_slvt nfin=2
N133 tap8 sel4_4 vref4 vss nmos_slvt nfin=2
N134 tap9 sel4_5 vref4 vss nmos_slvt nfin=2
N135 tap10 sel4_6 vref4 vss nmos_slvt nfin=2
N136 tap11 sel4_7 vref4 vss nmos_slvt nfin=2
N137 tap12 sel4_8 vref4 vss nmos_slvt nfin=2
N138 tap13 sel4_9 vref4 vss nmos_slvt nfin=2
N139 tap14 sel4_10 vref4 vss nmos_slvt nfin=2
N140 tap15 sel4_11 vref4 vss nmos_slvt nfin=2
N141 tap16 sel4_12 vref4 vss nmos_slvt nfin=2
N142 tap17 sel4_13 vref4 vss nmos_slvt nfin=2
N143 tap18 sel4_14 vref4 vss nmos_slvt nfin=2
N144 tap19 sel4_15 vref4 vss nmos_slvt nfin=2
N145 tap20 sel4_16 vref4 vss nmos_slvt nfin=2
N146 tap21 sel4_17 vref4 vss nmos_slvt nfin=2
N147 tap22 sel4_18 vref4 vss nmos_slvt nfin=2
N148 tap23 sel4_19 vref4 vss nmos_slvt nfin=2
N149 tap24 sel4_20 vref4 vss nmos_slvt nfin=2
N150 tap25 sel4_21 vref4 vss nmos_slvt nfin=2
N151 tap26 sel4_22 vref4 vss nmos_slvt nfin=2
N152 tap27 sel4_23 vref4 vss nmos_slvt nfin=2
N153 tap28 sel4_24 vref4 vss nmos_slvt nfin=2
N154 tap29 sel4_25 vref4 vss nmos_slvt nfin=2
N155 tap30 sel4_26 vref4 vss nmos_slvt nfin=2
N156 tap31 sel4_27 vref4 vss nmos_slvt nfin=2
N157 tap32 sel4_28 vref4 vss nmos_slvt nfin=2
N158 tap33 sel4_29 vref4 vss nmos_slvt nfin=2
N159 tap34 sel4_30 vref4 vss nmos_slvt nfin=2
N160 tap35 sel4_31 vref4 vss nmos_slvt nfin=2
N161 tap32 sel5_0 vref5 vdd pmos_lvt nfin=4
N162 tap33 sel5_1 vref5 vdd pmos_lvt nfin=4
N163 tap34 sel5_2 vref5 vdd pmos_lvt nfin=4
N164 tap35 sel5_3 vref5 vdd pmos_lvt nfin=4
N165 tap36 sel5_4 vref5 vdd pmos_lvt nfin=4
N166 tap37 sel5_5 vref5 vdd pmos_lvt nfin=4
N167 tap38 sel5_6 vref5 vdd pmos_lvt nfin=4
N168 tap39 sel5_7 vref5 vdd pmos_lvt nfin=4
N169 tap40 sel5_8 vref5 vdd pmos_lvt nfin=4
N170 tap41 sel5_9 vref5 vdd pmos_lvt nfin=4
N171 tap42 sel5_10 vref5 vdd pmos_lvt nfin=4
N172 tap43 sel5_11 vref5 vdd pmos_lvt nfin=4
N173 tap44 sel5_12 vref5 vdd pmos_lvt nfin=4
N174 tap45 sel5_13 vref5 vdd pmos_lvt nfin=4
N175 tap46 sel5_14 vref5 vdd pmos_lvt nfin=4
N176 tap47 sel5_15 vref5 vdd pmos_lvt nfin=4
N177 tap48 sel5_16 vref5 vdd pmos_lvt nfin=4
N178 tap49 sel5_17 vref5 vdd pmos_lvt nfin=4
N179 tap50 sel5_18 vref5 vdd pmos_lvt nfin=4
N180 tap51 sel5_19 vref5 vdd pmos_lvt nfin=4
N181 tap52 sel5_20 vref5 vdd pmos_lvt nfin=4
N182 tap53 sel5_21 vref5 vdd pmos_lvt nfin=4
N183 tap54 sel5_22 vref5 vdd pmos_lvt nfin=4
N184 tap55 sel5_23 vref5 vdd pmos_lvt nfin=4
N185 tap56 sel5_24 vref5 vdd pmos_lvt nfin=4
N186 tap57 sel5_25 vref5 vdd pmos_lvt nfin=4
N187 tap58 sel5_26 vref5 vdd pmos_lvt nfin=4
N188 tap59 sel5_27 vref5 vdd pmos_lvt nfin=4
N189 tap60 sel5_28 vref5 vdd pmos_lvt nfin=4
N190 tap61 sel5_29 vref5 vdd pmos_lvt nfin=4
N191 tap62 sel5_30 vref5 vdd pmos_lvt nfin=4
N192 top sel5_31 vref5 vdd pmos_lvt nfin=4
.ends
