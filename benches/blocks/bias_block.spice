* pa_bias block bench
.include build/kit_tt.spice
.include spice/pa_bias.spice

* Gear integration: the trapezoidal rule rings on the load currents after the wake-up edge.
.option method=gear
.param ramp=1u pd_rise=4u pd_fall=8u edge=5n

* SUPPLIES
* VDDH ramps from 0 in 1 us with PD_H low, the first start-up case.
Vsupply supply 0 DC {vddh} PWL(0 0 {ramp} {vddh})
Vload load 0 DC {vddh} PWL(0 0 {ramp} {vddh})

* POWER-DOWN DRIVE
* PD_H rises at 4 us, then falls at 8 us, the second start-up case.
Vpd pd_source 0 DC 0 PWL(0 0 {pd_rise} 0 {pd_rise+edge} {vddh} {pd_fall} {vddh} {pd_fall+edge} 0)
Rpd pd_source pd 1k

* DEVICE UNDER TEST
Xbias pd ibias istr supply 0 pa_bias

* LOADS
* Diode-connected loads as in pa_dac and pa_opamp.
Vistr load istr_load 0
Xload_str istr istr istr_load istr_load sky130_fd_pr__pfet_g5v0d10v5 w=10 l=1 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
Vibias load ibias_load 0
Xload_bias ibias ibias ibias_load ibias_load sky130_fd_pr__pfet_g5v0d10v5 w=10 l=1 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58

* REFERENCE RESISTOR
* R_REF is res_high_po_0p69, l = 504 (about 240 kohm), read at 1 V at the same corner and
* temperature. V_REF = ISTR x R_REF is the voltage that ISTR drops across a string of that type.
Vreference reference 0 1
Xreference reference 0 0 sky130_fd_pr__res_high_po_0p69 l=504

.control
set num_threads=1
tran 2n 12u
let istr = i(vistr)
let ibias = i(vibias)
let i_supply = -i(vsupply)

* OPERATING POINT AFTER THE RAMP
meas tran istr_on avg istr from=3.5u to=4u
meas tran ibias_on avg ibias from=3.5u to=4u
meas tran i_supply_on avg i_supply from=3.5u to=4u
meas tran reference_current avg i(vreference) from=3.5u to=4u
let istr_ua = 1e6*istr_on
let ibias_ua = 1e6*ibias_on
let i_vddh_ua = 1e6*i_supply_on
let vref_v = -istr_on/reference_current

* START-UP
* Times to ISTR within 5% of final and staying there: from the end of the VDDH ramp, and from the PD_H fall.
meas tran istr_wake avg istr from=11.5u to=12u
let error_ramp = abs(istr/istr_on - 1)
let error_wake = abs(istr/istr_wake - 1)
meas tran ramp_end when error_ramp=0.05 cross=last from=0 to=3.5u
meas tran wake_end when error_wake=0.05 cross=last from=8u to=11.5u
let ramp_settle_us = 1e6*(ramp_end - 1u)
let wake_settle_us = 1e6*(wake_end - 8u)
let settle_us = max(ramp_settle_us, wake_settle_us)

* POWER-DOWN
meas tran supply_pd avg i_supply from=6u to=8u
meas tran istr_pd avg istr from=6u to=8u
meas tran ibias_pd avg ibias from=6u to=8u
let i_pd_ua = 1e6*(supply_pd + istr_pd + ibias_pd)

print istr_ua ibias_ua vref_v i_vddh_ua ramp_settle_us wake_settle_us settle_us i_pd_ua

* V_REF OVER TEMPERATURE
dc temp -40 85 1
let vref = -i(vistr)/i(vreference)
meas dc vref_cold find vref at=-40
meas dc vref_room find vref at=27
meas dc vref_hot find vref at=85
let vref_flat_pct = 100*(vecmax(vref) - vecmin(vref))/(vecmax(vref) + vecmin(vref))
print vref_flat_pct
.endc
.end
