* what every transient testbench shares: Kelvin lines, clock, control lines, load
.include ../../spice/narrow_null.sp
.include nn_system.sp


* shunt taps through 2 Ohm Kelvin lines
Rsp sp_src SENSE_P 2
Rsn sn_src SENSE_N 2

* 8 MHz clock, a digital node straight into the logic
* An analog pulse puts breakpoints at each of its edges, 64 every chop period; without them the chop
* testbench at tt takes 30 % less CPU time and its figures move by 1 %. The edges fall where a pulse
* with 5 ns edges through 50 Ohm crossed the logic's 0.55 V threshold, 22.3 ns and 85.2 ns into
* each period, where the model's testbench puts them too.
Vclk clk_rate 0 1
aclk clk_rate CLK nn_clock_source
.model nn_clock_source d_osc(cntl_array=[0 2] freq_array=[8e6 8e6] duty_cycle=0.50304 init_phase=114.71
+ rise_delay=1e-10 fall_delay=1e-10)

* control pins through their source impedance
Rrst rst_src RST_N 1k
Rtest1 test1_src TEST1 1k
Rtest0 test0_src TEST0 1k
Ren en_src EN 1k
Rgain gain_src GAIN 1k

xdut VDDA VDDL 0 IBIAS SENSE_P SENSE_N OUT CLK RST_N TEST1 TEST0 EN GAIN nn_system
Cadc OUT 0 5p

* reltol 1e-3 halves the run time; at tt it moved the offset by 0.65 uV against 1e-4
* The logic's outputs are all low at the operating point, so every input-chopper switch is off
* and the pair gates have no DC path. rshunt puts 1 TOhm on every node, as junction leakage
* would, and the operating point then converges; it moved the offset at tt by 0.23 uV.
.options method=gear reltol=1e-3 abstol=1e-13 rshunt=1e12
