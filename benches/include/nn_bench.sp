* what every transient testbench shares: Kelvin lines, clock, control lines, load; each testbench
* places xdut, the IP with its logic (nn_system, or nn_system_buffered where VDDL moves)
.include ../../spice/narrow_null.sp
.include nn_system.sp


* shunt taps through 2 Ohm Kelvin lines
Rsp sp_src SENSE_P 2
Rsn sn_src SENSE_N 2

* 8 MHz clock and control pins through their source impedance
* The clock's 5 ns edges cost a tenth fewer time points than 1 ns edges, and the logic sees the same
* edges at its threshold. Each testbench chains bursts of it between clk_src and ground.
Rclk clk_src CLK 50
Rrst rst_src RST_N 1k
Rtest1 test1_src TEST1 1k
Rtest0 test0_src TEST0 1k
Ren en_src EN 1k
Rgain gain_src GAIN 1k

Cadc OUT 0 5p

* reltol 1e-3 halves the run time; at tt it moved the offset by 0.65 uV against 1e-4. Trapezoidal
* integration takes a sixth fewer time points than gear and moved the offsets of the chop testbench
* by under 0.7 uV.
* The logic's outputs are all low at the operating point, so every input-chopper switch is off
* and the pair gates have no DC path. rshunt puts 1 TOhm on every node, as junction leakage
* would, and the operating point then converges; it moved the offset at tt by 0.23 uV.
* VDDA_OK and VDDL_OK come back into the logic, so at the operating point ngspice alternates
* between the analog solution and the events. Where gmin stepping failed, each transient fallback
* moved those lines and began another round until ngspice gave up; noopalter solves the operating
* point once and leaves the events to the transient's first step.
.options method=trap reltol=1e-3 abstol=1e-13 rshunt=1e12 noopalter

* clock burst from `from` to `to`, both on whole ticks of 125 ns
* The clock reaches only the logic, so a testbench stops it while the phases are frozen: OUT is the
* same, and a stopped clock sets no breakpoints.
.subckt nn_clock_burst top bottom from=0 to=0
Vburst top bottom pulse(0 {vddl} {from + 20n} 5n 5n 57.5n 125n {floor((to - from) / 125n + 0.5)})
.ends nn_clock_burst
