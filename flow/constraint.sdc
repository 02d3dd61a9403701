# PHY logic constraints (ps, fF)

current_design phy

# Port budgets against the mean clock arrival at the registers
source /opt/signoff/sdc.tcl

set pins 8

# Clocks
# tx_ck1g4 and clk come from one source, clk being tx_ck1g4 divided by 4 with rising
# edges aligned. The write clock is given as exactly a quarter of clk, because periods
# rounded apart (714.29 against 2857.14) give OpenSTA a 0.02 ps setup window where the
# edges drift past each other after many cycles.
set clk_period 2857.14
set fast_period [expr {$clk_period / 4}]

create_clock -name clk -period $clk_period [get_ports clk]
create_clock -name tx_ck1g4 -period $fast_period [get_ports tx_ck1g4]
for {set p 0} {$p < $pins} {incr p} {
    create_clock -name rx_ck1g4_$p -period $fast_period [get_ports "rx_ck1g4\[$p\]"]
}

# Timing derate
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# Read clocks against each other and the write clock
# Each read clock follows its own pin's delay code, so none of them has a phase
# relation to another read clock or to tx_ck1g4. clk is kept out of the groups on
# purpose: OpenSTA drops a max delay between grouped clocks, and the FIFO crossing
# below needs one.
set read_groups {}
for {set p 0} {$p < $pins} {incr p} {
    lappend read_groups -group [get_clocks rx_ck1g4_$p]
}
set_clock_groups -asynchronous {*}$read_groups -group [get_clocks tx_ck1g4]

# Read FIFO crossing
# des8to32 and the FIFO memory run on the read clock, and the core reads through
# two-stage synchronisers of Gray pointers, so no clock relation holds here. The
# datapath of every path across is held to one 1.4 GHz period instead. That keeps
# the skew between Gray pointer bits under one write, and a memory word settled
# before the synchronised pointer that exposes it, which comes two core cycles later.
# Hold is not checked across, because the synchronisers take any arrival.
set crossing_max_ps $fast_period
for {set p 0} {$p < $pins} {incr p} {
    set read_clock [get_clocks rx_ck1g4_$p]
    set_max_delay -ignore_clock_latency -from $read_clock -to [get_clocks clk] $crossing_max_ps
    set_max_delay -ignore_clock_latency -from [get_clocks clk] -to $read_clock $crossing_max_ps
    set_false_path -hold -from $read_clock -to [get_clocks clk]
    set_false_path -hold -from [get_clocks clk] -to $read_clock
}

# Reset
# rst_n is asserted asynchronously in every clock domain and released through each
# domain's own two-flop synchroniser, so it only reaches the synchronisers' reset pins.
# The release is still bounded to one write period, with no hold check.
set domains {clk tx_ck1g4}
for {set p 0} {$p < $pins} {incr p} {
    lappend domains rx_ck1g4_$p
}
foreach clock $domains {
    set_max_delay -ignore_clock_latency -from [get_ports rst_n] -to [get_clocks $clock] $fast_period
    set_false_path -hold -from [get_ports rst_n] -to [get_clocks $clock]
}

# Port drive and load
set_driving_cell -lib_cell BUFx2_ASAP7_75t_R -pin Y [all_inputs -no_clocks]
set_load 2 [all_outputs]

# Read data from rx_demux
# From bench demux (benches/rx_demux.sp) at tt_0p70v_25c, ss_0p665v_105c and
# ff_0p735v_0c, run on 2026-12-20 by signoff sim with --out build/flow/demux:
# q settled 255, 250 and 259 ps before the rising ck1g4 edge and held 270, 268
# and 270 ps after it. The worst of each is taken. rx_demux launches q on the same ck1g4
# that enters rx_ck1g4, so these delays count from the port's own edge.
set demux_setup_ps 250
set demux_hold_ps 268
for {set p 0} {$p < $pins} {incr p} {
    set bits {}
    for {set b 0} {$b < 16} {incr b} {
        lappend bits "rx_q\[[expr {16 * $p + $b}]\]"
    }
    set_input_delay -clock rx_ck1g4_$p -max [expr {$fast_period - $demux_setup_ps}] [get_ports $bits]
    set_input_delay -clock rx_ck1g4_$p -min $demux_hold_ps [get_ports $bits]
}

# Write data into tx_ser2
# From bench mux4 (benches/tx_mux4.sp) at tt_0p70v_25c, ss_0p665v_105c and
# ff_0p735v_0c with nominal wire loads, run on 2026-12-20 by signoff sim with
# --out build/h2/fix4_mux4_<corner> (ss: build/h2/fix4_mux4_ss_w12): d0 to d15 of
# tx_ser2 must settle 507.0, 521.3 and 499.0 ps before the ck1g4 rise one period after
# the launching rise, and hold 0.3, 0.0 and 0.1 ps after it. The worst of each is
# taken. That window leaves 193 ps for the launch, less than the write clock's tree
# inside phy, so tx_ser2's ck1g4 is balanced to the tree: it must reach tx_ser2 at the
# mean arrival of tx_ck1g4 at phy's registers, which the flow prints at each corner.
set ser2_setup_ps 521.3
set ser2_hold_ps 0.3
set write_clock [at_mean_arrival tx_ck1g4]
set_output_delay {*}$write_clock -max $ser2_setup_ps [get_ports {tx_q[*]}]
set_output_delay {*}$write_clock -min [expr {-$ser2_hold_ps}] [get_ports {tx_q[*]}]

# Core-clock ports
# Register bus, write request, pad control, training status and code pins are
# ordinary synchronous ports of the core, each given half a core period outside
# phy, counted from the core clock's mean arrival as for registers on the same tree.
# The code pins are decoded from registers with no wait here, although the
# sequencer waits a programmable number of core cycles (delay_wait, tap_wait)
# after a code change before it uses data.
set io_budget [expr {$clk_period / 2}]
set core_clock [at_mean_arrival clk]
set core_inputs [get_ports {reg_addr[*] reg_wdata[*] reg_we write_valid}]
set core_outputs [get_ports {reg_rdata[*] term_en_n read_open pattern[*] done timeout
                             sel[*] coarse_pins[*] fine_pins[*]}]
set_input_delay {*}$core_clock -max $io_budget $core_inputs
set_input_delay {*}$core_clock -min 0 $core_inputs
set_output_delay {*}$core_clock -max $io_budget $core_outputs
set_output_delay {*}$core_clock -min 0 $core_outputs

# Load strobe
# tx_strobe leaves the divider of the write clock, a register on the same tree, and
# gets a quarter of the write period.
set strobe_budget [expr {$fast_period / 4}]
set_input_delay {*}$write_clock -max $strobe_budget [get_ports tx_strobe]
set_input_delay {*}$write_clock -min 0 [get_ports tx_strobe]

# Write words from the core into ser32to8
# clk and tx_strobe come from one divider of the write clock: clk rises on one write
# edge, and tx_strobe is high in the third write period after it, so ser32to8 loads a
# core word three write periods after its launch. Hold stays on the launch edge.
set_multicycle_path 3 -setup -end -from [get_clocks clk] -to [get_clocks tx_ck1g4]
set_multicycle_path 2 -hold -end -from [get_clocks clk] -to [get_clocks tx_ck1g4]
