# ============================================================================
# kerint_seq.sdc  constraints of the sequencer
# ============================================================================

current_design kerint_seq

# ----------------------------------------------------------------------------
# Clock
# ----------------------------------------------------------------------------
# bench clock of 10 MHz

create_clock -name clk -period 100.0 [get_ports clk]
set_clock_uncertainty 0.1 [get_clocks clk]

# ----------------------------------------------------------------------------
# Ports
# ----------------------------------------------------------------------------
# period, gap and cds are set by pins and rst_n by the bench, all from the
# clock's own edge. The outputs feed the level shifters and the ADC's hold
# and first inputs.

set inputs  [list [get_ports rst_n] [get_ports period*] [get_ports gap*] [get_ports cds]]
set outputs [all_outputs]

set_driving_cell -lib_cell sg13g2_buf_4 -pin X $inputs
set_load 0.010 $outputs

set_input_delay  -clock clk -max 20.0 $inputs
set_input_delay  -clock clk -min 0.0  $inputs
set_output_delay -clock clk -max 20.0 $outputs
set_output_delay -clock clk -min 0.0  $outputs

# ----------------------------------------------------------------------------
# Derates
# ----------------------------------------------------------------------------
# 5% on cells and nets, early and late

set_timing_derate -early 0.95 -cell_delay
set_timing_derate -late  1.05 -cell_delay
set_timing_derate -early 0.95 -net_delay
set_timing_derate -late  1.05 -net_delay
