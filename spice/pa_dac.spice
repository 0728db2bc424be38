.subckt pa_dac CODE0 CODE1 CODE2 CODE3 CODE4 CODE5 TRIM0 TRIM1 TRIM2 TRIM3 BIAS_EN ISTR PD_H VDAC VTR VDD VDDH VSS

* VDD-PRESENT DETECTOR
* The driver chain fails when its hvt pull-ups can no longer charge the switch gate within half
* a carrier period. A long hvt pfet with its gate at VSS copies that into a resistor, which stands
* for the gate's load at the carrier rate; VDD is present once the drop passes the NAND's threshold.
* The comparison stays in the VDD domain, so VDDH does not move the trip. Falling trip 1.36 V at tt,
* 1.45 V at ss_cold, 1.31 V at ss_hot, 1.28 V at ff_hot, 0.09 V or more above the driver's failure
* at every corner and crossing (trip bench). BIAS_EN gates the load and the NAND, so power-down
* reads as VDD missing (PD_H high, as BIAS_EN low gives anyway) and draws nothing.
Xdetect_pull_a detect_mid VSS VDD VDD sky130_fd_pr__pfet_01v8_hvt w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xdetect_pull_b detect_drive VSS detect_mid VDD sky130_fd_pr__pfet_01v8_hvt w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
* a short channel tracked the driver worse: 0.14 V low at ff, 85 C
Xdetect_load detect_drive detect_foot VSS sky130_fd_pr__res_high_po_0p35 l=600 ; 600 kohm, about 2 uA at 1.62 V
Xdetect_enable detect_foot BIAS_EN VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
Cwire_detect detect_drive VSS 5f

* VDD-present and enabled
Xdetect_nand_a detect_nand detect_drive detect_nand_mid VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xdetect_nand_b detect_nand_mid BIAS_EN VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xdetect_nand_pa detect_nand detect_drive VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xdetect_nand_pb detect_nand BIAS_EN VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xdetect_buffer_n detect_on detect_nand VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xdetect_buffer_p detect_on detect_nand VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* To VDDH
* the thick sense sees the full VDD on its gate at the trip, far above the pull-up's 1.5 uA
Xdetect_sense vdd_missing_raw detect_on VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xdetect_pullup vdd_missing_raw VSS VDDH VDDH sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xdetect_inverter_n vdd_present vdd_missing_raw VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; low trip point
Xdetect_inverter_p vdd_present vdd_missing_raw VDDH VDDH sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xmissing_n vdd_missing vdd_present VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xmissing_p vdd_missing vdd_present VDDH VDDH sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58

* LEVEL SHIFTERS
Xshift_enable BIAS_EN enable_high PD_H vdd_missing vdd_present VDD VDDH VSS pa_dac_shifter
Xshift_trim0 TRIM0 trim0_high trim0_low vdd_missing vdd_present VDD VDDH VSS pa_dac_shifter
Xshift_trim1 TRIM1 trim1_high trim1_low vdd_missing vdd_present VDD VDDH VSS pa_dac_shifter
Xshift_trim2 TRIM2 trim2_high trim2_low vdd_missing vdd_present VDD VDDH VSS pa_dac_shifter
Xshift_trim3 TRIM3 trim3_high trim3_low vdd_missing vdd_present VDD VDDH VSS pa_dac_shifter
* Drivers scaled to the tree fan-out (64 gates a line for bit 0, 2 for bit 5). With equal
* drivers bit 5 leads by about 1 ns and a mid-scale step glitches toward code 63.
Xshift_code0 CODE0 code0_high code0_low PD_H enable_high VDD VDDH VSS pa_dac_shifter drive=4
Xshift_code1 CODE1 code1_high code1_low PD_H enable_high VDD VDDH VSS pa_dac_shifter drive=2
Xshift_code2 CODE2 code2_high code2_low PD_H enable_high VDD VDDH VSS pa_dac_shifter drive=1
Xshift_code3 CODE3 code3_high code3_low PD_H enable_high VDD VDDH VSS pa_dac_shifter drive=0.6
Xshift_code4 CODE4 code4_high code4_low PD_H enable_high VDD VDDH VSS pa_dac_shifter drive=0.42
Xshift_code5 CODE5 code5_high code5_low PD_H enable_high VDD VDDH VSS pa_dac_shifter drive=0.42

