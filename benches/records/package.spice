package record: top code, highest trim, with bond-wire inductance in VSS, VDD and DRAIN
.include build/kit_CORNER.spice
.include spice/pa_predriver.spice
.include spice/pa_core.spice
.include spice/pa_core_wires.spice
.include spice/pa_dac.spice
.include spice/pa_opamp.spice
.include spice/pa_bias.spice
.include spice/pa_top.spice
.include benches/network.spice
.param tper={1/915e6} lpkg=LPKG

* BOARD SUPPLIES
VDD VDDB 0 {vdd}
VDDH VDDH 0 {vddh}
VCH SUPPLY 0 {vdd}

* PACKAGE
* two ground bonds in parallel, one each for VDD and DRAIN, with 0.1 ohm each
LVSS VSSC VSSM {lpkg/2}
RVSS VSSM 0 0.05
LVDD VDDB VDDM {lpkg}
RVDD VDDM VDD 0.1
LDR DRAIN DRAINM {lpkg}
RDR DRAINM DRAINB 0.1

* MCU PINS
* on the board's ground, behind their source resistances
VRF RFS 0 PULSE(0 {vdd} 0 60p 60p {tper/2-60p} {tper})
RRF RFS RF_IN 50
RHI VDDB PIN 1k

XPA RF_IN PIN PIN PIN PIN PIN PIN PIN PIN PIN PIN PIN PIN DRAIN VDD VDDH VSSC pa_top
* the extraction's wiring on the schematic core, joined to its nets by name
XWIRES XPA.DRV XPA.VCASC XPA.PD_H DRAIN VDD VSSC XPA.XCORE.DRVB XPA.XCORE.GATE XPA.XCORE.MID pa_core_wires
XNET DRAINB OUT SUPPLY 0 network
RLOAD OUT 0 50

.save v(OUT) i(VCH) v(VSSC) v(VDD) v(SUPPLY)
.control
set num_threads=1
option klu method=gear chgtol=1e-13
* 150 carrier periods to settle, then 20 measured
tran 2p 185.7923n 163.9344n 22p
let pinst = v(out)*v(out)/50
meas tran pload avg pinst from=163.9344n to=185.7923n
meas tran ich avg i(VCH) from=163.9344n to=185.7923n
meas tran vss_max max v(VSSC) from=163.9344n to=185.7923n
meas tran vss_min min v(VSSC) from=163.9344n to=185.7923n
meas tran vdd_max max v(VDD) from=163.9344n to=185.7923n
meas tran vdd_min min v(VDD) from=163.9344n to=185.7923n
let pout_dbm = 10*log10(pload*1000)
let de_pct = 100*pload/(-ich*v(SUPPLY)[0])
let vss_pp_mv = (vss_max-vss_min)*1000
let vdd_pp_mv = (vdd_max-vdd_min)*1000
echo "RECORD lpkg=LPKG pout_dbm=$&pout_dbm de_pct=$&de_pct vss_pp_mv=$&vss_pp_mv vdd_pp_mv=$&vdd_pp_mv"
.endc
.end
