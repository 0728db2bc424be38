* pa_dac block bench: code sweeps at trim 0 and 15, top-code and power-down currents
.include build/kit_tt.spice
.include spice/pa_dac.spice
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

* SUPPLIES
Vvdd vdd_block 0 pwl 0 {vdd} 38.0u {vdd} 39.0u 0
Vvdd_logic vdd_logic 0 pwl 0 {vdd} 38.0u {vdd} 39.0u 0
Vvddh vddh 0 {vddh}

* DIGITAL INPUTS THROUGH KIT BUFFERS
* the code counts 0 to 63 at 0.2 us a code from 3 us at trim 0 and from 17.8 us at trim 15,
* then holds 63 until 33 us. The sources set no breakpoints, so each code is sampled 25 ns
* before its end, clear of the step that crosses the next edge.
.func sweep_code(x) {x < 3u ? 0 : x < 15.8u ? floor((x - 3u) / 0.2u) : x < 17.8u ? 0 : x < 30.6u ? floor((x - 17.8u) / 0.2u) : x < 33u ? 63 : 0}
.func code_bit(c, n) {floor(c / pwr(2, n)) - 2 * floor(c / pwr(2, n + 1))}
Bcode0 code0_source 0 V={vdd * code_bit(sweep_code(time), 0)}
Xbuffer_code0 code0_source 0 0 vdd_logic vdd_logic code0 sky130_fd_sc_hd__buf_2
Bcode1 code1_source 0 V={vdd * code_bit(sweep_code(time), 1)}
Xbuffer_code1 code1_source 0 0 vdd_logic vdd_logic code1 sky130_fd_sc_hd__buf_2
Bcode2 code2_source 0 V={vdd * code_bit(sweep_code(time), 2)}
Xbuffer_code2 code2_source 0 0 vdd_logic vdd_logic code2 sky130_fd_sc_hd__buf_2
Bcode3 code3_source 0 V={vdd * code_bit(sweep_code(time), 3)}
Xbuffer_code3 code3_source 0 0 vdd_logic vdd_logic code3 sky130_fd_sc_hd__buf_2
Bcode4 code4_source 0 V={vdd * code_bit(sweep_code(time), 4)}
Xbuffer_code4 code4_source 0 0 vdd_logic vdd_logic code4 sky130_fd_sc_hd__buf_2
Bcode5 code5_source 0 V={vdd * code_bit(sweep_code(time), 5)}
Xbuffer_code5 code5_source 0 0 vdd_logic vdd_logic code5 sky130_fd_sc_hd__buf_2
Vtrim trim_source 0 pwl 0 0 15.8u 0 15.802u {vdd} 38u {vdd} 38.002u 0
Xbuffer_trim0 trim_source 0 0 vdd_logic vdd_logic trim0 sky130_fd_sc_hd__buf_2
Xbuffer_trim1 trim_source 0 0 vdd_logic vdd_logic trim1 sky130_fd_sc_hd__buf_2
Xbuffer_trim2 trim_source 0 0 vdd_logic vdd_logic trim2 sky130_fd_sc_hd__buf_2
Xbuffer_trim3 trim_source 0 0 vdd_logic vdd_logic trim3 sky130_fd_sc_hd__buf_2
Vbias_en bias_en_source 0 pwl 0 0 0.5u 0 0.502u {vdd} 33.4u {vdd} 33.402u 0
Xbuffer_bias_en bias_en_source 0 0 vdd_logic vdd_logic bias_en sky130_fd_sc_hd__buf_2

* ISTR STAND-IN
* pa_bias sink: 5 uA through a res_high_po_2p85, switched off by PD_H. The string's own resistor
* type, so the resistor corner cancels in V_FS as it does with R_REF.
.param sink_length=3260
Xsink istr sink_drain 0 sky130_fd_pr__res_high_po_2p85 l={sink_length}
Xsink_switch sink_drain bias_on sink_return 0 sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
Vsink_meter sink_return 0 0
Xbias_on_n bias_on pd_h 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xbias_on_p bias_on pd_h vddh vddh sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

* OP-AMP STAND-IN LOADS
* Divider of G R = 800 kohm from VCASC (2.0 V) to VTR; input pfet 20/1 on VDAC.
Vvcasc vcasc 0 2.0
Xdivider vcasc vtr 0 sky130_fd_pr__res_high_po_0p35 l=803
Vtail tail 0 2.2
Vinput_drain input_drain 0 0.4
Xinput input_drain vdac tail tail sky130_fd_pr__pfet_g5v0d10v5 w=20 l=1 nf=4 ad=2.9 as=4.35 pd=12.32 ps=18.48