* REFERENCE MIRROR
* Unit pfet 2 um x 1.5 um repeated by m (with the kit's mult, so that mismatch scales
* with the unit count): the kit bins by total width, so only identical units keep the ratios. ISTR diode 17 units, string base 17, trim bits
* 1 2 4 8, replica 2 feed 64. V_FS = 3 x (17 + trim)/17 x ISTR x R_string.
* Cascodes biased by the drop on resistor_bias hold every unit at the same V_SD.
Xresistor_bias mirror_gate ISTR VSS sky130_fd_pr__res_high_po_0p35 l=80 ; 80 kohm, 0.4 V
Xreference reference_drain mirror_gate VDDH VDDH sky130_fd_pr__pfet_g5v0d10v5 w=2 l=1.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=17 mult=17
Xreference_cascode mirror_gate ISTR reference_drain VDDH sky130_fd_pr__pfet_g5v0d10v5 w=34 l=1 ad=9.86 as=9.86 pd=68.58 ps=68.58
Xreference_off mirror_gate enable_high VDDH VDDH sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; power-down: mirror off

* STRING BASE
Xbase base_drain mirror_gate VDDH VDDH sky130_fd_pr__pfet_g5v0d10v5 w=2 l=1.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=17 mult=17
Xbase_cascode tap63 ISTR base_drain VDDH sky130_fd_pr__pfet_g5v0d10v5 w=34 l=1 ad=9.86 as=9.86 pd=68.58 ps=68.58

* TRIM STEERING
* Each bit goes to the string top when set and straight into replica 1 when clear,
* so replica 1 carries the same 32 units at every trim code.
Xtrim0_units trim0_source mirror_gate VDDH VDDH sky130_fd_pr__pfet_g5v0d10v5 w=2 l=1.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xtrim0_cascode trim0_drain ISTR trim0_source VDDH sky130_fd_pr__pfet_g5v0d10v5 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xtrim0_to_string trim0_drain trim0_low tap63 VDDH sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xtrim0_to_replica trim0_drain trim0_high VTR1 VDDH sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xtrim1_units trim1_source mirror_gate VDDH VDDH sky130_fd_pr__pfet_g5v0d10v5 w=2 l=1.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=2 mult=2
Xtrim1_cascode trim1_drain ISTR trim1_source VDDH sky130_fd_pr__pfet_g5v0d10v5 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xtrim1_to_string trim1_drain trim1_low tap63 VDDH sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xtrim1_to_replica trim1_drain trim1_high VTR1 VDDH sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xtrim2_units trim2_source mirror_gate VDDH VDDH sky130_fd_pr__pfet_g5v0d10v5 w=2 l=1.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=4 mult=4
Xtrim2_cascode trim2_drain ISTR trim2_source VDDH sky130_fd_pr__pfet_g5v0d10v5 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
Xtrim2_to_string trim2_drain trim2_low tap63 VDDH sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xtrim2_to_replica trim2_drain trim2_high VTR1 VDDH sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xtrim3_units trim3_source mirror_gate VDDH VDDH sky130_fd_pr__pfet_g5v0d10v5 w=2 l=1.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=8 mult=8
Xtrim3_cascode trim3_drain ISTR trim3_source VDDH sky130_fd_pr__pfet_g5v0d10v5 w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
Xtrim3_to_string trim3_drain trim3_low tap63 VDDH sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xtrim3_to_replica trim3_drain trim3_high VTR1 VDDH sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

