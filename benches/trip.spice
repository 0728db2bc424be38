trip bench: VDD level at which the VDD-present detector releases and forces power-down
.include $ROOT/spice/pa_top.spice

* SUPPLIES
* VDD ramps up from 0.8 to 1.8 V and back over 40 us each way, VDDH steady
VDD VDD 0 PWL(0 0.8 1u 0.8 41u 1.8 42u 1.8 82u 0.8)
VDDH VDDH 0 {vddh}

* PINS
* the MCU's outputs follow its own VDD: BIAS_EN high, code and trim low, behind 1 kohm
RBE VDD BIAS_EN 1k
RPIN 0 PIN 1k

XDAC PIN PIN PIN PIN PIN PIN PIN PIN PIN PIN BIAS_EN ISTR PD_H VDAC VTR VDD VDDH 0 pa_dac
XAMP VDAC VTR VCASC VCASC IBIAS PD_H VDDH 0 pa_opamp
XBIAS PD_H IBIAS ISTR VDDH 0 pa_bias
XCD VCASC 0 sky130_fd_pr__cap_mim_m3_1 W=200 L=200

.save v(VDD) v(PD_H) v(VDDH)
.control
set num_threads=1
tran 5n 82u 0 20n
let half = v(VDDH)[0] / 2
meas tran vdd_rise_trip_v find v(VDD) when v(PD_H)=$&half fall=1
meas tran vdd_fall_trip_v find v(VDD) when v(PD_H)=$&half rise=1
echo "vdd_rise_trip_v = $&vdd_rise_trip_v"
echo "vdd_fall_trip_v = $&vdd_fall_trip_v"
.endc
.end
