# decimator: clk at 1 MHz, ph from the sampler, en, rst_n and the outputs to and from the microcontroller
# (read by the flow and again by benches/flow.py at each corner)

set period 1000.0
create_clock -name clk -period $period [get_ports clk]

# setup: cycle-to-cycle jitter of a clock divided down in the microcontroller, with margin;
# hold compares one edge with itself, so no jitter, only a margin for the clock tree's model
set_clock_uncertainty -setup 5.0 [get_clocks clk]
set_clock_uncertainty -hold 0.1 [get_clocks clk]

# inputs are driven by small cells in the neighbouring blocks; outputs run across the chip to the
# microcontroller, about 20 fF of wire and pin
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [all_inputs]
set_load 0.02 [all_outputs]

# ph: the sampler's slave latches, clocked from the same clk net, read at the next rising edge.
# Earliest change: at the rising edge itself (0 ns; nothing is credited for the sampler's clock
# buffer and latch). Latest: spice/sampler.spice opens the slave while clk is low, so ph settles
# just after the falling edge; 5 ns after it bounds the latch's few gate delays at the slow corner
# (an estimate, not simulated).
set ph [get_ports {ph[*]}]
set_input_delay -clock clk -min 0.0 $ph
set_input_delay -clock clk -clock_fall -max 5.0 -add_delay $ph

# en and rst_n: from microcontroller registers, asynchronous to clk, timed as inputs that settle
# within half a period, like the other microcontroller signals
set mcu_in [get_ports {en rst_n}]
set_input_delay -clock clk -max [expr {$period / 2}] $mcu_in
set_input_delay -clock clk -min 0.0 $mcu_in

# en into the two-flop synchroniser: only the path to the first flop is cut, since that flop
# resolves whatever en does. A netlist without it must stop the run, not leave en timed as data.
set en_first [get_pins -quiet {en_meta*/D}]
if {[llength $en_first] != 1} {
    error "constraint.sdc: the en synchroniser's first flop (en_meta) is not in the netlist"
}
set_false_path -from [get_ports en] -to $en_first

# rst_n: recovery and removal are timed against the half-period budget above. A release truly
# asynchronous to clk is safe only while en is low (as the RTL stands, every register then keeps
# its reset value or is rewritten from ph each clock); that is the microcontroller's rule, not
# checked here.

# outputs: the microcontroller reads them within the cycle; they settle in its first half, and
# must not move before the edge that launches them
set_output_delay -clock clk -max [expr {$period / 2}] [all_outputs]
set_output_delay -clock clk -min 0.0 [all_outputs]

# 5% on-chip variation, early and late, on cells and nets (sign-off's derate, in the flow too)
set_timing_derate -early -cell_delay -net_delay 0.95
set_timing_derate -late -cell_delay -net_delay 1.05