* REPLICA 2 FEED
Xfeed feed_drain mirror_gate VDDH VDDH sky130_fd_pr__pfet_g5v0d10v5 w=2 l=1.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=64 mult=64
Xfeed_cascode VTR ISTR feed_drain VDDH sky130_fd_pr__pfet_g5v0d10v5 w=128 l=1 ad=37.12 as=37.12 pd=256.6 ps=256.6

* THRESHOLD REPLICAS
* Units of 80 um (8 x 10 um) at L 0.5, about 29 nA/um like the cascode at 0.1% of its peak.
* Replica 1 (A) 4 units, 9.4 uA; replica 2 (B) 8 units, 18.8 uA. Placed in one row as
* B A B B A B B A B B A B, common centroid. Each sits in its own isolated p-well, body on source.
Xreplica2_1 VTR VTR VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=80 l=0.5 nf=8 ad=11.6 as=14.5 pd=82.32 ps=102.9
Xreplica1_1 VTR1 VTR1 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=80 l=0.5 nf=8 ad=11.6 as=14.5 pd=82.32 ps=102.9
Xreplica2_2 VTR VTR VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=80 l=0.5 nf=8 ad=11.6 as=14.5 pd=82.32 ps=102.9
Xreplica2_3 VTR VTR VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=80 l=0.5 nf=8 ad=11.6 as=14.5 pd=82.32 ps=102.9
Xreplica1_2 VTR1 VTR1 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=80 l=0.5 nf=8 ad=11.6 as=14.5 pd=82.32 ps=102.9
Xreplica2_4 VTR VTR VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=80 l=0.5 nf=8 ad=11.6 as=14.5 pd=82.32 ps=102.9
Xreplica2_5 VTR VTR VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=80 l=0.5 nf=8 ad=11.6 as=14.5 pd=82.32 ps=102.9
Xreplica1_3 VTR1 VTR1 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=80 l=0.5 nf=8 ad=11.6 as=14.5 pd=82.32 ps=102.9
Xreplica2_6 VTR VTR VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=80 l=0.5 nf=8 ad=11.6 as=14.5 pd=82.32 ps=102.9
Xreplica2_7 VTR VTR VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=80 l=0.5 nf=8 ad=11.6 as=14.5 pd=82.32 ps=102.9
Xreplica1_4 VTR1 VTR1 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=80 l=0.5 nf=8 ad=11.6 as=14.5 pd=82.32 ps=102.9
Xreplica2_8 VTR VTR VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=80 l=0.5 nf=8 ad=11.6 as=14.5 pd=82.32 ps=102.9

