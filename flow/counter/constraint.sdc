source /opt/signoff/sdc.tcl

set reference_period 30000.0
# the fast corner's faster ring reaches about 980 kHz at 120 mT of either sign, so 2 MHz is about twice that
set ring_period 500.0

create_clock -name clk_ref -period $reference_period [get_ports clk_ref]
create_clock -name ring_a -period $ring_period [get_ports ring_a]
create_clock -name ring_b -period $ring_period [get_ports ring_b]

# every crossing passes a two-flop synchroniser, or is a held count read after its toggle came back through one
set_clock_groups -name ring_domains -asynchronous -group clk_ref -group ring_a -group ring_b

# derate
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# ports
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.01 [all_outputs]

set_input_delay 0.0 -clock clk_ref [get_ports {rst_n en_n}]
# rst_n reaches only the reset synchronisers' asynchronous pins and en_n only a two-flop synchroniser
set_false_path -from [get_ports {rst_n en_n}]

set outputs [get_ports {code[*] valid status}]
set_output_delay {*}[at_mean_arrival clk_ref] -max [expr {0.1 * $reference_period}] $outputs
set_output_delay {*}[at_mean_arrival clk_ref] -min 0.0 $outputs
