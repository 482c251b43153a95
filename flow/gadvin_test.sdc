# ------------------------------------------------------------------------------
# gadvin_test.sdc     timing constraints of the test-mode logic
# ------------------------------------------------------------------------------

# ==============================================================================
# Clock
# ==============================================================================

create_clock -name CLK -period 10.0 [get_ports CLK]
set_clock_uncertainty -setup 0.20 [get_clocks CLK]
set_clock_uncertainty -hold  0.05 [get_clocks CLK]

# ==============================================================================
# Derates
# ==============================================================================

set_timing_derate -early 0.95 -cell_delay
set_timing_derate -early 0.95 -net_delay
set_timing_derate -late  1.05 -cell_delay
set_timing_derate -late  1.05 -net_delay

# ==============================================================================
# Ports
# ==============================================================================

set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.010 [all_outputs]

# CODE and VALID leave the core's output flops on the falling CLK edge. The
# maximum covers CLKB, clock to Q and the Gray-to-binary gates at slow.
set core_outputs [get_ports {CODE[*] VALID}]
set_input_delay -clock CLK -clock_fall -max 1.2 $core_outputs
set_input_delay -clock CLK -clock_fall -min 0.2 $core_outputs

# reset released after a rising edge
set_input_delay -clock CLK -max 2.0 [get_ports RST]
set_input_delay -clock CLK -min 0.1 [get_ports RST]

set_output_delay -clock CLK -max 2.0 [get_ports SOUT]
set_output_delay -clock CLK -min 0.0 [get_ports SOUT]

# ==============================================================================
# Asynchronous inputs
# ==============================================================================

# TEST_EN and SCLK have no relation to CLK and end on the first synchroniser
# stage. Only the wire to that stage is bounded, and hold is not checked.
set asynchronous_inputs [get_ports {TEST_EN SCLK}]
set_input_delay -clock CLK 0.0 $asynchronous_inputs
set_max_delay 2.0 -ignore_clock_latency -from $asynchronous_inputs
set_false_path -hold -from $asynchronous_inputs
