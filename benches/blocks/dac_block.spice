* pa_dac block bench: code sweeps at trim 0 and 15, top-code and power-down currents
.include build/kit_tt.spice
.include spice/pa_dac.spice
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

* SUPPLIES
Vvdd vdd_block 0 pwl 0 {vdd} 38.0u {vdd} 39.0u 0
Vvdd_logic vdd_logic 0 pwl 0 {vdd} 38.0u {vdd} 39.0u 0
Vvddh vddh 0 {vddh}

* DIGITAL INPUTS THROUGH KIT BUFFERS
Vcode0 code0_source 0 pwl
+ 0.000u {0} 3.200u {0} 3.202u {vdd} 3.400u {vdd} 3.402u {0} 3.600u {0}
+ 3.602u {vdd} 3.800u {vdd} 3.802u {0} 4.000u {0} 4.002u {vdd} 4.200u {vdd}
+ 4.202u {0} 4.400u {0} 4.402u {vdd} 4.600u {vdd} 4.602u {0} 4.800u {0}
+ 4.802u {vdd} 5.000u {vdd} 5.002u {0} 5.200u {0} 5.202u {vdd} 5.400u {vdd}
+ 5.402u {0} 5.600u {0} 5.602u {vdd} 5.800u {vdd} 5.802u {0} 6.000u {0}
+ 6.002u {vdd} 6.200u {vdd} 6.202u {0} 6.400u {0} 6.402u {vdd} 6.600u {vdd}
+ 6.602u {0} 6.800u {0} 6.802u {vdd} 7.000u {vdd} 7.002u {0} 7.200u {0}
+ 7.202u {vdd} 7.400u {vdd} 7.402u {0} 7.600u {0} 7.602u {vdd} 7.800u {vdd}
+ 7.802u {0} 8.000u {0} 8.002u {vdd} 8.200u {vdd} 8.202u {0} 8.400u {0}
+ 8.402u {vdd} 8.600u {vdd} 8.602u {0} 8.800u {0} 8.802u {vdd} 9.000u {vdd}
+ 9.002u {0} 9.200u {0} 9.202u {vdd} 9.400u {vdd} 9.402u {0} 9.600u {0}
+ 9.602u {vdd} 9.800u {vdd} 9.802u {0} 10.000u {0} 10.002u {vdd} 10.200u {vdd}
+ 10.202u {0} 10.400u {0} 10.402u {vdd} 10.600u {vdd} 10.602u {0} 10.800u {0}
+ 10.802u {vdd} 11.000u {vdd} 11.002u {0} 11.200u {0} 11.202u {vdd} 11.400u {vdd}
+ 11.402u {0} 11.600u {0} 11.602u {vdd} 11.800u {vdd} 11.802u {0} 12.000u {0}
+ 12.002u {vdd} 12.200u {vdd} 12.202u {0} 12.400u {0} 12.402u {vdd} 12.600u {vdd}
+ 12.602u {0} 12.800u {0} 12.802u {vdd} 13.000u {vdd} 13.002u {0} 13.200u {0}
+ 13.202u {vdd} 13.400u {vdd} 13.402u {0} 13.600u {0} 13.602u {vdd} 13.800u {vdd}
+ 13.802u {0} 14.000u {0} 14.002u {vdd} 14.200u {vdd} 14.202u {0} 14.400u {0}
+ 14.402u {vdd} 14.600u {vdd} 14.602u {0} 14.800u {0} 14.802u {vdd} 15.000u {vdd}
+ 15.002u {0} 15.200u {0} 15.202u {vdd} 15.400u {vdd} 15.402u {0} 15.600u {0}
+ 15.602u {vdd} 15.800u {vdd} 15.802u {0} 18.000u {0} 18.002u {vdd} 18.200u {vdd}
+ 18.202u {0} 18.400u {0} 18.402u {vdd} 18.600u {vdd} 18.602u {0} 18.800u {0}
+ 18.802u {vdd} 19.000u {vdd} 19.002u {0} 19.200u {0} 19.202u {vdd} 19.400u {vdd}
+ 19.402u {0} 19.600u {0} 19.602u {vdd} 19.800u {vdd} 19.802u {0} 20.000u {0}
+ 20.002u {vdd} 20.200u {vdd} 20.202u {0} 20.400u {0} 20.402u {vdd} 20.600u {vdd}
+ 20.602u {0} 20.800u {0} 20.802u {vdd} 21.000u {vdd} 21.002u {0} 21.200u {0}
+ 21.202u {vdd} 21.400u {vdd} 21.402u {0} 21.600u {0} 21.602u {vdd} 21.800u {vdd}
+ 21.802u {0} 22.000u {0} 22.002u {vdd} 22.200u {vdd} 22.202u {0} 22.400u {0}
+ 22.402u {vdd} 22.600u {vdd} 22.602u {0} 22.800u {0} 22.802u {vdd} 23.000u {vdd}
+ 23.002u {0} 23.200u {0} 23.202u {vdd} 23.400u {vdd} 23.402u {0} 23.600u {0}
+ 23.602u {vdd} 23.800u {vdd} 23.802u {0} 24.000u {0} 24.002u {vdd} 24.200u {vdd}
+ 24.202u {0} 24.400u {0} 24.402u {vdd} 24.600u {vdd} 24.602u {0} 24.800u {0}
+ 24.802u {vdd} 25.000u {vdd} 25.002u {0} 25.200u {0} 25.202u {vdd} 25.400u {vdd}
+ 25.402u {0} 25.600u {0} 25.602u {vdd} 25.800u {vdd} 25.802u {0} 26.000u {0}
+ 26.002u {vdd} 26.200u {vdd} 26.202u {0} 26.400u {0} 26.402u {vdd} 26.600u {vdd}
+ 26.602u {0} 26.800u {0} 26.802u {vdd} 27.000u {vdd} 27.002u {0} 27.200u {0}
+ 27.202u {vdd} 27.400u {vdd} 27.402u {0} 27.600u {0} 27.602u {vdd} 27.800u {vdd}
+ 27.802u {0} 28.000u {0} 28.002u {vdd} 28.200u {vdd} 28.202u {0} 28.400u {0}
+ 28.402u {vdd} 28.600u {vdd} 28.602u {0} 28.800u {0} 28.802u {vdd} 29.000u {vdd}
+ 29.002u {0} 29.200u {0} 29.202u {vdd} 29.400u {vdd} 29.402u {0} 29.600u {0}
+ 29.602u {vdd} 29.800u {vdd} 29.802u {0} 30.000u {0} 30.002u {vdd} 30.200u {vdd}
+ 30.202u {0} 30.400u {0} 30.402u {vdd} 33.000u {vdd} 33.002u {0}
Xbuffer_code0 code0_source 0 0 vdd_logic vdd_logic code0 sky130_fd_sc_hd__buf_2
Vcode1 code1_source 0 pwl
+ 0.000u {0} 3.400u {0} 3.402u {vdd} 3.800u {vdd} 3.802u {0} 4.200u {0}
+ 4.202u {vdd} 4.600u {vdd} 4.602u {0} 5.000u {0} 5.002u {vdd} 5.400u {vdd}
+ 5.402u {0} 5.800u {0} 5.802u {vdd} 6.200u {vdd} 6.202u {0} 6.600u {0}
+ 6.602u {vdd} 7.000u {vdd} 7.002u {0} 7.400u {0} 7.402u {vdd} 7.800u {vdd}
+ 7.802u {0} 8.200u {0} 8.202u {vdd} 8.600u {vdd} 8.602u {0} 9.000u {0}
+ 9.002u {vdd} 9.400u {vdd} 9.402u {0} 9.800u {0} 9.802u {vdd} 10.200u {vdd}
+ 10.202u {0} 10.600u {0} 10.602u {vdd} 11.000u {vdd} 11.002u {0} 11.400u {0}
+ 11.402u {vdd} 11.800u {vdd} 11.802u {0} 12.200u {0} 12.202u {vdd} 12.600u {vdd}
+ 12.602u {0} 13.000u {0} 13.002u {vdd} 13.400u {vdd} 13.402u {0} 13.800u {0}
+ 13.802u {vdd} 14.200u {vdd} 14.202u {0} 14.600u {0} 14.602u {vdd} 15.000u {vdd}
+ 15.002u {0} 15.400u {0} 15.402u {vdd} 15.800u {vdd} 15.802u {0} 18.200u {0}
+ 18.202u {vdd} 18.600u {vdd} 18.602u {0} 19.000u {0} 19.002u {vdd} 19.400u {vdd}
+ 19.402u {0} 19.800u {0} 19.802u {vdd} 20.200u {vdd} 20.202u {0} 20.600u {0}
+ 20.602u {vdd} 21.000u {vdd} 21.002u {0} 21.400u {0} 21.402u {vdd} 21.800u {vdd}
+ 21.802u {0} 22.200u {0} 22.202u {vdd} 22.600u {vdd} 22.602u {0} 23.000u {0}
+ 23.002u {vdd} 23.400u {vdd} 23.402u {0} 23.800u {0} 23.802u {vdd} 24.200u {vdd}
+ 24.202u {0} 24.600u {0} 24.602u {vdd} 25.000u {vdd} 25.002u {0} 25.400u {0}
+ 25.402u {vdd} 25.800u {vdd} 25.802u {0} 26.200u {0} 26.202u {vdd} 26.600u {vdd}
+ 26.602u {0} 27.000u {0} 27.002u {vdd} 27.400u {vdd} 27.402u {0} 27.800u {0}
+ 27.802u {vdd} 28.200u {vdd} 28.202u {0} 28.600u {0} 28.602u {vdd} 29.000u {vdd}
+ 29.002u {0} 29.400u {0} 29.402u {vdd} 29.800u {vdd} 29.802u {0} 30.200u {0}
+ 30.202u {vdd} 33.000u {vdd} 33.002u {0}
Xbuffer_code1 code1_source 0 0 vdd_logic vdd_logic code1 sky130_fd_sc_hd__buf_2
Vcode2 code2_source 0 pwl
+ 0.000u {0} 3.800u {0} 3.802u {vdd} 4.600u {vdd} 4.602u {0} 5.400u {0}
+ 5.402u {vdd} 6.200u {vdd} 6.202u {0} 7.000u {0} 7.002u {vdd} 7.800u {vdd}
+ 7.802u {0} 8.600u {0} 8.602u {vdd} 9.400u {vdd} 9.402u {0} 10.200u {0}
+ 10.202u {vdd} 11.000u {vdd} 11.002u {0} 11.800u {0} 11.802u {vdd} 12.600u {vdd}
+ 12.602u {0} 13.400u {0} 13.402u {vdd} 14.200u {vdd} 14.202u {0} 15.000u {0}
+ 15.002u {vdd} 15.800u {vdd} 15.802u {0} 18.600u {0} 18.602u {vdd} 19.400u {vdd}
+ 19.402u {0} 20.200u {0} 20.202u {vdd} 21.000u {vdd} 21.002u {0} 21.800u {0}
+ 21.802u {vdd} 22.600u {vdd} 22.602u {0} 23.400u {0} 23.402u {vdd} 24.200u {vdd}
+ 24.202u {0} 25.000u {0} 25.002u {vdd} 25.800u {vdd} 25.802u {0} 26.600u {0}
+ 26.602u {vdd} 27.400u {vdd} 27.402u {0} 28.200u {0} 28.202u {vdd} 29.000u {vdd}
+ 29.002u {0} 29.800u {0} 29.802u {vdd} 33.000u {vdd} 33.002u {0}
Xbuffer_code2 code2_source 0 0 vdd_logic vdd_logic code2 sky130_fd_sc_hd__buf_2
Vcode3 code3_source 0 pwl
+ 0.000u {0} 4.600u {0} 4.602u {vdd} 6.200u {vdd} 6.202u {0} 7.800u {0}
+ 7.802u {vdd} 9.400u {vdd} 9.402u {0} 11.000u {0} 11.002u {vdd} 12.600u {vdd}
+ 12.602u {0} 14.200u {0} 14.202u {vdd} 15.800u {vdd} 15.802u {0} 19.400u {0}
+ 19.402u {vdd} 21.000u {vdd} 21.002u {0} 22.600u {0} 22.602u {vdd} 24.200u {vdd}
+ 24.202u {0} 25.800u {0} 25.802u {vdd} 27.400u {vdd} 27.402u {0} 29.000u {0}
+ 29.002u {vdd} 33.000u {vdd} 33.002u {0}
Xbuffer_code3 code3_source 0 0 vdd_logic vdd_logic code3 sky130_fd_sc_hd__buf_2
Vcode4 code4_source 0 pwl
+ 0.000u {0} 6.200u {0} 6.202u {vdd} 9.400u {vdd} 9.402u {0} 12.600u {0}
+ 12.602u {vdd} 15.800u {vdd} 15.802u {0} 21.000u {0} 21.002u {vdd} 24.200u {vdd}
+ 24.202u {0} 27.400u {0} 27.402u {vdd} 33.000u {vdd} 33.002u {0}
Xbuffer_code4 code4_source 0 0 vdd_logic vdd_logic code4 sky130_fd_sc_hd__buf_2
Vcode5 code5_source 0 pwl
+ 0.000u {0} 9.400u {0} 9.402u {vdd} 15.800u {vdd} 15.802u {0} 24.200u {0}
+ 24.202u {vdd} 33.000u {vdd} 33.002u {0}
Xbuffer_code5 code5_source 0 0 vdd_logic vdd_logic code5 sky130_fd_sc_hd__buf_2
Vtrim0 trim0_source 0 pwl
+ 0.000u {0} 15.800u {0} 15.802u {vdd} 38.000u {vdd} 38.002u {0}
Xbuffer_trim0 trim0_source 0 0 vdd_logic vdd_logic trim0 sky130_fd_sc_hd__buf_2
Vtrim1 trim1_source 0 pwl
+ 0.000u {0} 15.800u {0} 15.802u {vdd} 38.000u {vdd} 38.002u {0}
Xbuffer_trim1 trim1_source 0 0 vdd_logic vdd_logic trim1 sky130_fd_sc_hd__buf_2
Vtrim2 trim2_source 0 pwl
+ 0.000u {0} 15.800u {0} 15.802u {vdd} 38.000u {vdd} 38.002u {0}
Xbuffer_trim2 trim2_source 0 0 vdd_logic vdd_logic trim2 sky130_fd_sc_hd__buf_2
Vtrim3 trim3_source 0 pwl
+ 0.000u {0} 15.800u {0} 15.802u {vdd} 38.000u {vdd} 38.002u {0}
Xbuffer_trim3 trim3_source 0 0 vdd_logic vdd_logic trim3 sky130_fd_sc_hd__buf_2
Vbias_en bias_en_source 0 pwl
+ 0.000u {0} 0.500u {0} 0.502u {vdd} 33.400u {vdd} 33.402u {0}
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
  let sample = 17.8u + (k + 1) * 0.2u - 5n
  meas tran vsample find v(vdac) at=$&sample
  let vdac_codes[k] = vsample
  let k = k + 1
end
let steps = vdac_codes[1,63] - vdac_codes[0,62]
let step_min_mv = vecmin(steps) * gain * 1000
meas tran vdac_code0_trim0 find v(vdac) at=3.1950u
meas tran vdac_code1_trim0 find v(vdac) at=3.3950u
meas tran vdac_code62_trim0 find v(vdac) at=15.5950u
meas tran vdac_code63_trim0 find v(vdac) at=15.7950u
meas tran vdac_code0_trim15 find v(vdac) at=17.9950u
meas tran vdac_code1_trim15 find v(vdac) at=18.1950u
meas tran vdac_code62_trim15 find v(vdac) at=30.3950u
meas tran vdac_code63_trim15 find v(vdac) at=30.5950u
meas tran vtr_v find v(vtr) at=30.5950u
meas tran istr_ua_raw find i(vsink_meter) at=30.5950u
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
