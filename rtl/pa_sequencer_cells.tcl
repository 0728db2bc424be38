set kit $::env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd
set liberty $kit/lib/sky130_fd_sc_hd__tt_025C_1v80.lib
set cell_spice $kit/spice/sky130_fd_sc_hd.spice
set stubs build/pa_sequencer_cells_stubs.v
set netlist build/pa_sequencer_cells.spice

# Isolation cells carry extra supply pins, and probe cells are no logic.
set dont_use {-dont_use *__lpflow_* -dont_use *__probe_*}

# SYNTHESIS
# The wrapper goes through read_verilog, because read_slang reorders its scalar ports.
yosys read_slang rtl/pa_sequencer.sv
yosys read_verilog -sv rtl/pa_sequencer_cells.sv
yosys hierarchy -check -top pa_sequencer_cells
yosys synth -top pa_sequencer_cells -flatten
yosys check -assert
yosys dfflibmap {*}$dont_use -liberty $liberty
yosys abc {*}$dont_use -liberty $liberty
yosys opt_clean -purge
yosys tee -o build/pa_sequencer_cells.stat stat -liberty $liberty

# PIN ORDER
# write_spice orders each instance's pins as the ports of a module of the same name, so every
# kit cell gets a stub copied from its .subckt line, supply pins included.
set source [open $cell_spice r]
set output [open $stubs w]
while {[gets $source line] >= 0} {
  if {[regexp -nocase {^\.subckt\s+(sky130_fd_sc_hd__\S+)\s+(.*)$} $line -> name pins]} {
    set pins [regexp -all -inline {\S+} $pins]
    puts $output "module $name ([join $pins {, }]);\n  inout [join $pins {, }];\nendmodule"
  }
}
close $source
close $output
yosys read_verilog -lib $stubs

# SUPPLIES
yosys cd pa_sequencer_cells
yosys rename -enumerate t:sky130_fd_sc_hd__*
foreach entry [yosys tee -q -s result.string select -list t:sky130_fd_sc_hd__*] {
  set cell [lindex [split $entry /] end]
  foreach {pin net} {VPWR VDD VPB VDD VGND VSS VNB VSS} {
    yosys connect -port $cell $pin $net
  }
}
yosys cd

# NETLIST
yosys setattr -mod -unset top pa_sequencer_cells
yosys write_spice -neg VSS -pos VDD $netlist

set ports {CLK RST_N EN OVP TARGET0 TARGET1 TARGET2 TARGET3 TARGET4 TARGET5 BIAS_EN RF_EN CODE0 CODE1
  CODE2 CODE3 CODE4 CODE5 READY LIMIT VDD VSS}
set header [exec grep -m1 {^\.SUBCKT pa_sequencer_cells } $netlist]
if {[lrange $header 2 end] ne [list {*}$ports]} {
  error "port order of $netlist: $header"
}