* STRING
* written by spice/pa_dac_tree.py
* 63 segments of 661 ohm. R_REF in pa_bias is res_high_po_0p69, so V_FS tracks the
* resistor corner only as far as the two widths do. V_FS runs from 0.62 V to 1.17 V at tt,
* so trim 15 still reaches the cascode's knee on a part whose V_FS is 3 sigma low. The
* base stays at 17 units because replica 1 must carry 32.
Xsegment1 tap1 VTR1 VSS sky130_fd_pr__res_high_po_2p85 l=4.55
Xsegment2 tap2 tap1 VSS sky130_fd_pr__res_high_po_2p85 l=4.55
Xsegment3 tap3 tap2 VSS sky130_fd_pr__res_high_po_2p85 l=4.55
Xsegment4 tap4 tap3 VSS sky130_fd_pr__res_high_po_2p85 l=4.55
Xsegment5 tap5 tap4 VSS sky130_fd_pr__res_high_po_2p85 l=4.55
Xsegment6 tap6 tap5 VSS sky130_fd_pr__res_high_po_2p85 l=4.55
Xsegment7 tap7 tap6 VSS sky130_fd_pr__res_high_po_2p85 l=4.55
Xsegment8 tap8 tap7 VSS sky130_fd_pr__res_high_po_2p85 l=4.55
Xsegment9 tap9 tap8 VSS sky130_fd_pr__res_high_po_2p85 l=4.55
Xsegment10 tap10 tap9 VSS sky130_fd_pr__res_high_po_2p85 l=4.55
Xsegment11 tap11 tap10 VSS sky130_fd_pr__res_high_po_2p85 l=4.55
Xsegment12 tap12 tap11 VSS sky130_fd_pr__res_high_po_2p85 l=4.55
Xsegment13 tap13 tap12 VSS sky130_fd_pr__res_high_po_2p85 l=4.55
Xsegment14 tap14 tap13 VSS sky130_fd_pr__res_high_po_2p85 l=4.55
Xsegment15 tap15 tap14 VSS sky130_fd_pr__res_high_po_2p85 l=4.55
Xsegment16 tap16 tap15 VSS sky130_fd_pr__res_high_po_2p85 l=4.55
Xsegment17 tap17 tap16 VSS sky130_fd_pr__res_high_po_2p85 l=4.55
Xsegment18 tap18 tap17 VSS sky130_fd_pr__res_high_po_2p85 l=4.55
Xsegment19 tap19 tap18 VSS sky130_fd_pr__res_high_po_2p85 l=4.55
Xsegment20 tap20 tap19 VSS sky130_fd_pr__res_high_po_2p85 l=4.55
Xsegment21 tap21 tap20 VSS sky130_fd_pr__res_high_po_2p85 l=4.55
Xsegment22 tap22 tap21 VSS sky130_fd_pr__res_high_po_2p85 l=4.55
Xsegment23 tap23 tap22 VSS sky130_fd_pr__res_high_po_2p85 l=4.55
Xsegment24 tap24 tap23 VSS sky130_fd_pr__res_high_po_2p85 l=4.55
Xsegment25 tap25 tap24 VSS sky130_fd_pr__res_high_po_2p85 l=4.55
Xsegment26 tap26 tap25 VSS sky130_fd_pr__res_high_po_2p85 l=4.55
Xsegment27 tap27 tap26 VSS sky130_fd_pr__res_high_po_2p85 l=4.55
Xsegment28 tap28 tap27 VSS sky130_fd_pr__res_high_po_2p85 l=4.55
Xsegment29 tap29 tap28 VSS sky130_fd_pr__res_high_po_2p85 l=4.55
Xsegment30 tap30 tap29 VSS sky130_fd_pr__res_high_po_2p85 l=4.55
Xsegment31 tap31 tap30 VSS sky130_fd_pr__res_high_po_2p85 l=4.55
Xsegment32 tap32 tap31 VSS sky130_fd_pr__res_high_po_2p85 l=4.55
Xsegment33 tap33 tap32 VSS sky130_fd_pr__res_high_po_2p85 l=4.55
Xsegment34 tap34 tap33 VSS sky130_fd_pr__res_high_po_2p85 l=4.55
Xsegment35 tap35 tap34 VSS sky130_fd_pr__res_high_po_2p85 l=4.55
Xsegment36 tap36 tap35 VSS sky130_fd_pr__res_high_po_2p85 l=4.55
Xsegment37 tap37 tap36 VSS sky130_fd_pr__res_high_po_2p85 l=4.55
Xsegment38 tap38 tap37 VSS sky130_fd_pr__res_high_po_2p85 l=4.55
Xsegment39 tap39 tap38 VSS sky130_fd_pr__res_high_po_2p85 l=4.55
Xsegment40 tap40 tap39 VSS sky130_fd_pr__res_high_po_2p85 l=4.55
Xsegment41 tap41 tap40 VSS sky130_fd_pr__res_high_po_2p85 l=4.55
Xsegment42 tap42 tap41 VSS sky130_fd_pr__res_high_po_2p85 l=4.55
Xsegment43 tap43 tap42 VSS sky130_fd_pr__res_high_po_2p85 l=4.55
Xsegment44 tap44 tap43 VSS sky130_fd_pr__res_high_po_2p85 l=4.55
Xsegment45 tap45 tap44 VSS sky130_fd_pr__res_high_po_2p85 l=4.55
Xsegment46 tap46 tap45 VSS sky130_fd_pr__res_high_po_2p85 l=4.55
Xsegment47 tap47 tap46 VSS sky130_fd_pr__res_high_po_2p85 l=4.55
Xsegment48 tap48 tap47 VSS sky130_fd_pr__res_high_po_2p85 l=4.55
Xsegment49 tap49 tap48 VSS sky130_fd_pr__res_high_po_2p85 l=4.55
Xsegment50 tap50 tap49 VSS sky130_fd_pr__res_high_po_2p85 l=4.55
Xsegment51 tap51 tap50 VSS sky130_fd_pr__res_high_po_2p85 l=4.55
Xsegment52 tap52 tap51 VSS sky130_fd_pr__res_high_po_2p85 l=4.55
Xsegment53 tap53 tap52 VSS sky130_fd_pr__res_high_po_2p85 l=4.55
Xsegment54 tap54 tap53 VSS sky130_fd_pr__res_high_po_2p85 l=4.55
Xsegment55 tap55 tap54 VSS sky130_fd_pr__res_high_po_2p85 l=4.55
Xsegment56 tap56 tap55 VSS sky130_fd_pr__res_high_po_2p85 l=4.55
Xsegment57 tap57 tap56 VSS sky130_fd_pr__res_high_po_2p85 l=4.55
Xsegment58 tap58 tap57 VSS sky130_fd_pr__res_high_po_2p85 l=4.55
Xsegment59 tap59 tap58 VSS sky130_fd_pr__res_high_po_2p85 l=4.55
Xsegment60 tap60 tap59 VSS sky130_fd_pr__res_high_po_2p85 l=4.55
Xsegment61 tap61 tap60 VSS sky130_fd_pr__res_high_po_2p85 l=4.55
Xsegment62 tap62 tap61 VSS sky130_fd_pr__res_high_po_2p85 l=4.55
Xsegment63 tap63 tap62 VSS sky130_fd_pr__res_high_po_2p85 l=4.55

