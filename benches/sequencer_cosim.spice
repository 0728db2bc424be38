.subckt pa_sequencer_cosim CLK RST_N EN OVP TARGET0 TARGET1 TARGET2 TARGET3 TARGET4 TARGET5
+ BIAS_EN RF_EN CODE0 CODE1 CODE2 CODE3 CODE4 CODE5 READY LIMIT VDD VSS

* INPUT PINS
* flip-flop pin and wire, estimated
Cclk_in     CLK     VSS 3f
Crst_n_in   RST_N   VSS 3f
Cen_in      EN      VSS 3f
Covp_in     OVP     VSS 3f
Ctarget0_in TARGET0 VSS 3f
Ctarget1_in TARGET1 VSS 3f
Ctarget2_in TARGET2 VSS 3f
Ctarget3_in TARGET3 VSS 3f
Ctarget4_in TARGET4 VSS 3f
Ctarget5_in TARGET5 VSS 3f

* LOGIC
* Bits are listed most significant first, as the vectors of pa_sequencer_cosim.
Ainputs [CLK RST_N EN OVP TARGET5 TARGET4 TARGET3 TARGET2 TARGET1 TARGET0]
+ [clk_logic rst_n_logic en_logic ovp_logic target5_logic target4_logic target3_logic
+ target2_logic target1_logic target0_logic] input_bridge
Asequencer [clk_logic rst_n_logic en_logic ovp_logic target5_logic target4_logic
+ target3_logic target2_logic target1_logic target0_logic]
+ [bias_en_logic rf_en_logic code5_logic code4_logic code3_logic code2_logic code1_logic
+ code0_logic ready_logic limit_logic] sequencer
Aoutputs [bias_en_logic rf_en_logic code5_logic code4_logic code3_logic code2_logic
+ code1_logic code0_logic ready_logic limit_logic]
+ [bias_en_flop rf_en_flop code5_flop code4_flop code3_flop code2_flop code1_flop code0_flop
+ ready_flop limit_flop] output_bridge

* Threshold at mid-supply with no unknown band.
.model input_bridge adc_bridge (in_low={vdd/2} in_high={vdd/2} rise_delay=10p fall_delay=10p)
* delay is the clock-to-output time of a kit flip-flop, about 0.3 ns at tt.
.model sequencer d_cosim (simulation="ivlng" sim_args=["$ROOT/build/pa_sequencer.vvp"]
+ delay=300p)
* Output edges of a kit buffer; an unknown output reads as off.
.model output_bridge dac_bridge (out_low=0 out_high={vdd} out_undef=0 input_load=1f
+ t_rise=200p t_fall=200p)

* OUTPUT PINS
* Kit buffers here made each time point 1.55 times dearer. 1 kohm lies between the pull-down
* (760 ohm) and pull-up (2.2 kohm) resistance of a kit buf_2 at tt.
Rbias_en_out bias_en_flop BIAS_EN 1k
Rrf_en_out   rf_en_flop   RF_EN   1k
Rcode0_out   code0_flop   CODE0   1k
Rcode1_out   code1_flop   CODE1   1k
Rcode2_out   code2_flop   CODE2   1k
Rcode3_out   code3_flop   CODE3   1k
Rcode4_out   code4_flop   CODE4   1k
Rcode5_out   code5_flop   CODE5   1k
Rready_out   ready_flop   READY   1k
Rlimit_out   limit_flop   LIMIT   1k

.ends pa_sequencer_cosim
