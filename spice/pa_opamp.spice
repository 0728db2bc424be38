.subckt pa_opamp VDAC VTR VSENSE VCASC IBIAS PD_H VDDH VSS

* BIAS MIRROR
* Unit of 5 uA: W/L = 10 keeps the overdrive near 0.15 V for the tail at VDAC = 1.5 V, VDDH = 3.0 V.
Xbias IBIAS IBIAS VDDH VDDH sky130_fd_pr__pfet_g5v0d10v5 w=10 l=1 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
Xtail tail IBIAS VDDH VDDH sky130_fd_pr__pfet_g5v0d10v5 w=40 l=1 nf=4 ad=11.6 as=11.6 pd=45.8 ps=45.8 ; 20 uA

* INPUT PAIR
* Wells on the tail; weak inversion keeps V_SG below 1.2 V at ss_cold.
Xfeedback mirror feedback tail tail sky130_fd_pr__pfet_g5v0d10v5 w=240 l=4 nf=24 ad=69.6 as=69.6 pd=251.6 ps=251.6
Xdac first_stage VDAC tail tail sky130_fd_pr__pfet_g5v0d10v5 w=240 l=4 nf=24 ad=69.6 as=69.6 pd=251.6 ps=251.6
Xmirror mirror mirror VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=80 l=8 nf=8 ad=23.2 as=23.2 pd=91.6 ps=91.6
Xmirror_out first_stage mirror VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=80 l=8 nf=8 ad=23.2 as=23.2 pd=91.6 ps=91.6
Xwire_first first_stage VSS sky130_fd_pr__cap_mim_m3_1 w=3 l=3 ; wire load estimate

* OUTPUT STAGE
* Class A, 120 uA: 37 uA into C_dec at 0.75 V/us plus margin; gm2 about 1.7 to 2.3 mS puts gm2/C_L above 3 UGB.
Xsource output IBIAS VDDH VDDH sky130_fd_pr__pfet_g5v0d10v5 w=240 l=1 nf=24 ad=69.6 as=69.6 pd=245.8 ps=245.8
Xsink output first_stage VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=240 l=1 nf=24 ad=69.6 as=69.6 pd=245.8 ps=245.8 ; density of Xmirror_out

* SLEW CLAMP
* While the output slews up from a clamped VCASC, the first stage would pull the sink gate to VSS
* and the loop would overshoot by 0.3 V on recovery. The follower holds that gate about 0.3 V
* below its operating point instead. It carries about 30 nA in normal operation.
Xstack_source stack_top IBIAS VDDH VDDH sky130_fd_pr__pfet_g5v0d10v5 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; 1 uA
Xstack_upper stack_top stack_top stack_mid VSS sky130_fd_pr__nfet_g5v0d10v5 w=40 l=1 nf=4 ad=11.6 as=11.6 pd=45.8 ps=45.8
Xstack_lower stack_mid stack_mid VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=40 l=1 nf=4 ad=11.6 as=11.6 pd=45.8 ps=45.8
Xslew_clamp VDDH stack_top first_stage VSS sky130_fd_pr__nfet_g5v0d10v5 w=20 l=1 nf=2 ad=5.8 as=5.8 pd=25.8 ps=25.8

* MILLER COMPENSATION
* About 10 kohm: the left-half-plane zero near 2.5 MHz sits on the output pole (sink gm over
* C_dec), for about 8 deg more margin than 5 kohm.
Xzero first_stage miller VSS sky130_fd_pr__res_high_po_1p41 l=40
Xmiller miller output sky130_fd_pr__cap_mim_m3_1 w=59 l=59 ; 7 pF

* ISOLATION
* About 180 ohm: keeps the C_dec ripple current out of the output stage; its pole with C_dec (about 10 MHz) is inside the loop.
Xisolation output VCASC VSS sky130_fd_pr__res_high_po w=5 l=1.5

* FEEDBACK DIVIDER
* 2R : R with R = 330 kohm, so G = 3 and under 2 uA into VTR at VCASC - VTR = 1.5 V.
Xdivider_top1 VSENSE divider_mid VSS sky130_fd_pr__res_high_po_0p69 l=693
Xdivider_top2 divider_mid feedback VSS sky130_fd_pr__res_high_po_0p69 l=693
Xdivider_bottom feedback VTR VSS sky130_fd_pr__res_high_po_0p69 l=693
* The capacitors repeat the divider's 2:1: 0.39 pF on top against 0.2 pF plus about half the
* pair's 1.4 pF gate below, so the divider stays flat in frequency. A top capacitor alone large
* enough for the margin (0.51 pF) put its zero, 1/(2 pi 2R C), below the unity-gain frequency,
* and the closed loop turned it into a pole: a 0.4 us tail that cost 0.9 us of wake-up.
Xforward VSENSE feedback sky130_fd_pr__cap_mim_m3_1 w=14 l=14
Xbackward feedback VTR sky130_fd_pr__cap_mim_m3_1 w=10 l=10
Xwire_feedback feedback VSS sky130_fd_pr__cap_mim_m3_1 w=3 l=3 ; wire load estimate

* POWER-DOWN
Xinverter_p enable PD_H VDDH VDDH sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xinverter_n enable PD_H VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xclamp_bias IBIAS enable VDDH VDDH sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xclamp_first first_stage PD_H VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xclamp_mirror mirror PD_H VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xclamp_stack stack_top PD_H VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

.ends
