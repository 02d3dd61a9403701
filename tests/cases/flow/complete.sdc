# Complete constraints for the checker's known answer

source /opt/signoff/sdc.tcl

create_clock -name clk -period 2857.14 [get_ports clk]
create_clock -name tx_ck1g4 -period 714.285 [get_ports tx_ck1g4]
for {set p 0} {$p < 8} {incr p} {
    create_clock -name rx_ck1g4_$p -period 714.29 [get_ports "rx_ck1g4\[$p\]"]
}
set_timing_derate -early 0.95
set_timing_derate -late 1.05
set_clock_uncertainty -setup 10 [get_clocks {clk tx_ck1g4 rx_ck1g4_*}]

set groups {}
for {set p 0} {$p < 8} {incr p} {
    lappend groups -group [get_clocks rx_ck1g4_$p]
}
set_clock_groups -asynchronous {*}$groups

for {set p 0} {$p < 8} {incr p} {
    set_max_delay -ignore_clock_latency -from [get_clocks rx_ck1g4_$p] -to [get_clocks tx_ck1g4] 714.29
    set_false_path -hold -from [get_clocks rx_ck1g4_$p] -to [get_clocks tx_ck1g4]
    set_false_path -from [get_clocks rx_ck1g4_$p] -to [get_clocks clk]
    set_false_path -from [get_clocks clk] -to [get_clocks rx_ck1g4_$p]
    set_false_path -from [get_clocks tx_ck1g4] -to [get_clocks rx_ck1g4_$p]
}

set demux_setup_ps 200
set demux_hold_ps 210
set ser2_setup_ps 40
set ser2_hold_ps 30
for {set p 0} {$p < 8} {incr p} {
    set bits {}
    for {set b 0} {$b < 16} {incr b} {
        lappend bits "rx_q\[[expr {16 * $p + $b}]\]"
    }
    set_input_delay -clock rx_ck1g4_$p -max [expr {714.29 - $demux_setup_ps}] [get_ports $bits]
    set_input_delay -clock rx_ck1g4_$p -min $demux_hold_ps [get_ports $bits]
}
set write_clock [at_mean_arrival tx_ck1g4]
set_output_delay {*}$write_clock -max $ser2_setup_ps [get_ports {tx_q[*]}]
set_output_delay {*}$write_clock -min -$ser2_hold_ps [get_ports {tx_q[*]}]

set code_pins [get_ports {sel[*] coarse_pins[*] fine_pins[*]}]
set_output_delay {*}[at_mean_arrival clk] -max 0 $code_pins
set_output_delay {*}[at_mean_arrival clk] -min 0 $code_pins
set_output_delay {*}[at_mean_arrival clk] -max 800 [get_ports {rx_run[*]}]
set_output_delay {*}[at_mean_arrival clk] -min 0 [get_ports {rx_run[*]}]

set_multicycle_path 3 -setup -end -from [get_clocks clk] -to [get_clocks tx_ck1g4]
set_multicycle_path 2 -hold -end -from [get_clocks clk] -to [get_clocks tx_ck1g4]
set_load 2 [all_outputs]
