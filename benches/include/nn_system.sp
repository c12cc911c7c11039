* narrow_null with its clock logic and kit buffers, as every transient testbench drives it

* nn_clock's RTL, compiled by Verilator (make rtl)
.model nn_clock_logic d_cosim simulation="$ROOT/build/rtl/nn_clock_cosim.so"
* One threshold: between two, the bridge gives X, and Verilog counts 0 to X to 1 as two rising edges.
.model nn_logic_in adc_bridge(in_low=0.55 in_high=0.55 rise_delay=1e-10 fall_delay=1e-10)
.model nn_logic_out dac_bridge(out_low=0 out_high={vddl} out_undef=0.5 t_rise=0.2n t_fall=0.2n)

* the logic and its bridges, outputs at the level of the vddl parameter
.subckt nn_logic CLK RST_N TEST1 TEST0 EN GAIN VDDA_OK VDDL_OK PHA PHB PHC PD HOLD_N G10 G20 READY
abridge_in [CLK RST_N TEST1 TEST0 EN GAIN VDDA_OK VDDL_OK]
+ [clk_d rst_d test1_d test0_d en_d gain_d vdda_ok_d vddl_ok_d] nn_logic_in
alogic [clk_d rst_d test1_d test0_d en_d gain_d vdda_ok_d vddl_ok_d]
+ [pha_d phb_d phc_d pd_d hold_n_d g10_d g20_d ready_d] nn_clock_logic
abridge_out [pha_d phb_d phc_d pd_d hold_n_d g10_d g20_d ready_d] [PHA PHB PHC PD HOLD_N G10 G20 READY] nn_logic_out
.ends nn_logic

.subckt nn_system VDDA VDDL VSS IBIAS SENSE_P SENSE_N OUT CLK RST_N TEST1 TEST0 EN GAIN READY
xlogic CLK RST_N TEST1 TEST0 EN GAIN vdda_ok vddl_ok pha_l phb_l phc_l pd hold_n g10 g20 READY nn_logic

* The bridge stands for the flip-flops' output stage; the kit buffers give the phases real edges.
* The four mode lines change only between modes, where no figure rests on their edges, so the bridge
* drives their level shifters itself: their buffers' devices are evaluated at every time point and
* took a fifth of the CPU time of the chop testbench at tt, whose figures moved by under 1 %.
xbuf_a pha pha_l VDDL VSS sg13g2_buf_2
xbuf_b phb phb_l VDDL VSS sg13g2_buf_2
xbuf_c phc phc_l VDDL VSS sg13g2_buf_2

xamp VDDA VDDL VSS IBIAS SENSE_P SENSE_N OUT pha phb phc pd hold_n g10 g20 vdda_ok vddl_ok narrow_null
.ends nn_system

* every logic output through a kit buffer on VDDL, so that each line follows VDDL when it sags or
* is absent
.subckt nn_system_buffered VDDA VDDL VSS IBIAS SENSE_P SENSE_N OUT CLK RST_N TEST1 TEST0 EN GAIN READY
xlogic CLK RST_N TEST1 TEST0 EN GAIN vdda_ok vddl_ok pha_l phb_l phc_l pd_l hold_n_l g10_l g20_l ready_l nn_logic
xbuf_a pha pha_l VDDL VSS sg13g2_buf_2
xbuf_b phb phb_l VDDL VSS sg13g2_buf_2
xbuf_c phc phc_l VDDL VSS sg13g2_buf_2
xbuf_pd pd pd_l VDDL VSS sg13g2_buf_2
xbuf_hold hold_n hold_n_l VDDL VSS sg13g2_buf_2
xbuf_g10 g10 g10_l VDDL VSS sg13g2_buf_2
xbuf_g20 g20 g20_l VDDL VSS sg13g2_buf_2
xbuf_ready READY ready_l VDDL VSS sg13g2_buf_2
xamp VDDA VDDL VSS IBIAS SENSE_P SENSE_N OUT pha phb phc pd hold_n g10 g20 vdda_ok vddl_ok narrow_null
.ends nn_system_buffered
