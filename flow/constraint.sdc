# bastap logic constraints, in ps and fF

current_design bastap_logic

# Word clock from the slice's divider
set period 1280.0
create_clock -name wck -period $period [get_ports clk]
set_clock_uncertainty 10 [get_clocks wck]

# Derate every path by 5 %
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# Word to rank 0
# Rank 0 reads D while WCK is low, so D must settle before WCK falls and hold past WCK
# rising, each with the 15 ps crossing margin. The load is the 30 um word wire and a rank 0 input.
set crossing_margin 15.0
set word_ports [get_ports {word[*]}]
set_output_delay -clock wck -max [expr {$period / 2 + $crossing_margin}] $word_ports
set_output_delay -clock wck -min [expr {-$crossing_margin}] $word_ports
set_load 7.0 $word_ports

# Static codes to the slice and the register read port
set code_ports [get_ports {trim[*] swap precode[*] maincode[*] postcode[*] reg_rdata[*]}]
set_output_delay -clock wck -max [expr {0.2 * $period}] $code_ports
set_output_delay -clock wck -min 0 $code_ports
set_load 4.0 $code_ports

# Host register port and reset, launched on WCK
set host_ports [get_ports {rst_n reg_write reg_addr[*] reg_wdata[*]}]
set_input_delay -clock wck -max [expr {0.2 * $period}] $host_ports
set_input_delay -clock wck -min 0 $host_ports

# Detector decision, held in the StrongARM's latch from shortly after each WCK edge
set_input_delay -clock wck -max 200 [get_ports dcc_up]
set_input_delay -clock wck -min 20 [get_ports dcc_up]

set_driving_cell -lib_cell BUFx2_ASAP7_75t_R -pin Y [all_inputs -no_clocks]
