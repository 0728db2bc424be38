* pa_ovp: drain-gate overvoltage detector of the cascode
* OVP (VDD level) is high while max(DRAIN) - VCASC exceeds about 5.3 V, low in power-down.
.subckt pa_ovp DRAIN VCASC PD_H OVP VDD VDDH VSS

* DRAIN DIVIDER
* Compensated, ratio 2/9: 1 MIM unit over 3 for the swing, 7 resistor units over 2 for DC.
* The tap's gate and wire loads sit in the lower arm, so the MIM ratio is 1:3 and the resistor
* ratio 7:2. Unit resistor 0.35 x 20 um, about 19.5 kohm. DRAIN load about 30 fF.
XC1 DRAIN tap_d sky130_fd_pr__cap_mim_m3_1 w=4 l=4 ; 34.4 fF
XC2A tap_d VSS sky130_fd_pr__cap_mim_m3_1 w=4 l=4
XC2B tap_d VSS sky130_fd_pr__cap_mim_m3_1 w=4 l=4
XC2C tap_d VSS sky130_fd_pr__cap_mim_m3_1 w=4 l=4
XRD1 DRAIN rd1 VSS sky130_fd_pr__res_high_po_0p35 l=20
XRD2 rd1 rd2 VSS sky130_fd_pr__res_high_po_0p35 l=20
XRD3 rd2 rd3 VSS sky130_fd_pr__res_high_po_0p35 l=20
XRD4 rd3 rd4 VSS sky130_fd_pr__res_high_po_0p35 l=20
XRD5 rd4 rd5 VSS sky130_fd_pr__res_high_po_0p35 l=20
XRD6 rd5 rd6 VSS sky130_fd_pr__res_high_po_0p35 l=20
XRD7 rd6 tap_d VSS sky130_fd_pr__res_high_po_0p35 l=20
XRD8 tap_d rd8 VSS sky130_fd_pr__res_high_po_0p35 l=20
XRD9 rd8 foot_d VSS sky130_fd_pr__res_high_po_0p35 l=20
* open in power-down: the divider's 11 uA from the board's VDD stops
XSWD foot_d enable VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=10 l=0.5 nf=2 ad=2.9 as=2.9 pd=11.74 ps=11.74
XWDR DRAIN VSS sky130_fd_pr__cap_mim_m3_1 w=1 l=1 ; wire load estimate
XWTD tap_d VSS sky130_fd_pr__cap_mim_m3_1 w=1 l=1 ; wire load estimate

* VCASC DIVIDER
* The same unit and ratio, doubled (14 over 4), so that the threshold current stays near 20 uA.
* The filter capacitor averages the 915 MHz ripple (tau about 12 ns).
XRC1 VCASC rc1 VSS sky130_fd_pr__res_high_po_0p35 l=20
XRC2 rc1 rc2 VSS sky130_fd_pr__res_high_po_0p35 l=20
XRC3 rc2 rc3 VSS sky130_fd_pr__res_high_po_0p35 l=20
XRC4 rc3 rc4 VSS sky130_fd_pr__res_high_po_0p35 l=20
XRC5 rc4 rc5 VSS sky130_fd_pr__res_high_po_0p35 l=20
XRC6 rc5 rc6 VSS sky130_fd_pr__res_high_po_0p35 l=20
XRC7 rc6 rc7 VSS sky130_fd_pr__res_high_po_0p35 l=20
XRC8 rc7 rc8 VSS sky130_fd_pr__res_high_po_0p35 l=20
XRC9 rc8 rc9 VSS sky130_fd_pr__res_high_po_0p35 l=20
XRC10 rc9 rc10 VSS sky130_fd_pr__res_high_po_0p35 l=20
XRC11 rc10 rc11 VSS sky130_fd_pr__res_high_po_0p35 l=20
XRC12 rc11 rc12 VSS sky130_fd_pr__res_high_po_0p35 l=20
XRC13 rc12 rc13 VSS sky130_fd_pr__res_high_po_0p35 l=20
XRC14 rc13 tap_c VSS sky130_fd_pr__res_high_po_0p35 l=20
XRC15 tap_c rc15 VSS sky130_fd_pr__res_high_po_0p35 l=20
XRC16 rc15 rc16 VSS sky130_fd_pr__res_high_po_0p35 l=20
XRC17 rc16 rc17 VSS sky130_fd_pr__res_high_po_0p35 l=20
XRC18 rc17 foot_c VSS sky130_fd_pr__res_high_po_0p35 l=20
XSWC foot_c enable VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=10 l=0.5 nf=2 ad=2.9 as=2.9 pd=11.74 ps=11.74
XCF tap_c VSS sky130_fd_pr__cap_mim_m3_1 w=10 l=10 ; 0.2 pF

