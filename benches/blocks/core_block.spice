pa_core and pa_predriver block bench: top code with the gate held by a resistor
.include build/kit_tt.spice
.include spice/pa_predriver.spice
.include spice/pa_core.spice
.include spice/pa_core_wires.spice
.include benches/package.spice
.include benches/network.spice
.param vcasc=1.9 tper={1/915e6}

* SUPPLIES
* on the board; the die's VDD and VSS sit behind the package's bonds
VDD VDD_BOARD 0 {vdd}
VCH SUPPLY 0 {vdd}
VPD PD VSS 0
* cascode gate from a stiff source behind 200 ohm (stand-in for the buffer)
VGC VGS VSS {vcasc}
RGC VGS VCASC 200

* CARRIER
* MCU clock output on the same die: 50 ohm source, 60 ps edges
VRF RFS VSS PULSE(0 {vdd} 0 60p 60p {tper/2-60p} {tper})
RRF RFS RF_IN 50
XPRE RF_IN VDD DRV VDD VSS pa_predriver
XCORE DRV VCASC PD DRAIN VDD VSS pa_core
* the extraction's wiring, joined to the core's inner nets by name
XWIRES DRV VCASC PD DRAIN VDD VSS XCORE.DRVB XCORE.GATE XCORE.MID pa_core_wires
XPKG DRAIN VDD VSS DRAIN_BOARD VDD_BOARD package
XNET DRAIN_BOARD OUT SUPPLY 0 network
RLOAD OUT 0 50

.tran 2p {80*tper} {60*tper} 10p
.meas tran pl_avg avg par('v(out)*v(out)/50') from={60*tper} to={80*tper}
.meas tran ich avg i(VCH) from={60*tper} to={80*tper}
.meas tran idd avg i(VDD) from={60*tper} to={80*tper}
.meas tran vds_max max par('v(xcore.mid)-v(vss)') from={60*tper} to={80*tper}
.meas tran vd_max max par('v(drain)-v(vss)') from={60*tper} to={80*tper}
.meas tran vdg_max max par('v(drain)-v(vcasc)') from={60*tper} to={80*tper}
.meas tran vc_max max par('v(vcasc)-v(vss)') from={60*tper} to={80*tper}
.meas tran vc_min min par('v(vcasc)-v(vss)') from={60*tper} to={80*tper}
.meas tran pout_dbm param='10*log10(pl_avg*1000)'
.meas tran de_pct param='100*pl_avg/(-ich*vdd)'
.meas tran p_drv_mw param='-idd*vdd*1000'
.meas tran ripple_mv param='(vc_max-vc_min)*1000'
.option method=gear
* ngspice -b runs the .tran itself; a run command here would repeat it
.control
set num_threads=1
.endc
.end
