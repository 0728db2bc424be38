dac bench: the cascode gate through all 64 codes at the highest trim, carrier off
.include $ROOT/spice/pa_top.spice
.include $ROOT/benches/network.spice
* one code each 0.6 us, settled to 0.6 mV of a DC sweep; the post script samples the end of each step
.param tcode=0.6u edge=200p

* SUPPLIES
VDD VDD 0 {vdd}
VDDH VDDH 0 {vddh}
VCH SUPPLY 0 {vdd}

* PINS
* 1 kohm MCU outputs; the code counts up as a binary counter of pulse sources
VHI HIS 0 {vdd}
RBE HIS BIAS_EN 1k
VLO LOS 0 0
RRE LOS RF_EN 1k
RRF LOS RF_IN 50
RTR0 HIS TRIM0 1k
RTR1 HIS TRIM1 1k
RTR2 HIS TRIM2 1k
RTR3 HIS TRIM3 1k
VC0 CS0 0 PULSE(0 {vdd} {1*tcode} {edge} {edge} {1*tcode-edge} {2*tcode})
VC1 CS1 0 PULSE(0 {vdd} {2*tcode} {edge} {edge} {2*tcode-edge} {4*tcode})
VC2 CS2 0 PULSE(0 {vdd} {4*tcode} {edge} {edge} {4*tcode-edge} {8*tcode})
VC3 CS3 0 PULSE(0 {vdd} {8*tcode} {edge} {edge} {8*tcode-edge} {16*tcode})
VC4 CS4 0 PULSE(0 {vdd} {16*tcode} {edge} {edge} {16*tcode-edge} {32*tcode})
VC5 CS5 0 PULSE(0 {vdd} {32*tcode} {edge} {edge} {32*tcode-edge} {64*tcode})
RC0 CS0 CODE0 1k
RC1 CS1 CODE1 1k
RC2 CS2 CODE2 1k
RC3 CS3 CODE3 1k
RC4 CS4 CODE4 1k
RC5 CS5 CODE5 1k

XPA RF_IN RF_EN BIAS_EN CODE0 CODE1 CODE2 CODE3 CODE4 CODE5 TRIM0 TRIM1 TRIM2 TRIM3
+ OVP DRAIN VDD VDDH 0 pa_top
* the sequencer's OVP input
COVP OVP 0 5f
XNET DRAIN OUT SUPPLY 0 network
RLOAD OUT 0 50

.save v(xpa.vcasc) v(xpa.vtr)
.control
set num_threads=1
option klu
tran 1n 38.4u 0 50n
set wr_singlescale
set wr_vecnames
wrdata dac.txt v(xpa.vcasc) v(xpa.vtr)
.endc
.end
