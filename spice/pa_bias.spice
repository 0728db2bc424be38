.subckt pa_bias PD_H IBIAS ISTR VDDH VSS

* BETA MULTIPLIER
* Weak inversion, K = 8: about 1 uA with n V_T ln(K) across the degeneration (PTAT).
Xunit_mirror unit_top bias_ptat VDDH VDDH sky130_fd_pr__pfet_g5v0d10v5 w=8 l=4 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
Xunit_cascode gate cascode_pmos unit_top VDDH sky130_fd_pr__pfet_g5v0d10v5 w=8 l=1 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
Xwide_mirror wide_top bias_ptat VDDH VDDH sky130_fd_pr__pfet_g5v0d10v5 w=8 l=4 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
Xwide_cascode bias_ptat cascode_pmos wide_top VDDH sky130_fd_pr__pfet_g5v0d10v5 w=8 l=1 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
Xunit gate gate VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=30 l=1 nf=3 ad=8.7 as=8.7 pd=35.8 ps=35.8
Xwide_cascode_nmos bias_ptat cascode_nmos wide_drain VSS sky130_fd_pr__nfet_g5v0d10v5 w=20 l=1 nf=2 ad=5.8 as=5.8 pd=25.8 ps=25.8
Xwide wide_drain gate degeneration VSS sky130_fd_pr__nfet_g5v0d10v5 w=240 l=1 nf=24 ad=69.6 as=69.6 pd=245.8 ps=245.8
Xdegeneration degeneration VSS VSS sky130_fd_pr__res_high_po_0p69 l=172 ; about 82 kohm, sets the PTAT share
Xwire_gate gate VSS sky130_fd_pr__cap_mim_m3_1 w=3 l=3 ; wire load estimate

* VGS OVER R
* Xsense copies the unit device at the same current, the follower puts its V_GS across Xvgs.
Xcopy_mirror copy_top bias_ptat VDDH VDDH sky130_fd_pr__pfet_g5v0d10v5 w=8 l=4 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
Xcopy_cascode follower_gate cascode_pmos copy_top VDDH sky130_fd_pr__pfet_g5v0d10v5 w=8 l=1 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
Xsense follower_gate vgs VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=30 l=1 nf=3 ad=8.7 as=8.7 pd=35.8 ps=35.8
Xfollower bias_vgs follower_gate vgs VSS sky130_fd_pr__nfet_g5v0d10v5 w=20 l=1 nf=2 ad=5.8 as=5.8 pd=25.8 ps=25.8
Xvgs vgs VSS VSS sky130_fd_pr__res_high_po_0p69 l=1494 ; about 710 kohm, sets the CTAT share
Xvgs_mirror vgs_top bias_vgs VDDH VDDH sky130_fd_pr__pfet_g5v0d10v5 w=8 l=4 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
Xvgs_cascode bias_vgs cascode_pmos vgs_top VDDH sky130_fd_pr__pfet_g5v0d10v5 w=8 l=1 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
Xloop_compensation follower_gate VSS sky130_fd_pr__cap_mim_m3_1 w=12 l=12 ; 0.3 pF, phase margin above 74 deg

* CASCODE BIAS
* The thick PMOS in weak inversion moves its current by about 2% per 0.5 V of V_SD, which gave
* 3% of ISTR over VDDH = 3.0 to 3.6 V. The cascode gates hang on resistors rather than on the core,
* because a core-fed cascode bias stalled the start-up at ss_cold.
Xcascode_diode cascode_pmos cascode_pmos VDDH VDDH sky130_fd_pr__pfet_g5v0d10v5 w=0.5 l=8 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
Xcascode_load cascode_pmos cascode_switch VSS sky130_fd_pr__res_high_po_0p35 l=1000
Xcascode_enable cascode_switch enable VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xcascode_nmos_enable cascode_nmos_top PD_H VDDH VDDH sky130_fd_pr__pfet_g5v0d10v5 w=1 l=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xcascode_nmos_load cascode_nmos_top cascode_nmos VSS sky130_fd_pr__res_high_po_0p35 l=1500
Xcascode_nmos_upper cascode_nmos cascode_nmos cascode_nmos_mid VSS sky130_fd_pr__nfet_g5v0d10v5 w=20 l=1 nf=2 ad=5.8 as=5.8 pd=25.8 ps=25.8
Xcascode_nmos_lower cascode_nmos_mid cascode_nmos_mid VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=20 l=1 nf=2 ad=5.8 as=5.8 pd=25.8 ps=25.8

* SUM
* Two PTAT units plus three VGS units give V_REF = ISTR x R_REF flat in temperature.
Xsum_ptat sum_ptat_top bias_ptat VDDH VDDH sky130_fd_pr__pfet_g5v0d10v5 w=16 l=4 nf=2 ad=4.64 as=4.64 pd=20.64 ps=20.64
Xsum_ptat_cascode sum cascode_pmos sum_ptat_top VDDH sky130_fd_pr__pfet_g5v0d10v5 w=16 l=1 nf=2 ad=4.64 as=4.64 pd=20.64 ps=20.64
Xsum_vgs sum_vgs_top bias_vgs VDDH VDDH sky130_fd_pr__pfet_g5v0d10v5 w=24 l=4 nf=3 ad=6.96 as=6.96 pd=28.64 ps=28.64
Xsum_vgs_cascode sum cascode_pmos sum_vgs_top VDDH sky130_fd_pr__pfet_g5v0d10v5 w=24 l=1 nf=3 ad=6.96 as=6.96 pd=28.64 ps=28.64
Xsum sum sum VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=16 l=8 nf=2 ad=4.64 as=4.64 pd=20.64 ps=20.64

* OUTPUTS
Xistr ISTR sum VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=16 l=8 nf=2 ad=4.64 as=4.64 pd=20.64 ps=20.64
Xibias IBIAS sum VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=16 l=8 nf=2 ad=4.64 as=4.64 pd=20.64 ps=20.64

* START-UP
* About 0.5 uA pull-up; injection stops once the summed current is up, not when the core alone is.
Xstart_pullup1 pullup1 PD_H VDDH VDDH sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
Xstart_pullup2 pullup2 PD_H pullup1 VDDH sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
Xstart_pullup3 start PD_H pullup2 VDDH sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
Xstart_sense start sum VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=8 l=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
Xstart_inject bias_ptat start gate VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* POWER-DOWN
Xinverter_p enable PD_H VDDH VDDH sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xinverter_n enable PD_H VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xclamp_ptat bias_ptat enable VDDH VDDH sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xclamp_vgs bias_vgs enable VDDH VDDH sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xclamp_cascode_pmos cascode_pmos enable VDDH VDDH sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xclamp_cascode_nmos cascode_nmos PD_H VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xclamp_gate gate PD_H VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xclamp_follower follower_gate PD_H VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xclamp_sum sum PD_H VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xclamp_start start PD_H VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

.ends