* BANDGAP CURRENT
* I = V_EB/R_C + V_T ln(8)/R_P with R_C = 12 units and R_P = 2 units, about 6 uA a branch:
* V_EB's fall and V_T's rise nearly cancel in I times the tap's resistance, and the trip moves
* 12 mV of drain-gate peak from ss_cold to ss_hot (ovp bench).
* The matched NMOS pair holds both emitter nodes equal; 320 um2 each for under 1 mV of offset.
XQA VSS VSS src_a sky130_fd_pr__pnp_05v5_W3p40L3p40
XQB1 VSS VSS emit_b sky130_fd_pr__pnp_05v5_W3p40L3p40
XQB2 VSS VSS emit_b sky130_fd_pr__pnp_05v5_W3p40L3p40
XQB3 VSS VSS emit_b sky130_fd_pr__pnp_05v5_W3p40L3p40
XQB4 VSS VSS emit_b sky130_fd_pr__pnp_05v5_W3p40L3p40
XQB5 VSS VSS emit_b sky130_fd_pr__pnp_05v5_W3p40L3p40
XQB6 VSS VSS emit_b sky130_fd_pr__pnp_05v5_W3p40L3p40
XQB7 VSS VSS emit_b sky130_fd_pr__pnp_05v5_W3p40L3p40
XQB8 VSS VSS emit_b sky130_fd_pr__pnp_05v5_W3p40L3p40
XRP1 src_b rp1 VSS sky130_fd_pr__res_high_po_0p35 l=20
XRP2 rp1 emit_b VSS sky130_fd_pr__res_high_po_0p35 l=20
XRCA1 src_a rca1 VSS sky130_fd_pr__res_high_po_0p35 l=20
XRCA2 rca1 rca2 VSS sky130_fd_pr__res_high_po_0p35 l=20
XRCA3 rca2 rca3 VSS sky130_fd_pr__res_high_po_0p35 l=20
XRCA4 rca3 rca4 VSS sky130_fd_pr__res_high_po_0p35 l=20
XRCA5 rca4 rca5 VSS sky130_fd_pr__res_high_po_0p35 l=20
XRCA6 rca5 rca6 VSS sky130_fd_pr__res_high_po_0p35 l=20
XRCA7 rca6 rca7 VSS sky130_fd_pr__res_high_po_0p35 l=20
XRCA8 rca7 rca8 VSS sky130_fd_pr__res_high_po_0p35 l=20
XRCA9 rca8 rca9 VSS sky130_fd_pr__res_high_po_0p35 l=20
XRCA10 rca9 rca10 VSS sky130_fd_pr__res_high_po_0p35 l=20
XRCA11 rca10 rca11 VSS sky130_fd_pr__res_high_po_0p35 l=20
XRCA12 rca11 VSS VSS sky130_fd_pr__res_high_po_0p35 l=20
XRCB1 src_b rcb1 VSS sky130_fd_pr__res_high_po_0p35 l=20
XRCB2 rcb1 rcb2 VSS sky130_fd_pr__res_high_po_0p35 l=20
XRCB3 rcb2 rcb3 VSS sky130_fd_pr__res_high_po_0p35 l=20
XRCB4 rcb3 rcb4 VSS sky130_fd_pr__res_high_po_0p35 l=20
XRCB5 rcb4 rcb5 VSS sky130_fd_pr__res_high_po_0p35 l=20
XRCB6 rcb5 rcb6 VSS sky130_fd_pr__res_high_po_0p35 l=20
XRCB7 rcb6 rcb7 VSS sky130_fd_pr__res_high_po_0p35 l=20
XRCB8 rcb7 rcb8 VSS sky130_fd_pr__res_high_po_0p35 l=20
XRCB9 rcb8 rcb9 VSS sky130_fd_pr__res_high_po_0p35 l=20
XRCB10 rcb9 rcb10 VSS sky130_fd_pr__res_high_po_0p35 l=20
XRCB11 rcb10 rcb11 VSS sky130_fd_pr__res_high_po_0p35 l=20
XRCB12 rcb11 VSS VSS sky130_fd_pr__res_high_po_0p35 l=20
XNA gate_n gate_n src_a VSS sky130_fd_pr__nfet_g5v0d10v5 w=40 l=8 nf=4 ad=11.6 as=11.6 pd=41.74 ps=41.74
XNB gate_p gate_n src_b VSS sky130_fd_pr__nfet_g5v0d10v5 w=40 l=8 nf=4 ad=11.6 as=11.6 pd=41.74 ps=41.74
* PMOS fingers 5 x 10 um at about 0.75 uA: 0.35 V of overdrive keeps the mirrors' gm/I low.
* XPB's threshold sets both the loop's A/B ratio and the mirror into the threshold, so its area
* decides the trip's spread: at 5 x 5 um fingers 30 samples at ff_hot spread with 92 mV of
* sigma in drain-gate peak, at 5 x 10 um 54 mV (the same seeds).
* Cascoded, low-voltage style: without them the tap's threshold moved 50 mV/V with VDDH.
XPA casc_a gate_p VDDH VDDH sky130_fd_pr__pfet_g5v0d10v5 w=40 l=10 nf=8 ad=11.6 as=11.6 pd=43.48 ps=43.48
* a tenth more on the A side: with the PNPs off both branches are alike and the loop gain would
* be 1, a continuum of states that stalled start-up at a third of the current; at 1.1 the loop
* climbs until the PNPs conduct
XPA_EXTRA casc_a gate_p VDDH VDDH sky130_fd_pr__pfet_g5v0d10v5 w=20 l=10 nf=4 ad=5.8 as=5.8 pd=23.48 ps=23.48
XPAC gate_n casc casc_a VDDH sky130_fd_pr__pfet_g5v0d10v5 w=20 l=1 nf=4 ad=5.8 as=5.8 pd=21.74 ps=21.74
XPB casc_b gate_p VDDH VDDH sky130_fd_pr__pfet_g5v0d10v5 w=40 l=10 nf=8 ad=11.6 as=11.6 pd=43.48 ps=43.48
XPBC gate_p casc casc_b VDDH sky130_fd_pr__pfet_g5v0d10v5 w=20 l=1 nf=4 ad=5.8 as=5.8 pd=21.74 ps=21.74
* cascode gate about V_T + 0.9 V below VDDH: 2.45 times the mirrors' overdrive (W/L 0.55 at
* about 5 uA) leaves 0.5 V across them; 200 kohm, so that it settles in about 50 ns
XPCD casc casc VDDH VDDH sky130_fd_pr__pfet_g5v0d10v5 w=3 l=5.5 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
XRCD casc casc_foot VSS sky130_fd_pr__res_high_po_0p35 l=215 ; about 200 kohm
XSWK casc_foot enable VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* THRESHOLD
* 26 fingers of 4.96 x 10 um over 8 of 5 x 10 um: about 19 uA into the VCASC tap, about 1.16 V
* over its 61 kohm. The width centres the trip between the corners' ends: 4.92 um fingers gave
* 5.10 V at ss_hot and 5.32 V at ff_hot; 4.97 um, 5.16 and 5.36 V
XPT casc_t gate_p VDDH VDDH sky130_fd_pr__pfet_g5v0d10v5 w=128.9 l=10 nf=26 ad=37.38 as=37.38 pd=135.8 ps=135.8
XPTC tap_c casc casc_t VDDH sky130_fd_pr__pfet_g5v0d10v5 w=64.6 l=1 nf=13 ad=18.56 as=18.56 pd=68.06 ps=68.06