* SWITCH TREE
* NMOS switches with gates at VDDH: the top tap (about 1.2 V at ss_cold, trim 15) keeps
* over 0.3 V of overdrive, and the op-amp gate they feed draws no current.
Xpass0_0 VTR1 branch1_0 code0_low VSS pa_dac_pass
Xpass0_1 tap1 branch1_0 code0_high VSS pa_dac_pass
Xpass0_2 tap2 branch1_1 code0_low VSS pa_dac_pass
Xpass0_3 tap3 branch1_1 code0_high VSS pa_dac_pass
Xpass0_4 tap4 branch1_2 code0_low VSS pa_dac_pass
Xpass0_5 tap5 branch1_2 code0_high VSS pa_dac_pass
Xpass0_6 tap6 branch1_3 code0_low VSS pa_dac_pass
Xpass0_7 tap7 branch1_3 code0_high VSS pa_dac_pass
Xpass0_8 tap8 branch1_4 code0_low VSS pa_dac_pass
Xpass0_9 tap9 branch1_4 code0_high VSS pa_dac_pass
Xpass0_10 tap10 branch1_5 code0_low VSS pa_dac_pass
Xpass0_11 tap11 branch1_5 code0_high VSS pa_dac_pass
Xpass0_12 tap12 branch1_6 code0_low VSS pa_dac_pass
Xpass0_13 tap13 branch1_6 code0_high VSS pa_dac_pass
Xpass0_14 tap14 branch1_7 code0_low VSS pa_dac_pass
Xpass0_15 tap15 branch1_7 code0_high VSS pa_dac_pass
Xpass0_16 tap16 branch1_8 code0_low VSS pa_dac_pass
Xpass0_17 tap17 branch1_8 code0_high VSS pa_dac_pass
Xpass0_18 tap18 branch1_9 code0_low VSS pa_dac_pass
Xpass0_19 tap19 branch1_9 code0_high VSS pa_dac_pass
Xpass0_20 tap20 branch1_10 code0_low VSS pa_dac_pass
Xpass0_21 tap21 branch1_10 code0_high VSS pa_dac_pass
Xpass0_22 tap22 branch1_11 code0_low VSS pa_dac_pass
Xpass0_23 tap23 branch1_11 code0_high VSS pa_dac_pass
Xpass0_24 tap24 branch1_12 code0_low VSS pa_dac_pass
Xpass0_25 tap25 branch1_12 code0_high VSS pa_dac_pass
Xpass0_26 tap26 branch1_13 code0_low VSS pa_dac_pass
Xpass0_27 tap27 branch1_13 code0_high VSS pa_dac_pass
Xpass0_28 tap28 branch1_14 code0_low VSS pa_dac_pass
Xpass0_29 tap29 branch1_14 code0_high VSS pa_dac_pass
Xpass0_30 tap30 branch1_15 code0_low VSS pa_dac_pass
Xpass0_31 tap31 branch1_15 code0_high VSS pa_dac_pass
Xpass0_32 tap32 branch1_16 code0_low VSS pa_dac_pass
Xpass0_33 tap33 branch1_16 code0_high VSS pa_dac_pass
Xpass0_34 tap34 branch1_17 code0_low VSS pa_dac_pass
Xpass0_35 tap35 branch1_17 code0_high VSS pa_dac_pass
Xpass0_36 tap36 branch1_18 code0_low VSS pa_dac_pass
Xpass0_37 tap37 branch1_18 code0_high VSS pa_dac_pass
Xpass0_38 tap38 branch1_19 code0_low VSS pa_dac_pass
Xpass0_39 tap39 branch1_19 code0_high VSS pa_dac_pass
Xpass0_40 tap40 branch1_20 code0_low VSS pa_dac_pass
Xpass0_41 tap41 branch1_20 code0_high VSS pa_dac_pass
Xpass0_42 tap42 branch1_21 code0_low VSS pa_dac_pass
Xpass0_43 tap43 branch1_21 code0_high VSS pa_dac_pass
Xpass0_44 tap44 branch1_22 code0_low VSS pa_dac_pass
Xpass0_45 tap45 branch1_22 code0_high VSS pa_dac_pass
Xpass0_46 tap46 branch1_23 code0_low VSS pa_dac_pass
Xpass0_47 tap47 branch1_23 code0_high VSS pa_dac_pass
Xpass0_48 tap48 branch1_24 code0_low VSS pa_dac_pass
Xpass0_49 tap49 branch1_24 code0_high VSS pa_dac_pass
Xpass0_50 tap50 branch1_25 code0_low VSS pa_dac_pass
Xpass0_51 tap51 branch1_25 code0_high VSS pa_dac_pass
Xpass0_52 tap52 branch1_26 code0_low VSS pa_dac_pass
Xpass0_53 tap53 branch1_26 code0_high VSS pa_dac_pass
Xpass0_54 tap54 branch1_27 code0_low VSS pa_dac_pass
Xpass0_55 tap55 branch1_27 code0_high VSS pa_dac_pass
Xpass0_56 tap56 branch1_28 code0_low VSS pa_dac_pass
Xpass0_57 tap57 branch1_28 code0_high VSS pa_dac_pass
Xpass0_58 tap58 branch1_29 code0_low VSS pa_dac_pass
Xpass0_59 tap59 branch1_29 code0_high VSS pa_dac_pass
Xpass0_60 tap60 branch1_30 code0_low VSS pa_dac_pass
Xpass0_61 tap61 branch1_30 code0_high VSS pa_dac_pass
Xpass0_62 tap62 branch1_31 code0_low VSS pa_dac_pass
Xpass0_63 tap63 branch1_31 code0_high VSS pa_dac_pass

