* pa_core: last driver inverters, switch, cascode, gate decoupling and clamp
.subckt pa_core DRV VCASC PD_H DRAIN VDD VSS

* LAST TWO INVERTERS
* taper about 4 into the switch gate (about 1.5 pF with Miller charge)
XN1 DRVB DRV VSS VSS sky130_fd_pr__nfet_01v8 W=18 L=0.15 nf=4 ad=2.61 as=2.61 pd=19.2 ps=19.2
XP1 DRVB DRV VDD VDD sky130_fd_pr__pfet_01v8 W=36 L=0.15 nf=8 ad=5.22 as=5.22 pd=38.3 ps=38.3
XN2 GATE DRVB VSS VSS sky130_fd_pr__nfet_01v8 W=72 L=0.15 nf=16 ad=10.4 as=10.4 pd=76.6 ps=76.6
* XP2 is off in power-down with VDD across it: a 144 um pfet_01v8 leaked 4.8 uA at ff, 85 C.
* The hvt device leaks nA, and its width is raised by 1.4 to keep the switch gate's rising edge.
XP2 GATE DRVB VDD VDD sky130_fd_pr__pfet_01v8_hvt W=200 L=0.15 nf=32 ad=29 as=29 pd=209 ps=209

* SWITCH
* 800 um: Ron about 1 ohm at tt against gate charge (Sira, "CMOS Power Amplifiers for Wireless
* Communication Systems", Section 5.3.3). Fingers and junctions as drawn: 172 x 4.65 um,
* 0.5 um regions (layout/pa_core.py)
XSW MID GATE VSS VSS sky130_fd_pr__nfet_01v8 W=800 L=0.15 nf=172 ad=200 as=202.3 pd=885.8 ps=896.1

* CASCODE
* 2 x 700 um thick oxide (kit bins stop at 1.01 mm per device); body on VSS.
* Sized to stay near its knee at top code: 2 mm sat deep in triode there and the
* top codes stopped raising power. Fingers and junctions as drawn: 56 x 12.5 um each,
* 0.5 um regions; the drawn drain junction is 1.7 times the kit's default
XCAS1 DRAIN VCASC MID VSS sky130_fd_pr__nfet_g5v0d10v5 W=700 L=0.5 nf=56 ad=175 as=178.2 pd=728 ps=741
XCAS2 DRAIN VCASC MID VSS sky130_fd_pr__nfet_g5v0d10v5 W=700 L=0.5 nf=56 ad=175 as=178.2 pd=728 ps=741

* SHUNT TRIM
* completes the class-E shunt capacitance with the cascode drain and its extracted
* wiring (0.33 pF). 7 x 7 um: a smaller MIM moves the drain toward zero volts at
* turn-on without flattening the top codes, until the drain-gate peak at ff_hot
* nears its limit.
XCSH DRAIN VSS sky130_fd_pr__cap_mim_m3_1 W=7 L=7

* GATE DECOUPLING
* 4 x 20 pF holds VCASC ripple under 100 mV pp at top code
XCD1 VCASC VSS sky130_fd_pr__cap_mim_m3_1 W=100 L=100
XCD2 VCASC VSS sky130_fd_pr__cap_mim_m3_1 W=100 L=100
XCD3 VCASC VSS sky130_fd_pr__cap_mim_m3_1 W=100 L=100
XCD4 VCASC VSS sky130_fd_pr__cap_mim_m3_1 W=100 L=100

* DRIVER DECOUPLING
* 2 x 20 pF local to the last inverters, which draw about 4 pC a carrier period
XCV1 VDD VSS sky130_fd_pr__cap_mim_m3_1 W=100 L=100
XCV2 VDD VSS sky130_fd_pr__cap_mim_m3_1 W=100 L=100

* POWER-DOWN CLAMPS
* long weak device: 80 pF through about 20 kohm, time constant above 1 us
XCL VCASC PD_H VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=1 L=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
* PD_H also holds the chain's input and the switch gate low, so that a falling VDD
* that stops the predriver with its output high can't leave the switch on
XCLD DRV PD_H VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=4 L=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XCLG GATE PD_H VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=20 L=0.5 nf=4 ad=2.9 as=2.9 pd=24.6 ps=24.6
.ends pa_core
