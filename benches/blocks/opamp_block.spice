* pa_opamp block bench
.include build/kit_tt.spice
.include spice/pa_opamp.spice

.param ramp_start=1u ramp_time=2u hold=1.5u pd_time=8u

* SUPPLIES
Vsupply supply 0 {vddh}
Vbench bench 0 {vddh}
Vrail rail 0 0.2

* POWER-DOWN DRIVE
Vpd pd_source 0 PWL(0 0 {pd_time} 0 {pd_time+5n} {vddh})
Rpd pd_source pd 1k

* IBIAS SINK
* An ideal 5 uA reference into a kit mirror stands for pa_bias here; it turns off with PD_H as pa_bias does.
Ireference bench reference PWL(0 5u {pd_time} 5u {pd_time+5n} 0)
Xreference reference reference 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=10 l=2 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
Xsink ibias reference 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=10 l=2 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58

* THRESHOLD REPLICAS
* The 20 uA replica bias (30 nA/um) stands for pa_dac; body on source as in the isolated p-well.
Ireplica1 bench replica1 20u
Xreplica1 replica1 replica1 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=666 l=0.5 nf=20 ad=96.6 as=96.6 pd=699.6 ps=699.6
Ireplica2 bench vtr 20u
Xreplica2 vtr vtr 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=666 l=0.5 nf=20 ad=96.6 as=96.6 pd=699.6 ps=699.6

* DAC TAP
* String voltage above replica 1, then the tap and switch-tree resistance (50 kohm).
* The transient ramps VCASC by 1.5 V at 0.75 V/us, holds, and ramps back.
Vcode tap replica1 DC 0 PWL(0 0 {ramp_start} 0 {ramp_start+ramp_time} 0.5
+ {ramp_start+ramp_time+hold} 0.5 {ramp_start+2*ramp_time+hold} 0)
Xtap tap vdac 0 sky130_fd_pr__res_high_po_1p41 l=215

* DEVICE UNDER TEST
Xopamp vdac vtr vsense vcasc ibias pd supply 0 pa_opamp

* LOOP BREAK
* Tian's probe in the sense wire: series voltage and shunt current injection, both 0 in DC and transient.
Vloop vsense vcasc DC 0 AC 0
Iloop 0 vsense DC 0 AC 0

* LOAD
* C_dec and the cascode gate (W = 2 mm, L = 0.5 um) with drain and source on 0.2 V.
* The cascode is two halves because the kit's bins stop at 1 mm of width.
Xdecoupling vcasc 0 sky130_fd_pr__cap_mim_m3_1 w=200 l=200
Xcascode1 rail vcasc rail 0 sky130_fd_pr__nfet_g5v0d10v5 w=1000 l=0.5 nf=100 ad=145 as=145 pd=1029 ps=1029
Xcascode2 rail vcasc rail 0 sky130_fd_pr__nfet_g5v0d10v5 w=1000 l=0.5 nf=100 ad=145 as=145 pd=1029 ps=1029

.control
set num_threads=1

* LOOP GAIN AT CODES 0, 1 AND 63
* VDAC - VTR of 0, 6.67 mV and 0.5 V puts VCASC at V_TR, V_TR + 20 mV and V_TR + 1.5 V.
set pm_values = ( )
set ugb_values = ( )
set gain_values = ( )
foreach level 0 0.0066667 0.5
  alter vcode dc = $level
  op
  let vcasc_above_vtr_mv = 1000*(v(vcasc) - v(vtr))
  let i_vddh_ua = -1e6*i(vsupply)
  let i_divider_ua = 1e6*abs(i(vloop))
  print vcasc_above_vtr_mv i_vddh_ua i_divider_ua
  alter vloop acmag = 1
  alter iloop acmag = 0
  ac dec 40 10 1e9
  let sense_voltage = v(vsense)
  let output_voltage = v(vcasc)
  set voltage_run = $curplot
  alter vloop acmag = 0
  alter iloop acmag = 1
  ac dec 40 10 1e9
  let probe_current = i(vloop)
  let gain_voltage = -{$voltage_run}.output_voltage/{$voltage_run}.sense_voltage
  let gain_current = probe_current/(1 - probe_current)
  let loop = (gain_voltage*gain_current - 1)/(gain_voltage + gain_current + 2)
  let loop_db = db(loop)
  let loop_phase = 180/pi*cph(loop)
  meas ac ugb when loop_db=0
  meas ac phase_ugb find loop_phase at=ugb
  meas ac loop_low find loop_db at=10
  let pm = 180 + phase_ugb
  let ugb_mhz = 1e-6*ugb
  print pm ugb_mhz loop_low
  set pm_values = ( $pm_values $&pm )
  set ugb_values = ( $ugb_values $&ugb_mhz )
  set gain_values = ( $gain_values $&loop_low )
end
compose pm_all values $pm_values
compose ugb_all values $ugb_values
compose gain_all values $gain_values
let pm_deg = vecmin(pm_all)
let ugb_mhz = vecmin(ugb_all)
let loop_gain_db = vecmin(gain_all)
* Open-loop gain: the loop gain over the 1/3 of the divider.
let dc_gain_db = loop_gain_db + 20*log10(3)
let pm_code0_deg = pm_all[0]
let pm_code1_deg = pm_all[1]
let pm_code63_deg = pm_all[2]
print pm_code0_deg pm_code1_deg pm_code63_deg pm_deg ugb_mhz loop_gain_db dc_gain_db

* RAMP, SETTLING AND POWER-DOWN
alter vcode dc = 0
tran 5n 12u
let i_supply = -i(vsupply)
meas tran vcasc_high find v(vcasc) at=4.5u
meas tran vcasc_low find v(vcasc) at=8u
let error_up = abs(v(vcasc) - vcasc_high)
let error_down = abs(v(vcasc) - vcasc_low)
meas tran up_end when error_up=0.01 cross=last from=2.5u to=4.5u
meas tran down_end when error_down=0.01 cross=last from=6u to=8u
let settle_up_us = 1e6*(up_end - 3u)
let settle_down_us = 1e6*(down_end - 6.5u)
let settle_us = max(settle_up_us, settle_down_us)
meas tran supply_pd avg i_supply from=10u to=12u
let i_pd_ua = 1e6*supply_pd
print settle_up_us settle_down_us settle_us i_pd_ua
.endc
.end
