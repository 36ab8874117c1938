# CLOCKS
# The period stays a literal here, because the platform reads it from this line for ABC.
create_clock -name CLK -period 100 -waveform {0 50} [get_ports CLK]
set period [get_property [get_clocks CLK] period]
set_clock_uncertainty -setup 0.2 [get_clocks CLK]
set_clock_uncertainty -hold 0.05 [get_clocks CLK]

# SA_CLK is CLK gated by strb, made a clock on the port so that SA_Q counts from the
# strobe as it leaves the sequencer. -combinational keeps the enable's register out of
# its latency. The port is that clock's own source and takes no output delay. It stays
# an unconstrained endpoint, and flow/sta.tcl checks the gate instead.
create_generated_clock -name SA_CLK -source [get_ports CLK] -combinational [get_ports SA_CLK]

# DERATE
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# DRIVERS AND LOADS
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [get_ports {CLK PD}]
set_driving_cell -lib_cell sg13g2_inv_1 -pin Y [get_ports SA_Q]
set_load 0.02 [get_ports {WL[*] COL[*] EN HDR_N ML MH SA_CLK}]
set_load 0.05 [get_ports {Q[*] READY}]

# POWER-DOWN
# PD is asynchronous and only the first synchroniser flop samples its release, so it
# has no input delay and no recovery or removal check. It must still clear every flop
# within 5 ns, well inside the 20 ns from PD to READY low.
set_max_delay 5.0 -ignore_clock_latency -from [get_ports PD]
set_false_path -hold -from [get_ports PD]

# COMPARATOR
# SA_Q can follow the strobe by more than 5 ns at ss_cold (the drawn comparator, a blown
# bit after an intact one). The falling edge that captures it comes 50 ns after the strobe.
set_input_delay -clock SA_CLK -max 5.0 [get_ports SA_Q]
set_input_delay -clock SA_CLK -min 0.5 [get_ports SA_Q]

# ANALOG BUFFERS
# WL, COL, EN, HDR_N, ML and MH settle within 2 ns of the falling edge that launched
# them, so the skew between row and column stays well inside the 5 ns column gap.
set_output_delay -clock CLK -clock_fall -max [expr {$period - 2.0}] [get_ports {WL[*] COL[*] EN HDR_N ML MH}]
set_output_delay -clock CLK -clock_fall -min 0.0 [get_ports {WL[*] COL[*] EN HDR_N ML MH}]

# READ MODE
# MR comes from the chip's registers, launched at a rising edge like the chip's inputs
# below, and is taken at the falling edge that ends the synchroniser.
set_input_delay -clock CLK -max 20.0 [get_ports {MR[*]}]
set_input_delay -clock CLK -min 0.0 [get_ports {MR[*]}]

# CHIP OUTPUTS
# Q and READY are taken by the chip's registers at the next rising edge. 20 ns of the
# 50 ns between the edges are left to the chip's wiring.
set_output_delay -clock CLK -max 20.0 [get_ports {Q[*] READY}]
set_output_delay -clock CLK -min 0.0 [get_ports {Q[*] READY}]
