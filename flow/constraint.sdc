# nn_clock on VDDL, timed at the slow and fast corners of the kit
set clk_period 125.0

create_clock -name CLK -period $clk_period [get_ports CLK]
set_clock_uncertainty -setup 0.2 [get_clocks CLK]
set_clock_uncertainty -hold 0.05 [get_clocks CLK]

# derate
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# drive and load
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
# Each phase and mode line drives one level shifter. Its input measured 27 fF with IN high and
# 50 fF with IN low (XNB conducts) at tt on the shifter's schematic, and we allow 30 fF more for the
# route.
set_load 0.08 [all_outputs]

# phase outputs
# The shifters have no register, so we give each phase a tenth of a tick (12.5 ns) after its clock
# edge to reach them. PHC then changes near the middle of the gap and no change comes within 50 ns
# of the next one.
set budget 12.5
set_output_delay -clock CLK -max [expr {$clk_period - $budget}] [get_ports {PHA PHB PD HOLD_N G10 G20 READY}]
set_output_delay -clock CLK -min 0.0 [get_ports {PHA PHB PD HOLD_N G10 G20 READY}]
# PHC comes from the falling-edge register, so its budget counts from the falling edge.
set_output_delay -clock CLK -clock_fall -max [expr {$clk_period - $budget}] [get_ports PHC]
set_output_delay -clock CLK -clock_fall -min 0.0 [get_ports PHC]

# asynchronous inputs
# TEST comes from the tester, EN and GAIN from the chip, VDDA_OK and VDDL_OK from the analog
# detectors, and RST_N is asserted asynchronously, so all change at any time and their hold and
# removal checks are false. Two-flop synchronisers take them in. A bound of 5 ns keeps the routes
# from the pins short, so the bits of each input reach their flops within a small part of a tick of
# each other.
set_max_delay 5.0 -ignore_clock_latency -from [get_ports {TEST[*] EN GAIN VDDA_OK VDDL_OK RST_N}]
set_false_path -hold -from [get_ports {TEST[*] EN GAIN VDDA_OK VDDL_OK RST_N}]