* DEVICE UNDER TEST
Xdac code0 code1 code2 code3 code4 code5 trim0 trim1 trim2 trim3 bias_en istr pd_h vdac vtr vdd_block vddh 0 pa_dac

.control
set num_threads=1
save v(vdac) v(vtr) v(pd_h) i(vvddh) i(vvdd) i(vsink_meter)
tran 2n 44.0u 0 20n
let gain = 3
let vdac_codes = vector(64)
let k = 0
while k < 64
  let sample = 17.8u + (k + 1) * 0.2u - 25n
  meas tran vsample find v(vdac) at=$&sample
  let vdac_codes[k] = vsample
  let k = k + 1
end
let steps = vdac_codes[1,63] - vdac_codes[0,62]
let step_min_mv = vecmin(steps) * gain * 1000
meas tran vdac_code0_trim0 find v(vdac) at=3.1750u
meas tran vdac_code1_trim0 find v(vdac) at=3.3750u
meas tran vdac_code62_trim0 find v(vdac) at=15.5750u
meas tran vdac_code63_trim0 find v(vdac) at=15.7750u
meas tran vdac_code0_trim15 find v(vdac) at=17.9750u
meas tran vdac_code1_trim15 find v(vdac) at=18.1750u
meas tran vdac_code62_trim15 find v(vdac) at=30.3750u
meas tran vdac_code63_trim15 find v(vdac) at=30.5750u
meas tran vtr_v find v(vtr) at=30.5750u
meas tran istr_ua_raw find i(vsink_meter) at=30.5750u
meas tran i_vddh_raw avg i(vvddh) from=31.6000u to=32.6000u
meas tran i_vdd_raw avg i(vvdd) from=31.6000u to=32.6000u
meas tran pd_vddh_raw avg i(vvddh) from=36.0000u to=38.0000u
meas tran pd_vdd_raw avg i(vvdd) from=36.0000u to=38.0000u
meas tran novdd_vddh_raw avg i(vvddh) from=42.0000u to=44.0000u
meas tran pd_h_vdd_off_v find v(pd_h) at=43.9900u
let vfs_trim0 = gain * (vdac_code63_trim0 - vdac_code0_trim0)
let vfs_trim15 = gain * (vdac_code63_trim15 - vdac_code0_trim15)
let i_vddh_ua = -i_vddh_raw * 1e6
let i_vdd_ua = -i_vdd_raw * 1e6
let i_vddh_pd_ua = -pd_vddh_raw * 1e6
let i_vdd_pd_ua = -pd_vdd_raw * 1e6
let i_vddh_vdd_off_ua = -novdd_vddh_raw * 1e6
let istr_ua = istr_ua_raw * 1e6
let vtr1_offset_mv = (vdac_code0_trim15 - vtr_v) * 1000
echo "RESULTS"
echo "vtr_v = $&vtr_v"
echo "vdac_code0_trim0 = $&vdac_code0_trim0"
echo "vdac_code1_trim0 = $&vdac_code1_trim0"
echo "vdac_code62_trim0 = $&vdac_code62_trim0"
echo "vdac_code63_trim0 = $&vdac_code63_trim0"
echo "vdac_code0_trim15 = $&vdac_code0_trim15"
echo "vdac_code1_trim15 = $&vdac_code1_trim15"
echo "vdac_code62_trim15 = $&vdac_code62_trim15"
echo "vdac_code63_trim15 = $&vdac_code63_trim15"
echo "step_min_mv = $&step_min_mv"
echo "vfs_trim0_v = $&vfs_trim0"
echo "vfs_trim15_v = $&vfs_trim15"
echo "istr_ua = $&istr_ua"
echo "i_vddh_ua = $&i_vddh_ua"
echo "i_vdd_ua = $&i_vdd_ua"
echo "i_vddh_pd_ua = $&i_vddh_pd_ua"
echo "i_vdd_pd_ua = $&i_vdd_pd_ua"
echo "i_vddh_vdd_off_ua = $&i_vddh_vdd_off_ua"
echo "pd_h_vdd_off_v = $&pd_h_vdd_off_v"
echo "vtr1_offset_mv = $&vtr1_offset_mv"
.endc
.end
