stability bench: buffer loop gain into C_dec and the cascode gate at codes 0, 1 and 63
.include $ROOT/spice/pa_top.spice
.param b0=0 b1=0 b2=0 b3=0 b4=0 b5=0

* SUPPLIES
VDD VDD 0 {vdd}
VDDH VDDH 0 {vddh}

* PINS
* 1 kohm MCU outputs, highest trim
VHI HIS 0 {vdd}
RBE HIS BIAS_EN 1k
RTR0 HIS TRIM0 1k
RTR1 HIS TRIM1 1k
RTR2 HIS TRIM2 1k
RTR3 HIS TRIM3 1k
VC0 CS0 0 {b0*vdd}
VC1 CS1 0 {b1*vdd}
VC2 CS2 0 {b2*vdd}
VC3 CS3 0 {b3*vdd}
VC4 CS4 0 {b4*vdd}
VC5 CS5 0 {b5*vdd}
RC0 CS0 CODE0 1k
RC1 CS1 CODE1 1k
RC2 CS2 CODE2 1k
RC3 CS3 CODE3 1k
RC4 CS4 CODE4 1k
RC5 CS5 CODE5 1k

* BLOCKS
* as in pa_top, with the sense wire of the buffer opened for the loop probe
XDAC CODE0 CODE1 CODE2 CODE3 CODE4 CODE5 TRIM0 TRIM1 TRIM2 TRIM3 BIAS_EN ISTR PD_H VDAC VTR
+ VDD VDDH 0 pa_dac
XAMP VDAC VTR VSENSE VCASC IBIAS PD_H VDDH 0 pa_opamp
XBIAS PD_H IBIAS ISTR VDDH 0 pa_bias
* DRV low holds the switch off, the drain pulled to VDD; the margin with the switch held on
* instead differed by 0.4 deg at tt
VDRV DRVS 0 0
RDRV DRVS DRV 1k
RDR VDD DRAIN 1k
XCORE DRV VCASC PD_H DRAIN VDD 0 pa_core
CWV VCASC 0 60f

* LOOP PROBE
* series injection in the sense wire: the divider's input is megohms against C_dec's
* impedance at VCASC, so the voltage ratio alone gives the loop gain
VINJ VSENSE VCASC DC 0 AC 1

.control
set num_threads=1
let pmw = 360

alterparam b0=0
reset
op
let vcasc_code0 = v(vcasc)
echo "vcasc_code0_v = $&vcasc_code0"
ac dec 20 1k 1g
let loop = -v(vcasc)/v(vsense)
let mag = db(loop)
let phase = 180/pi*cph(loop)
meas ac ugb_code0 when mag=0 fall=1
meas ac phase_code0 find phase when mag=0 fall=1
let pm_code0 = 180 + phase_code0
let pmw = min(pmw, pm_code0)
echo "pm_code0_deg = $&pm_code0"

alterparam b0=1
reset
op
let vcasc_code1 = v(vcasc)
echo "vcasc_code1_v = $&vcasc_code1"
ac dec 20 1k 1g
let loop = -v(vcasc)/v(vsense)
let mag = db(loop)
let phase = 180/pi*cph(loop)
meas ac ugb_code1 when mag=0 fall=1
meas ac phase_code1 find phase when mag=0 fall=1
let pm_code1 = 180 + phase_code1
let pmw = min(pmw, pm_code1)
echo "pm_code1_deg = $&pm_code1"

alterparam b1=1
alterparam b2=1
alterparam b3=1
alterparam b4=1
alterparam b5=1
reset
op
let vcasc_code63 = v(vcasc)
echo "vcasc_code63_v = $&vcasc_code63"
ac dec 20 1k 1g
let loop = -v(vcasc)/v(vsense)
let mag = db(loop)
let phase = 180/pi*cph(loop)
meas ac ugb_code63 when mag=0 fall=1
meas ac phase_code63 find phase when mag=0 fall=1
let pm_code63 = 180 + phase_code63
let pmw = min(pmw, pm_code63)
echo "pm_code63_deg = $&pm_code63"

echo "pm_deg = $&pmw"
.endc
.end
