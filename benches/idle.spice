idle bench: power-down with the clock and carrier running, sequencer on transistors
.include $ROOT/spice/pa_top.spice
.include $ROOT/benches/network.spice
.include $ROOT/build/pa_sequencer_cells.spice
* RF_IN at 29 times CLK (928 MHz), so that both start whole periods together every clock period
.param tclk={1/32e6} tper={tclk/29} tstart=6.25n

* SUPPLIES
VDD VDD 0 {vdd}
VDDH VDDH 0 {vddh}
VCH SUPPLY 0 {vdd}

* CLOCK, CARRIER AND PINS
* the MCU keeps CLK and RF_IN running; EN stays low after the power-on reset
VCK CKS 0 PULSE(0 {vdd} {tstart} 200p 200p {tclk/2-200p} {tclk})
RCK CKS CLK 50
VRF RFS 0 PULSE(0 {vdd} {tstart} 60p 60p {tper/2-60p} {tper})
RRF RFS RF_IN 50
VRS RSS 0 PWL(0 0 50n 0 50.2n {vdd})
RRS RSS RST_N 1k
VLO LOS 0 0
REN LOS EN 1k
VHI HIS 0 {vdd}
RTG0 HIS TARGET0 1k
RTG1 HIS TARGET1 1k
RTG2 HIS TARGET2 1k
RTG3 HIS TARGET3 1k
RTG4 HIS TARGET4 1k
RTG5 HIS TARGET5 1k
RTR0 HIS TRIM0 1k
RTR1 HIS TRIM1 1k
RTR2 HIS TRIM2 1k
RTR3 HIS TRIM3 1k

XSEQ CLK RST_N EN OVP TARGET0 TARGET1 TARGET2 TARGET3 TARGET4 TARGET5 BIAS_EN RF_EN
+ CODE0 CODE1 CODE2 CODE3 CODE4 CODE5 READY LIMIT VDD 0 pa_sequencer_cells
XPA RF_IN RF_EN BIAS_EN CODE0 CODE1 CODE2 CODE3 CODE4 CODE5 TRIM0 TRIM1 TRIM2 TRIM3
+ OVP DRAIN VDD VDDH 0 pa_top
XNET DRAIN OUT SUPPLY 0 network
RLOAD OUT 0 50

* CHARGE METERS
* Each supply's charge, integrated by the simulator's own rule. An average of the sampled
* currents drifted with the step (0.262, 0.245, 0.235 uA at 20, 10, 5 ps, tt); the charge does not.
FQDD 0 QVDD VDD 1
FQCH 0 QVDD VCH 1
CQDD QVDD 0 1p
RQDD QVDD 0 1G
FQDH 0 QVDDH VDDH 1
CQDH QVDDH 0 1p
RQDH QVDDH 0 1G

.save v(QVDD) v(QVDDH)
.control
set num_threads=1
option klu
* 0.2309, 0.2303, 0.2284 and 0.2284 uA at maximum steps of 50, 20, 10 and 5 ps (tt, first
* circuit): 20 ps is within 1%
tran 1p 100.1n 0 20p

* CURRENTS
* over one common period of CLK and RF_IN from the third clock edge, 18.75 ns after RST_N
* rises: the charge that crossed each meter's capacitor, and its resistor's share
meas tran qdd_start find v(QVDD) at=68.75n
meas tran qdd_end find v(QVDD) at=100n
meas tran qdd_mean avg v(QVDD) from=68.75n to=100n
meas tran qdh_start find v(QVDDH) at=68.75n
meas tran qdh_end find v(QVDDH) at=100n
meas tran qdh_mean avg v(QVDDH) from=68.75n to=100n
let iq_vdd = -(1p*(qdd_end-qdd_start)/31.25n+qdd_mean/1G)*1e6
let iq_vddh = -(1p*(qdh_end-qdh_start)/31.25n+qdh_mean/1G)*1e6
let iq = iq_vdd+iq_vddh
echo "iq_vdd_ua = $&iq_vdd"
echo "iq_vddh_ua = $&iq_vddh"
echo "iq_ua = $&iq"
.endc
.end