* PEAK DETECTOR AND REPLICA
* The follower charges the hold capacitor at the tap's peaks; the bleed (one finger, about 0.7 uA,
* into 0.13 pF and about 0.1 pF of the comparator's gates, near 3 mV/ns) releases it within a clock or two. The
* replica carries 12 times the bleed, the ratio of the follower's peak to mean current, so that
* its V_GS matches the follower's at the peak. W/L = 16 keeps both near weak inversion, where that
* ratio barely moves with process and temperature; at W/L = 1 they sat in strong inversion and the
* replica missed by -61 to +9 mV over the corners.
XFOL fol_drain tap_d hold VSS sky130_fd_pr__nfet_g5v0d10v5 w=8 l=0.5 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XCH hold VSS sky130_fd_pr__cap_mim_m3_1 w=8 l=8 ; 0.13 pF, beside about 0.1 pF of comparator gate
XREP VDDH tap_c rep VSS sky130_fd_pr__nfet_g5v0d10v5 w=8 l=0.5 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
* the follower's drain is cut in power-down and during start-up, while its source is clamped
XFS1 fol_mid PD_H VDDH VDDH sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XFS2 fol_drain start fol_mid VDDH sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* bleed and replica mirror: 0.75 uA a finger of W = 2, L = 4
XPN nbias gate_p VDDH VDDH sky130_fd_pr__pfet_g5v0d10v5 w=10 l=5 nf=2 ad=2.9 as=2.9 pd=11.74 ps=11.74
XNN nbias nbias VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=8 l=4 nf=4 ad=2.32 as=2.32 pd=9.74 ps=9.74
XBLEED hold nbias VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XSINK rep nbias VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=24 l=4 nf=12 ad=6.96 as=6.96 pd=29.06 ps=29.06

