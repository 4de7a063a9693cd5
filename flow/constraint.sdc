# HEMP sequencer constraints
current_design hemp_seq

# clock
create_clock -name clk -period 20.0 [get_ports clk]

# EN and PGOOD are asynchronous and pass two-flop synchronisers. EN also clears
# the flops, but OFF is left only on the synchronised EN, so the clear's release
# needs no timing either.
set_false_path -from [get_ports {en pgood}]

# outputs
set_output_delay 4.0 -clock clk [all_outputs]
