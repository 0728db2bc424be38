* pa_macro: verramp_pa with the datasheet's pins, the sequencer's kit cells joined to pa_top
* An integrator includes beside this file: spice/pa_top.spice and its five blocks
* (pa_predriver, pa_core, pa_dac, pa_opamp, pa_bias), the sequencer's synthesised cells
* build/pa_sequencer_cells.spice (make seqnet, subcircuit pa_sequencer_cells) and the kit's
* standard-cell SPICE, $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice,
* with the kit's device models. DRAIN goes to the choke and the output network on the board.
.subckt pa_macro RF_IN CLK RST_N EN TARGET0 TARGET1 TARGET2 TARGET3 TARGET4 TARGET5
+ TRIM0 TRIM1 TRIM2 TRIM3 READY LIMIT DRAIN VDD VDDH VSS

* SEQUENCER
* rtl/pa_sequencer.sv as kit cells on VDD; CLK 32 MHz, RST_N and OVP asynchronous
XSEQ CLK RST_N EN OVP TARGET0 TARGET1 TARGET2 TARGET3 TARGET4 TARGET5 BIAS_EN RF_EN
+ CODE0 CODE1 CODE2 CODE3 CODE4 CODE5 READY LIMIT VDD VSS pa_sequencer_cells

* ANALOG BLOCKS
XPA RF_IN RF_EN BIAS_EN CODE0 CODE1 CODE2 CODE3 CODE4 CODE5 TRIM0 TRIM1 TRIM2 TRIM3
+ OVP DRAIN VDD VDDH VSS pa_top

* WIRE LOADS
* estimates, about 0.1 fF/um of metal 2: the code bus and BIAS_EN run about 200 um to
* pa_dac's level shifters, RF_EN about 300 um to the predriver's NAND, OVP about 300 um
* back from pa_ovp beside the core
CWB BIAS_EN VSS 20f
CWR RF_EN VSS 30f
CWO OVP VSS 30f
CWC0 CODE0 VSS 20f
CWC1 CODE1 VSS 20f
CWC2 CODE2 VSS 20f
CWC3 CODE3 VSS 20f
CWC4 CODE4 VSS 20f
CWC5 CODE5 VSS 20f
.ends pa_macro