* COMPARATOR
* Resistor-loaded preamplifier, gain about 15, pole near 5 ns: the PMOS pair of 80 um2 each, 10 uA
* tail, 6 units (117 kohm) a side. Then a symmetrical OTA whose currents meet at one small node.
* The OTA alone, integrating a slow ramp's overdrive on its output node, tripped about 75 mV of
* drain-gate peak late at 0.5 mV/ns; a latching load gave 70 mV of hysteresis.
XPTAIL tail gate_p VDDH VDDH sky130_fd_pr__pfet_g5v0d10v5 w=40 l=5 nf=8 ad=11.6 as=11.6 pd=43.48 ps=43.48
XPH1 pre_h hold tail tail sky130_fd_pr__pfet_g5v0d10v5 w=40 l=2 nf=4 ad=11.6 as=11.6 pd=41.74 ps=41.74
XPR1 pre_r rep tail tail sky130_fd_pr__pfet_g5v0d10v5 w=40 l=2 nf=4 ad=11.6 as=11.6 pd=41.74 ps=41.74
XRLH1 pre_h rlh1 VSS sky130_fd_pr__res_high_po_0p35 l=20
XRLH2 rlh1 rlh2 VSS sky130_fd_pr__res_high_po_0p35 l=20
XRLH3 rlh2 rlh3 VSS sky130_fd_pr__res_high_po_0p35 l=20
XRLH4 rlh3 rlh4 VSS sky130_fd_pr__res_high_po_0p35 l=20
XRLH5 rlh4 rlh5 VSS sky130_fd_pr__res_high_po_0p35 l=20
XRLH6 rlh5 VSS VSS sky130_fd_pr__res_high_po_0p35 l=20
XRLR1 pre_r rlr1 VSS sky130_fd_pr__res_high_po_0p35 l=20
XRLR2 rlr1 rlr2 VSS sky130_fd_pr__res_high_po_0p35 l=20
XRLR3 rlr2 rlr3 VSS sky130_fd_pr__res_high_po_0p35 l=20
XRLR4 rlr3 rlr4 VSS sky130_fd_pr__res_high_po_0p35 l=20
XRLR5 rlr4 rlr5 VSS sky130_fd_pr__res_high_po_0p35 l=20
XRLR6 rlr5 VSS VSS sky130_fd_pr__res_high_po_0p35 l=20
* OTA, 5 uA tail; pre_h falls as hold rises, so its side is sourced into first
XPTAIL2 tail2 gate_p VDDH VDDH sky130_fd_pr__pfet_g5v0d10v5 w=20 l=5 nf=4 ad=5.8 as=5.8 pd=21.74 ps=21.74
XPA2 load_a pre_h tail2 tail2 sky130_fd_pr__pfet_g5v0d10v5 w=8 l=1 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XPB2 load_b pre_r tail2 tail2 sky130_fd_pr__pfet_g5v0d10v5 w=8 l=1 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XNL1 load_a load_a VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XNL2 load_b load_b VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XNO1 mirror load_a VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XPM1 mirror mirror VDDH VDDH sky130_fd_pr__pfet_g5v0d10v5 w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XPM2 first mirror VDDH VDDH sky130_fd_pr__pfet_g5v0d10v5 w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XNO2 first load_b VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* hysteresis: about 0.15 uA more into first while tripped, a few mV at the inputs
XPHY hyst_top gate_p VDDH VDDH sky130_fd_pr__pfet_g5v0d10v5 w=1 l=10 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XSHY first second hyst_top VDDH sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* output stage to full VDDH swing; second is low while tripped
XNS second first VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XPS second gate_p VDDH VDDH sky130_fd_pr__pfet_g5v0d10v5 w=10 l=5 nf=2 ad=2.9 as=2.9 pd=11.74 ps=11.74

