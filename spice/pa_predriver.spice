* pa_predriver: carrier gate and first stage of the tapered chain
.subckt pa_predriver RF_IN RF_EN DRV VDD VSS

* NAND2
* RF_EN low holds NAND high and DRV low, so the switch gate three inversions later stays low.
* RF_EN drives the device at VSS: with RF_IN at the bottom, its falling edges pumped the
* series node below VSS while RF_EN was low.
XNA NB RF_EN VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XNB NAND RF_IN NB VSS sky130_fd_pr__nfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XPA NAND RF_IN VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XPB NAND RF_EN VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* INVERTER
* about 4 x the NAND, into pa_core's 18/36 um stage
XN1 DRV NAND VSS VSS sky130_fd_pr__nfet_01v8 W=4.5 L=0.15 nf=1 ad=1.31 as=1.31 pd=5.08 ps=5.08
* hvt pull-up, off in power-down: the pfet_01v8 leaked 0.3 uA at ff, 85 C
XP1 DRV NAND VDD VDD sky130_fd_pr__pfet_01v8_hvt W=12 L=0.15 nf=2 ad=1.74 as=1.74 pd=12.6 ps=12.6
* wire load estimate: route to pa_core
CW1 DRV VSS 15f
.ends pa_predriver