Xpass1_0 branch1_0 branch2_0 code1_low VSS pa_dac_pass
Xpass1_1 branch1_1 branch2_0 code1_high VSS pa_dac_pass
Xpass1_2 branch1_2 branch2_1 code1_low VSS pa_dac_pass
Xpass1_3 branch1_3 branch2_1 code1_high VSS pa_dac_pass
Xpass1_4 branch1_4 branch2_2 code1_low VSS pa_dac_pass
Xpass1_5 branch1_5 branch2_2 code1_high VSS pa_dac_pass
Xpass1_6 branch1_6 branch2_3 code1_low VSS pa_dac_pass
Xpass1_7 branch1_7 branch2_3 code1_high VSS pa_dac_pass
Xpass1_8 branch1_8 branch2_4 code1_low VSS pa_dac_pass
Xpass1_9 branch1_9 branch2_4 code1_high VSS pa_dac_pass
Xpass1_10 branch1_10 branch2_5 code1_low VSS pa_dac_pass
Xpass1_11 branch1_11 branch2_5 code1_high VSS pa_dac_pass
Xpass1_12 branch1_12 branch2_6 code1_low VSS pa_dac_pass
Xpass1_13 branch1_13 branch2_6 code1_high VSS pa_dac_pass
Xpass1_14 branch1_14 branch2_7 code1_low VSS pa_dac_pass
Xpass1_15 branch1_15 branch2_7 code1_high VSS pa_dac_pass
Xpass1_16 branch1_16 branch2_8 code1_low VSS pa_dac_pass
Xpass1_17 branch1_17 branch2_8 code1_high VSS pa_dac_pass
Xpass1_18 branch1_18 branch2_9 code1_low VSS pa_dac_pass
Xpass1_19 branch1_19 branch2_9 code1_high VSS pa_dac_pass
Xpass1_20 branch1_20 branch2_10 code1_low VSS pa_dac_pass
Xpass1_21 branch1_21 branch2_10 code1_high VSS pa_dac_pass
Xpass1_22 branch1_22 branch2_11 code1_low VSS pa_dac_pass
Xpass1_23 branch1_23 branch2_11 code1_high VSS pa_dac_pass
Xpass1_24 branch1_24 branch2_12 code1_low VSS pa_dac_pass
Xpass1_25 branch1_25 branch2_12 code1_high VSS pa_dac_pass
Xpass1_26 branch1_26 branch2_13 code1_low VSS pa_dac_pass
Xpass1_27 branch1_27 branch2_13 code1_high VSS pa_dac_pass
Xpass1_28 branch1_28 branch2_14 code1_low VSS pa_dac_pass
Xpass1_29 branch1_29 branch2_14 code1_high VSS pa_dac_pass
Xpass1_30 branch1_30 branch2_15 code1_low VSS pa_dac_pass
Xpass1_31 branch1_31 branch2_15 code1_high VSS pa_dac_pass

