# CLOCK
set period 31.25
create_clock -name clk -period $period [get_ports clk]
set_clock_uncertainty 0.25 [get_clocks clk]
set_clock_transition 0.15 [get_clocks clk]

# MCU AND DETECTOR INTERFACE
# TARGET comes from MCU registers; EN and OVP (from pa_ovp) are asynchronous and enter through
# two flops, so their delay only times the first flop. Outputs go to MCU or analog inputs. A
# quarter period each.
set io_delay [expr {0.25 * $period}]
set inputs [all_inputs -no_clocks]
set_input_delay $io_delay -clock clk $inputs
set_output_delay $io_delay -clock clk [all_outputs]
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X $inputs
set_load 0.02 [all_outputs]

# DERATE
set_timing_derate -early 0.95
set_timing_derate -late 1.05
