saddle-trit lane: 126 trits written, 8-trit preamble, 126 trits read
* lane_setup.sp is written into the run folder by scripts/corner.py. It holds the corner's
* models and cells, the channel, the bench clocks, the bench DRAM, the code ties and .tran.
.include lane_setup.sp

* supplies by block group
Vtx vdd_tx 0 {vdd}
Vtxck vdd_txck 0 {vdd}
Vrx vdd_rx 0 {vdd}
Vrxck vdd_rxck 0 {vdd}
Vterm vdd_term 0 {vdd}

* write path
Rtxclk ck_tx_src ck_tx 50
Xclkgen ck_tx ck2g8_0 ck2g8_90 ck2g8_180 ck2g8_270 ck1g4_tx vdd_txck 0 tx_clkgen
Xser2 d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 d10 d11 d12 d13 d14 d15 ck1g4_tx ck2g8_0 ck2g8_180
+ w0 w1 w2 w3 w4 w5 w6 w7 vdd_tx 0 tx_ser2
Xmux4 w0 w1 w2 w3 w4 w5 w6 w7 ck2g8_0 ck2g8_90 ck2g8_180 ck2g8_270 en40 en120 vdd_tx 0 tx_mux4
Xdriver en40 en120 pad vdd_tx 0 tx_driver

* pad, termination, channel, bench DRAM
Xterm pad term_en_n vdd_term rx_term
Xchannel pad dram channel
Rdram dram dram_src 40
* Vdram holds vdd while we write, which is the DRAM's 40 ohm termination to VDDQ,
* and then sends the read preamble and data through the same 40 ohm.

* read clock
Rrxclk ck_rx_src ck_rx_in 50
Xclkbuf ck_rx_in ck_rx vdd_rxck 0 rx_clkbuf
Xdelay ck_rx run c0 c1 c2 c3 f0 f1 f2 f3 f4 f5 f6 f7 ck ckb vdd_rxck 0 rx_delay
* The lane keeps its trained delay code, so run stays high from the start.
Rtie_run vdd_rxck run 1000

* references
Xladder
+ sel0_0 sel0_1 sel0_2 sel0_3 sel0_4 sel0_5 sel0_6 sel0_7 sel0_8 sel0_9 sel0_10 sel0_11 sel0_12 sel0_13 sel0_14 sel0_15
+ sel0_16 sel0_17 sel0_18 sel0_19 sel0_20 sel0_21 sel0_22 sel0_23 sel0_24 sel0_25 sel0_26 sel0_27 sel0_28 sel0_29 sel0_30 sel0_31
+ sel1_0 sel1_1 sel1_2 sel1_3 sel1_4 sel1_5 sel1_6 sel1_7 sel1_8 sel1_9 sel1_10 sel1_11 sel1_12 sel1_13 sel1_14 sel1_15
+ sel1_16 sel1_17 sel1_18 sel1_19 sel1_20 sel1_21 sel1_22 sel1_23 sel1_24 sel1_25 sel1_26 sel1_27 sel1_28 sel1_29 sel1_30 sel1_31
+ sel2_0 sel2_1 sel2_2 sel2_3 sel2_4 sel2_5 sel2_6 sel2_7 sel2_8 sel2_9 sel2_10 sel2_11 sel2_12 sel2_13 sel2_14 sel2_15
+ sel2_16 sel2_17 sel2_18 sel2_19 sel2_20 sel2_21 sel2_22 sel2_23 sel2_24 sel2_25 sel2_26 sel2_27 sel2_28 sel2_29 sel2_30 sel2_31
+ sel3_0 sel3_1 sel3_2 sel3_3 sel3_4 sel3_5 sel3_6 sel3_7 sel3_8 sel3_9 sel3_10 sel3_11 sel3_12 sel3_13 sel3_14 sel3_15
+ sel3_16 sel3_17 sel3_18 sel3_19 sel3_20 sel3_21 sel3_22 sel3_23 sel3_24 sel3_25 sel3_26 sel3_27 sel3_28 sel3_29 sel3_30 sel3_31
+ sel4_0 sel4_1 sel4_2 sel4_3 sel4_4 sel4_5 sel4_6 sel4_7 sel4_8 sel4_9 sel4_10 sel4_11 sel4_12 sel4_13 sel4_14 sel4_15
+ sel4_16 sel4_17 sel4_18 sel4_19 sel4_20 sel4_21 sel4_22 sel4_23 sel4_24 sel4_25 sel4_26 sel4_27 sel4_28 sel4_29 sel4_30 sel4_31
+ sel5_0 sel5_1 sel5_2 sel5_3 sel5_4 sel5_5 sel5_6 sel5_7 sel5_8 sel5_9 sel5_10 sel5_11 sel5_12 sel5_13 sel5_14 sel5_15
+ sel5_16 sel5_17 sel5_18 sel5_19 sel5_20 sel5_21 sel5_22 sel5_23 sel5_24 sel5_25 sel5_26 sel5_27 sel5_28 sel5_29 sel5_30 sel5_31
+ vref0 vref1 vref2 vref3 vref4 vref5 vdd_rx 0 rx_ladder

