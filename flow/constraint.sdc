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
# Rank 0 passes word[15:0] straight through while WCK is low, so those bits must settle 15 ps
# before WCK falls. It latches word[31:16] on the next WCK rise and passes them while WCK is
# high, so those bits have the whole period less 15 ps. Every bit must hold 15 ps past WCK
# rising. The load is the 30 um word wire and a rank 0 input.
set crossing_margin 15.0
set word_ports [get_ports {word[*]}]
set low_half [get_ports {word[0] word[1] word[2] word[3] word[4] word[5] word[6] word[7]
                         word[8] word[9] word[10] word[11] word[12] word[13] word[14] word[15]}]
set high_half [get_ports {word[16] word[17] word[18] word[19] word[20] word[21] word[22] word[23]
                          word[24] word[25] word[26] word[27] word[28] word[29] word[30] word[31]}]
set_output_delay -clock wck -max [expr {$period / 2 + $crossing_margin}] $low_half
set_output_delay -clock wck -max $crossing_margin $high_half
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
