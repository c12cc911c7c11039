* narrow_null with its clock logic and kit buffers, as every transient testbench drives it

* nn_clock's RTL, compiled by Verilator (make rtl)
.model nn_clock_logic d_cosim simulation="$ROOT/build/rtl/nn_clock_cosim.so"
* One threshold: between two, the bridge gives X, and Verilog counts 0 to X to 1 as two rising edges.
.model nn_logic_in adc_bridge(in_low=0.55 in_high=0.55 rise_delay=1e-10 fall_delay=1e-10)
.model nn_logic_out dac_bridge(out_low=0 out_high={vddl} out_undef=0.5 t_rise=0.2n t_fall=0.2n)

.subckt nn_system VDDA VDDL VSS IBIAS SENSE_P SENSE_N OUT CLK RST_N TEST1 TEST0 EN GAIN
abridge_in [CLK RST_N TEST1 TEST0 EN GAIN] [clk_d rst_d test1_d test0_d en_d gain_d] nn_logic_in
alogic [clk_d rst_d test1_d test0_d en_d gain_d] [pha_d phb_d phc_d pd_d hold_n_d g10_d g20_d] nn_clock_logic
abridge_out [pha_d phb_d phc_d pd_d hold_n_d g10_d g20_d] [pha_l phb_l phc_l pd hold_n g10 g20] nn_logic_out

* The bridge stands for the flip-flops' output stage; the kit buffers give the phases real edges.
* The four mode lines change only between modes, where no figure rests on their edges, so the bridge
* drives their level shifters itself: their buffers' devices are evaluated at every time point and
* took a fifth of the CPU time of the chop testbench at tt, whose figures moved by under 1 %.
xbuf_a pha pha_l VDDL VSS sg13g2_buf_2
xbuf_b phb phb_l VDDL VSS sg13g2_buf_2
xbuf_c phc phc_l VDDL VSS sg13g2_buf_2

xamp VDDA VDDL VSS IBIAS SENSE_P SENSE_N OUT pha phb phc pd hold_n g10 g20 narrow_null
.ends nn_system
