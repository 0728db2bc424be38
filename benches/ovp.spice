ovp bench: pa_ovp on the top-code drain waveform, 50 ohm level, slow ramp through the trip, hold and release
.include $ROOT/spice/pa_ovp.spice
.include $ROOT/benches/ovp_waveform.inc

* TIMELINE (s)
* power-down until tpd, start-up, carrier to the 50 ohm level by t50, held to tramp; then the
* drain-gate peak from 4.9 to 5.0 V in 50 ns, 5.0 to 5.5 V over tslope (0.31 mV/ns, where the
* trip must fall; the detector lags about 32 ns, 10 mV), 5.5 to 5.7 V in 100 ns; 5.6 V until
* tdrop, then the 50 ohm level again
.param tpd=20n tcarrier=1u t50={tcarrier+50n} tramp={t50+300n} tramp0={tramp+30n}
.param tslope=1.6u tslow={tramp0+50n} thold={tslow+tslope+100n} tdrop={thold+60n} tstop={tdrop+120n}
.param vdg_low=4.9 vdg_slow=5.0 vdg_fast=5.5 vdg_high=5.7 vdg_hold=5.6
* the drain-gate peak of the recorded waveform with the drain's mean at this corner's VDD
.param vdg50={vdd+ovp_swing_peak-ovp_vcasc_mean-ovp_ripple_at_peak}
* the timeline for the control block
.csparam tpd={tpd} tcarrier={tcarrier} tramp={tramp} tramp0={tramp0} tdrop={tdrop} tstop={tstop} vddc={vdd}

* SUPPLIES
VDD VDD 0 {vdd}
VDDH VDDH 0 {vddh}

* DRAIN-GATE PEAK SET POINT
* a control voltage, not a circuit node: the swing's scale follows it
VSET VDG 0 PWL(0 0 {tcarrier} 0 {t50} {vdg50} {tramp} {vdg50} {tramp0} {vdg_low} {tslow} {vdg_slow}
+ {tslow+tslope} {vdg_fast} {thold} {vdg_high} {thold+10n} {vdg_hold} {tdrop} {vdg_hold} {tdrop+2n} {vdg50}
+ {tstop} {vdg50})
* scale 0 before the carrier, so that the set point's 0 V means no swing
BSC SCALE 0 V = {time < tcarrier ? 0 : (v(VDG) - vdd + ovp_vcasc_mean + ovp_ripple_at_peak) / ovp_swing_peak}

* DRAIN AND VCASC
* the drain's mean is VDD through the board's choke; a few ohms of source
BDR DRS 0 V = {vdd} + v(SCALE) * ovp_swing(time)
RDR DRS DRAIN 5
* VCASC with its ripple behind the decoupling's 2.2 ohm at 915 MHz
BVC VCS 0 V = {ovp_vcasc_mean} + (time < tcarrier ? 0 : ovp_ripple(time))
RVC VCS VCASC 2.2

* POWER-DOWN
* pa_dac's VDDH inverter behind its route (30 fF), 1 ns edge
VPD PDS 0 PWL(0 {vddh} {tpd} {vddh} {tpd+1n} 0)
RPD PDS PD_H 2k
XWPD PD_H 0 sky130_fd_pr__cap_mim_m3_1 w=3.5 l=3.5

XOVP DRAIN VCASC PD_H OVP VDD VDDH 0 pa_ovp
* the sequencer's synchroniser input, about 5 fF, and its route
XLOAD OVP 0 sky130_fd_pr__cap_mim_m3_1 w=2.5 l=2.5

.save v(OVP) v(VDG) v(DRAIN) v(VCASC) v(PD_H) i(VDD) i(VDDH) v(xovp.hold) v(xovp.rep) v(xovp.tap_c)
+ v(xovp.tap_d) v(xovp.start) v(xovp.second)
.control
set num_threads=1
option klu method=gear
* coarse through power-down and start-up, 30 ps steps once the carrier runs
set nostepsizelimit
stop when time > $&tcarrier
tran 30p $&tstop 0 30p
unset nostepsizelimit
delete all
resume
let half = vddc / 2
let from_up = tpd + 2n
let from_hold = tdrop - 20n
let from_supply = tramp - 200n
meas tran ovp_50_max max v(OVP) from=$&from_up to=$&tramp
meas tran ovp_hold min v(OVP) from=$&from_hold to=$&tdrop
meas tran trip_found find v(VDG) when v(OVP)=$&half rise=1 from=$&tramp0
let vdg_wave = v(DRAIN) - v(VCASC)
meas tran vdg_at_hold max vdg_wave from=$&from_hold to=$&tdrop
meas tran i_vddh_avg avg i(VDDH) from=$&from_supply to=$&tramp
meas tran i_vdd_avg avg i(VDD) from=$&from_supply to=$&tramp
meas tran i_pd_avg avg i(VDDH) from=5n to=$&tpd
meas tran t_started when v(xovp.start)=$&half fall=1 from=$&tpd
let false_trips = ovp_50_max gt half
let trip_at_5v6 = ovp_hold gt half
let startup_ns = (t_started - tpd) * 1e9
let i_vddh_ua = -i_vddh_avg * 1e6
let i_vdd_ua = -i_vdd_avg * 1e6
let i_pd_na = -i_pd_avg * 1e9
echo "trip_vdg_v = $&trip_found"
echo "false_trips = $&false_trips"
echo "trip_at_5v6 = $&trip_at_5v6"
* the release only where OVP rose; elsewhere its row has no figure and fails
if trip_at_5v6 > 0
  meas tran t_release when v(OVP)=$&half fall=1 from=$&tdrop
  let release_ns = (t_release - tdrop) * 1e9
  echo "release_ns = $&release_ns"
end
echo "vdg_at_hold_v = $&vdg_at_hold"
echo "startup_ns = $&startup_ns"
echo "i_vddh_ua = $&i_vddh_ua"
echo "i_vdd_ua = $&i_vdd_ua"
echo "i_pd_vddh_na = $&i_pd_na"
.endc
.end
