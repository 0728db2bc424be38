.subckt pa_sequencer_cosim CLK RST_N EN TARGET0 TARGET1 TARGET2 TARGET3 TARGET4 TARGET5
+ BIAS_EN RF_EN CODE0 CODE1 CODE2 CODE3 CODE4 CODE5 READY VDD VSS

* INPUT BUFFERS
Xclk_in     CLK     VSS VSS VDD VDD clk_cell     sky130_fd_sc_hd__buf_1
Xrst_n_in   RST_N   VSS VSS VDD VDD rst_n_cell   sky130_fd_sc_hd__buf_1
Xen_in      EN      VSS VSS VDD VDD en_cell      sky130_fd_sc_hd__buf_1
Xtarget0_in TARGET0 VSS VSS VDD VDD target0_cell sky130_fd_sc_hd__buf_1
Xtarget1_in TARGET1 VSS VSS VDD VDD target1_cell sky130_fd_sc_hd__buf_1
Xtarget2_in TARGET2 VSS VSS VDD VDD target2_cell sky130_fd_sc_hd__buf_1
Xtarget3_in TARGET3 VSS VSS VDD VDD target3_cell sky130_fd_sc_hd__buf_1
Xtarget4_in TARGET4 VSS VSS VDD VDD target4_cell sky130_fd_sc_hd__buf_1
Xtarget5_in TARGET5 VSS VSS VDD VDD target5_cell sky130_fd_sc_hd__buf_1

* flip-flop pin and wire, estimated
Cclk_in     clk_cell     VSS 3f
Crst_n_in   rst_n_cell   VSS 3f
Cen_in      en_cell      VSS 3f
Ctarget0_in target0_cell VSS 3f
Ctarget1_in target1_cell VSS 3f
Ctarget2_in target2_cell VSS 3f
Ctarget3_in target3_cell VSS 3f
Ctarget4_in target4_cell VSS 3f
Ctarget5_in target5_cell VSS 3f

* LOGIC
* Bits are listed most significant first, as the vectors of pa_sequencer_cosim.
Ainputs [clk_cell rst_n_cell en_cell target5_cell target4_cell target3_cell target2_cell
+ target1_cell target0_cell]
+ [clk_logic rst_n_logic en_logic target5_logic target4_logic target3_logic target2_logic
+ target1_logic target0_logic] input_bridge
Asequencer [clk_logic rst_n_logic en_logic target5_logic target4_logic target3_logic
+ target2_logic target1_logic target0_logic]
+ [bias_en_logic rf_en_logic code5_logic code4_logic code3_logic code2_logic code1_logic
+ code0_logic ready_logic] sequencer
Aoutputs [bias_en_logic rf_en_logic code5_logic code4_logic code3_logic code2_logic
+ code1_logic code0_logic ready_logic]
+ [bias_en_flop rf_en_flop code5_flop code4_flop code3_flop code2_flop code1_flop code0_flop
+ ready_flop] output_bridge

* Threshold at mid-supply with no unknown band, behind full-swing cell edges.
.model input_bridge adc_bridge (in_low={vdd/2} in_high={vdd/2} rise_delay=10p fall_delay=10p)
* delay is the clock-to-output time of a kit flip-flop, about 0.3 ns at tt.
.model sequencer d_cosim (simulation="ivlng" sim_args=["$ROOT/build/pa_sequencer.vvp"]
+ delay=300p)
* Flip-flop output edges. An unknown output reads as off.
.model output_bridge dac_bridge (out_low=0 out_high={vdd} out_undef=0 input_load=1f
+ t_rise=100p t_fall=100p)

* OUTPUT BUFFERS
Xbias_en_out bias_en_flop  VSS VSS VDD VDD BIAS_EN sky130_fd_sc_hd__buf_2
Xrf_en_out   rf_en_flop    VSS VSS VDD VDD RF_EN   sky130_fd_sc_hd__buf_2
Xcode0_out   code0_flop    VSS VSS VDD VDD CODE0   sky130_fd_sc_hd__buf_2
Xcode1_out   code1_flop    VSS VSS VDD VDD CODE1   sky130_fd_sc_hd__buf_2
Xcode2_out   code2_flop    VSS VSS VDD VDD CODE2   sky130_fd_sc_hd__buf_2
Xcode3_out   code3_flop    VSS VSS VDD VDD CODE3   sky130_fd_sc_hd__buf_2
Xcode4_out   code4_flop    VSS VSS VDD VDD CODE4   sky130_fd_sc_hd__buf_2
Xcode5_out   code5_flop    VSS VSS VDD VDD CODE5   sky130_fd_sc_hd__buf_2
Xready_out   ready_flop    VSS VSS VDD VDD READY   sky130_fd_sc_hd__buf_2

.ends pa_sequencer_cosim