* LEVEL SHIFT
* thick-oxide inverter on VDD; its gate takes the VDDH-level swing
XOUTP OVP second VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XOUTN OVP second VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XWOV OVP VSS sky130_fd_pr__cap_mim_m3_1 w=1 l=1 ; wire load estimate

* START-UP
* About 0.5 uA pull-up against three fingers of the bleed mirror (2.25 uA at full current); one
* finger lost to the pull-up at 3.6 V and ss_cold and left the injector half on. The injector
* overshoots, so the loop settles from above, clear of the state where the PNPs are off.
Xstart_pullup1 pullup1 PD_H VDDH VDDH sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
Xstart_pullup2 pullup2 PD_H pullup1 VDDH sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
Xstart_pullup3 start PD_H pullup2 VDDH sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
Xstart_sense start nbias VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=6 l=4 nf=3 ad=1.74 as=1.74 pd=8.16 ps=8.16
* pulls the mirror's gate itself: injecting into gate_n stalled at ss_cold, where the loop sat
* with the PNPs off and gate_n too high for the injector to conduct
Xstart_inject gate_p start VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* the hold capacitor stays empty until the reference is up
Xstart_hold hold start VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* and the output stays low: at ff_hot the overshooting start-up gave a 7 ns OVP pulse
Xstart_inv_p start_b start VDDH VDDH sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xstart_inv_n start_b start VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xstart_out second start_b VDDH VDDH sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* POWER-DOWN
Xinverter_p enable PD_H VDDH VDDH sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xinverter_n enable PD_H VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xclamp_gate_p gate_p enable VDDH VDDH sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xclamp_casc casc enable VDDH VDDH sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xclamp_gate_n gate_n PD_H VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xclamp_nbias nbias PD_H VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xclamp_start start PD_H VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xclamp_hold hold PD_H VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xclamp_pre pre_h PD_H VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xclamp_first first PD_H VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xclamp_second second enable VDDH VDDH sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
.ends pa_ovp