* slicers, ck phase, each with the threshold mismatch of its seed (lane_setup.sp)
Xsa0 pad vref0 ck sa0p sa0n vdd_rx 0 rx_slicer dvt_in={dvt_in_0} dvt_ref={dvt_ref_0}
Xsa1 pad vref1 ck sa1p sa1n vdd_rx 0 rx_slicer dvt_in={dvt_in_1} dvt_ref={dvt_ref_1}
Xsa2 pad vref2 ck sa2p sa2n vdd_rx 0 rx_slicer dvt_in={dvt_in_2} dvt_ref={dvt_ref_2}
Xsa3 pad vref3 ck sa3p sa3n vdd_rx 0 rx_slicer dvt_in={dvt_in_3} dvt_ref={dvt_ref_3}
Xsa4 pad vref4 ck sa4p sa4n vdd_rx 0 rx_slicer dvt_in={dvt_in_4} dvt_ref={dvt_ref_4}
Xsa5 pad vref5 ck sa5p sa5n vdd_rx 0 rx_slicer dvt_in={dvt_in_5} dvt_ref={dvt_ref_5}

* slicers, ckb phase
Xsb0 pad vref0 ckb sb0p sb0n vdd_rx 0 rx_slicer dvt_in={dvt_in_6} dvt_ref={dvt_ref_6}
Xsb1 pad vref1 ckb sb1p sb1n vdd_rx 0 rx_slicer dvt_in={dvt_in_7} dvt_ref={dvt_ref_7}
Xsb2 pad vref2 ckb sb2p sb2n vdd_rx 0 rx_slicer dvt_in={dvt_in_8} dvt_ref={dvt_ref_8}
Xsb3 pad vref3 ckb sb3p sb3n vdd_rx 0 rx_slicer dvt_in={dvt_in_9} dvt_ref={dvt_ref_9}
Xsb4 pad vref4 ckb sb4p sb4n vdd_rx 0 rx_slicer dvt_in={dvt_in_10} dvt_ref={dvt_ref_10}
Xsb5 pad vref5 ckb sb5p sb5n vdd_rx 0 rx_slicer dvt_in={dvt_in_11} dvt_ref={dvt_ref_11}

* selecting latches, each steered by the other phase
Xselecta sa0p sa0n sa1p sa1n sa2p sa2n sa3p sa3n sa4p sa4n sa5p sa5n b1 b0 ck a1 a0 vdd_rx 0 rx_select
Xselectb sb0p sb0n sb1p sb1n sb2p sb2n sb3p sb3n sb4p sb4n sb5p sb5n a1 a0 ckb b1 b0 vdd_rx 0 rx_select

* demultiplexer
Xdemux a1 a0 b1 b0 ck ckb q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15 ck1g4_rx
+ vdd_rx 0 rx_demux

.end
