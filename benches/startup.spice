startup bench: reference current after BIAS_EN rises and after VDDH ramps up
.include $ROOT/spice/pa_top.spice

* SUPPLIES
* copy E: VDDH steady, BIAS_EN rises at 0.5 us; copy R: BIAS_EN high, VDDH ramps from 0.5 us
VDD VDD 0 {vdd}
VDDH VDDH 0 {vddh}
VDHR VDDHR 0 PWL(0 0 0.5u 0 1.5u {vddh})

* PINS
* 1 kohm MCU outputs, top code, highest trim
VEN ENS 0 PWL(0 0 0.5u 0 0.5002u {vdd})
RENE ENS BIAS_ENE 1k
VHI HIS 0 {vdd}
RENR HIS BIAS_ENR 1k
RPIN HIS PIN 1k

* ENABLE COPY
XDACE PIN PIN PIN PIN PIN PIN PIN PIN PIN PIN BIAS_ENE ISTRE PD_HE VDACE VTRE VDD VDDH 0 pa_dac
XAMPE VDACE VTRE VCASCE VCASCE IBIASE PD_HE VDDH 0 pa_opamp
XBIASE PD_HE IBIASE_B ISTRE_B VDDH 0 pa_bias
* ammeters in the reference wires
VIE ISTRE_B ISTRE 0
VIBE IBIASE_B IBIASE 0
XCDE VCASCE 0 sky130_fd_pr__cap_mim_m3_1 W=200 L=200

* RAMP COPY
XDACR PIN PIN PIN PIN PIN PIN PIN PIN PIN PIN BIAS_ENR ISTRR PD_HR VDACR VTRR VDD VDDHR 0 pa_dac
XAMPR VDACR VTRR VCASCR VCASCR IBIASR PD_HR VDDHR 0 pa_opamp
XBIASR PD_HR IBIASR_B ISTRR_B VDDHR 0 pa_bias
VIR ISTRR_B ISTRR 0
VIBR IBIASR_B IBIASR 0
XCDR VCASCR 0 sky130_fd_pr__cap_mim_m3_1 W=200 L=200

* VDD ABSENT
* a third copy with VDDH up and VDD at 0 V, its pins held low by the unpowered MCU
VDDZ VDDZ 0 0
VDDHZ VDDHZ 0 {vddh}
RPZ 0 PINZ 1k
XDACZ PINZ PINZ PINZ PINZ PINZ PINZ PINZ PINZ PINZ PINZ PINZ ISTRZ PD_HZ VDACZ VTRZ VDDZ VDDHZ 0 pa_dac
XAMPZ VDACZ VTRZ VCASCZ VCASCZ IBIASZ PD_HZ VDDHZ 0 pa_opamp
XBIASZ PD_HZ IBIASZ ISTRZ VDDHZ 0 pa_bias
XCDZ VCASCZ 0 sky130_fd_pr__cap_mim_m3_1 W=200 L=200

.save i(VDDHZ) i(VIE) i(VIR) i(VIBE) i(VIBR)
.control
set num_threads=1
tran 1n 6u 0 5n
set wr_singlescale
set wr_vecnames
wrdata startup.txt i(VIE) i(VIR) i(VIBE) i(VIBR) i(VDDHZ)
.endc
.end