Xpass2_0 branch2_0 branch3_0 code2_low VSS pa_dac_pass
Xpass2_1 branch2_1 branch3_0 code2_high VSS pa_dac_pass
Xpass2_2 branch2_2 branch3_1 code2_low VSS pa_dac_pass
Xpass2_3 branch2_3 branch3_1 code2_high VSS pa_dac_pass
Xpass2_4 branch2_4 branch3_2 code2_low VSS pa_dac_pass
Xpass2_5 branch2_5 branch3_2 code2_high VSS pa_dac_pass
Xpass2_6 branch2_6 branch3_3 code2_low VSS pa_dac_pass
Xpass2_7 branch2_7 branch3_3 code2_high VSS pa_dac_pass
Xpass2_8 branch2_8 branch3_4 code2_low VSS pa_dac_pass
Xpass2_9 branch2_9 branch3_4 code2_high VSS pa_dac_pass
Xpass2_10 branch2_10 branch3_5 code2_low VSS pa_dac_pass
Xpass2_11 branch2_11 branch3_5 code2_high VSS pa_dac_pass
Xpass2_12 branch2_12 branch3_6 code2_low VSS pa_dac_pass
Xpass2_13 branch2_13 branch3_6 code2_high VSS pa_dac_pass
Xpass2_14 branch2_14 branch3_7 code2_low VSS pa_dac_pass
Xpass2_15 branch2_15 branch3_7 code2_high VSS pa_dac_pass

