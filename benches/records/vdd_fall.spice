vdd fall record: VDD falls from 1.62 V to 0 V in 2 us with the carrier on at top code
.include build/kit_CORNER.spice
.include spice/pa_predriver.spice
.include spice/pa_core.spice
.include spice/pa_core_wires.spice
.include spice/pa_dac.spice
.include spice/pa_opamp.spice
.include spice/pa_bias.spice
.include spice/pa_top.spice
.include benches/network.spice
.param tper={1/915e6} vstart=1.62

* SUPPLIES
* VDD feeds the driver, the choke and the MCU's outputs; VDDH stays up
VDD VDD 0 PWL(0 {vstart} 100n {vstart} 2100n 0)
VDDH VDDH 0 {vddh}

* MCU OUTPUTS
* each follows the falling VDD behind its source resistance: enable, top code, highest trim
VRF RFS 0 PULSE(0 1 0 60p 60p {tper/2-60p} {tper})
BRF RFB 0 V=v(RFS)*v(VDD)
RRF RFB RF_IN 50
RRE VDD RF_EN 1k
RBE VDD BIAS_EN 1k
RHI VDD PIN 1k

XPA RF_IN RF_EN BIAS_EN PIN PIN PIN PIN PIN PIN PIN PIN PIN PIN DRAIN VDD VDDH 0 pa_top
* the extraction's wiring on the schematic core, joined to its nets by name
XWIRES XPA.DRV XPA.VCASC XPA.PD_H DRAIN VDD 0 XPA.XCORE.DRVB XPA.XCORE.GATE XPA.XCORE.MID pa_core_wires
XNET DRAIN OUT VDD 0 network
RLOAD OUT 0 50

.save v(VDD) i(VDD) v(xpa.xcore.gate) v(xpa.pd_h)
.control
set num_threads=1
option klu method=gear chgtol=1e-13
tran 5p 2300n 0 22p
set wr_singlescale
set wr_vecnames
wrdata build/records/vdd_fall_CORNER.txt v(VDD) i(VDD) v(xpa.xcore.gate) v(xpa.pd_h)
.endc
.end
