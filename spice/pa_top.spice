* pa_top: the six analog blocks of the PA macro
.subckt pa_top RF_IN RF_EN BIAS_EN CODE0 CODE1 CODE2 CODE3 CODE4 CODE5 TRIM0 TRIM1 TRIM2 TRIM3
+ OVP DRAIN VDD VDDH VSS
XPRE RF_IN RF_EN DRV VDD VSS pa_predriver
XCORE DRV VCASC PD_H DRAIN VDD VSS pa_core
XDAC CODE0 CODE1 CODE2 CODE3 CODE4 CODE5 TRIM0 TRIM1 TRIM2 TRIM3 BIAS_EN ISTR PD_H VDAC VTR
+ VDD VDDH VSS pa_dac
* the buffer senses VCASC at the decoupling capacitor
XAMP VDAC VTR VCASC VCASC IBIAS PD_H VDDH VSS pa_opamp
XBIAS PD_H IBIAS ISTR VDDH VSS pa_bias
* senses the drain at the pad's route and the cascode gate at its decoupling
XOVP DRAIN VCASC PD_H OVP VDD VDDH VSS pa_ovp

* WIRE LOADS
* estimates for the routes between blocks
CWV VCASC VSS 60f
CWD VDAC VSS 20f
CWT VTR VSS 20f
CWP PD_H VSS 30f
CWR DRV VSS 10f
CWS OVP VSS 10f
* route from pa_core's DRAIN to the pad, about 150 um of 20 um wide metal 5; the pad itself
* sits in the package model of the benches
CWO DRAIN VSS 40f
.ends pa_top