Xpass3_0 branch3_0 branch4_0 code3_low VSS pa_dac_pass
Xpass3_1 branch3_1 branch4_0 code3_high VSS pa_dac_pass
Xpass3_2 branch3_2 branch4_1 code3_low VSS pa_dac_pass
Xpass3_3 branch3_3 branch4_1 code3_high VSS pa_dac_pass
Xpass3_4 branch3_4 branch4_2 code3_low VSS pa_dac_pass
Xpass3_5 branch3_5 branch4_2 code3_high VSS pa_dac_pass
Xpass3_6 branch3_6 branch4_3 code3_low VSS pa_dac_pass
Xpass3_7 branch3_7 branch4_3 code3_high VSS pa_dac_pass

Xpass4_0 branch4_0 branch5_0 code4_low VSS pa_dac_pass
Xpass4_1 branch4_1 branch5_0 code4_high VSS pa_dac_pass
Xpass4_2 branch4_2 branch5_1 code4_low VSS pa_dac_pass
Xpass4_3 branch4_3 branch5_1 code4_high VSS pa_dac_pass

Xpass5_0 branch5_0 VDAC code5_low VSS pa_dac_pass
Xpass5_1 branch5_1 VDAC code5_high VSS pa_dac_pass

* WIRE LOADS
Cwire_vdac VDAC VSS 30f ; route to the op-amp input
Cwire_vtr VTR VSS 30f ; route to the op-amp divider
Cwire_top tap63 VSS 10f
.ends pa_dac

.subckt pa_dac_shifter IN Q QB FORCE ENABLE VDD VDDH VSS drive=1
* VDD SIDE
Xinput_n in_b IN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xinput_p in_b IN VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xbuffer_n in_buffered in_b VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xbuffer_p in_buffered in_b VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* CROSS-COUPLED LATCH
Xset_n side_b in_buffered set_tail VSS sky130_fd_pr__nfet_g5v0d10v5 w=6 l=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58 ; stack beats latch pfet at VDD 1.62 V
Xenable_n set_tail ENABLE VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=6 l=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58
Xreset_n side_a in_b VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=6 l=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58
Xforce_n side_a FORCE VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; holds Q low, set branch opened
Xlatch_a side_a side_b VDDH VDDH sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xlatch_b side_b side_a VDDH VDDH sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

* OUTPUT DRIVERS
Xtrue_n Q side_b VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w={drive} l=0.5 ad={0.29*drive} as={0.29*drive} pd={2*drive+0.58} ps={2*drive+0.58}
Xtrue_p Q side_b VDDH VDDH sky130_fd_pr__pfet_g5v0d10v5 w={2*drive} l=0.5 ad={0.58*drive} as={0.58*drive} pd={4*drive+0.58} ps={4*drive+0.58}
Xcomplement_n QB side_a VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w={drive} l=0.5 ad={0.29*drive} as={0.29*drive} pd={2*drive+0.58} ps={2*drive+0.58}
Xcomplement_p QB side_a VDDH VDDH sky130_fd_pr__pfet_g5v0d10v5 w={2*drive} l=0.5 ad={0.58*drive} as={0.58*drive} pd={4*drive+0.58} ps={4*drive+0.58}
.ends pa_dac_shifter

.subckt pa_dac_pass A B ON VSS
Xn A ON B VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends pa_dac_pass
