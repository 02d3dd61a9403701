* lane_slice cosimulation check

.param per = {1/1.4g}
.param edge = 20p

* Stand-in write clock, first rising edge at 100 ps
Vtxck tx_ck1g4 0 pulse(0 0.7 100p {edge} {edge} {per/2-edge} {per})

* Read clock Vrxck on rx_ck1g4, at the test's phase, and read trits,
* sources Vq0..Vq15 on nodes rx_q0..rx_q15
.include rx_side.inc

* Analog to digital
Aclocks [tx_ck1g4 rx_ck1g4] [d_tx_ck1g4 d_rx_ck1g4] threshold
Aread [rx_q15 rx_q14 rx_q13 rx_q12 rx_q11 rx_q10 rx_q9 rx_q8
+      rx_q7 rx_q6 rx_q5 rx_q4 rx_q3 rx_q2 rx_q1 rx_q0]
+     [d_rx_q15 d_rx_q14 d_rx_q13 d_rx_q12 d_rx_q11 d_rx_q10 d_rx_q9 d_rx_q8
+      d_rx_q7 d_rx_q6 d_rx_q5 d_rx_q4 d_rx_q3 d_rx_q2 d_rx_q1 d_rx_q0] threshold
.model threshold adc_bridge(in_low=0.35 in_high=0.35 rise_delay=1p fall_delay=1p)

* Lane slice, first node of each list is the MSB of its vector
Alane [d_tx_ck1g4 d_rx_ck1g4
+      d_rx_q15 d_rx_q14 d_rx_q13 d_rx_q12 d_rx_q11 d_rx_q10 d_rx_q9 d_rx_q8
+      d_rx_q7 d_rx_q6 d_rx_q5 d_rx_q4 d_rx_q3 d_rx_q2 d_rx_q1 d_rx_q0]
+     [d_term_en_n
+      d_tx_d15 d_tx_d14 d_tx_d13 d_tx_d12 d_tx_d11 d_tx_d10 d_tx_d9 d_tx_d8
+      d_tx_d7 d_tx_d6 d_tx_d5 d_tx_d4 d_tx_d3 d_tx_d2 d_tx_d1 d_tx_d0] lane
.model lane d_cosim(simulation="ivlng" delay=1p
+                   sim_args=["lane_slice.vvp" "+tx_trits+tx_trits.txt" "+rx_log+rx_log.txt"
+                             "+drain_cycles+2"])

* Digital to analog, 15 ps edges
Awrite [d_term_en_n
+       d_tx_d15 d_tx_d14 d_tx_d13 d_tx_d12 d_tx_d11 d_tx_d10 d_tx_d9 d_tx_d8
+       d_tx_d7 d_tx_d6 d_tx_d5 d_tx_d4 d_tx_d3 d_tx_d2 d_tx_d1 d_tx_d0]
+      [term_en_n
+       tx_d15 tx_d14 tx_d13 tx_d12 tx_d11 tx_d10 tx_d9 tx_d8
+       tx_d7 tx_d6 tx_d5 tx_d4 tx_d3 tx_d2 tx_d1 tx_d0] level
.model level dac_bridge(out_low=0 out_high=0.7 out_undef=0.35 t_rise=15p t_fall=15p)

* Loads
Rterm term_en_n 0 10k
Rd0 tx_d0 0 10k
Rd1 tx_d1 0 10k
Rd2 tx_d2 0 10k
Rd3 tx_d3 0 10k
Rd4 tx_d4 0 10k
Rd5 tx_d5 0 10k
Rd6 tx_d6 0 10k
Rd7 tx_d7 0 10k
Rd8 tx_d8 0 10k
Rd9 tx_d9 0 10k
Rd10 tx_d10 0 10k
Rd11 tx_d11 0 10k
Rd12 tx_d12 0 10k
Rd13 tx_d13 0 10k
Rd14 tx_d14 0 10k
Rd15 tx_d15 0 10k

.tran 1p 23.5n 0 1p

.control
run
linearize
wrdata write_side.txt v(tx_ck1g4) v(term_en_n) v(tx_d0) v(tx_d1) v(tx_d2) v(tx_d3)
+ v(tx_d4) v(tx_d5) v(tx_d6) v(tx_d7) v(tx_d8) v(tx_d9) v(tx_d10) v(tx_d11)
+ v(tx_d12) v(tx_d13) v(tx_d14) v(tx_d15)
echo "cosim run finished"
.endc

.end
