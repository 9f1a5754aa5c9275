current_design rx_ctrl

# ps and fF, as the asap7 libraries
set ck2g_period 500
set ck1g_period [expr {2 * $ck2g_period}]

# clocks
create_clock -name ck2g -period $ck2g_period [get_ports ck2g]
# on the inverter after the divider flop, because the tree builder crashes on a clock generated at the flop's own pin
create_generated_clock -name ck1g -source [get_ports ck2g] -divide_by 2 [get_pins u_word_deser.u_ck1g_driver/Y]
set_clock_uncertainty -setup 10 [all_clocks]
set_clock_uncertainty -hold 5 [all_clocks]

# the word and the core reset load only on the ck2g edges where ck1g falls, half a
# ck1g period before ck1g takes them, so their hold is checked against the next such edge
set crossing [get_cells {u_word_deser.word_data* u_word_deser.word_err* u_word_deser.rst_core_n*}]
set_multicycle_path -hold 1 -start -from $crossing -to [get_clocks ck1g]

# 5% derate
set_timing_derate -early 0.95 -cell_delay -net_delay
set_timing_derate -late 1.05 -cell_delay -net_delay

# drive and load
set_input_transition 20 [all_inputs]
set_load 5 [all_outputs]

# deserialiser words, valid from 150 ps before to 100 ps after the rising edge of ck2g at the ports
set words [get_ports {din[*] ein[*]}]
set_input_delay -clock ck2g -max [expr {$ck2g_period - 150}] $words
set_input_delay -clock ck2g -min 100 $words

# reset, retimed on ck2g
set_input_delay -clock ck2g -max [expr {0.4 * $ck2g_period}] [get_ports rst_n]
set_input_delay -clock ck2g -min [expr {0.1 * $ck2g_period}] [get_ports rst_n]

# the comparator and the register host run on ck1g as it leaves the port
set word_clock [list -clock ck1g -reference_pin [get_ports ck1g]]
set_input_delay {*}$word_clock -max [expr {0.5 * $ck1g_period}] [get_ports cmp]
set_input_delay {*}$word_clock -min [expr {0.05 * $ck1g_period}] [get_ports cmp]
set host [get_ports {reg_addr[*] reg_wdata[*] reg_we}]
set_input_delay {*}$word_clock -max [expr {0.4 * $ck1g_period}] $host
set_input_delay {*}$word_clock -min [expr {0.05 * $ck1g_period}] $host

set launched [get_ports {data[*] err[*] pi_q[*] pi_si pi_sq lad_rd[*] lad_th[*] pk_en pk_rst pk_pol pk_ref
  pk_rng[*] bc_valid bc_mode[*] bc_pre[*] bc_post[*] reg_rdata[*] trained locked fail}]
set_output_delay {*}$word_clock -max [expr {0.4 * $ck1g_period}] $launched
set_output_delay {*}$word_clock -min [expr {-0.05 * $ck1g_period}] $launched

# the word clock leaves from the divider on ck2g
set_output_delay -clock ck2g -max [expr {0.4 * $ck2g_period}] [get_ports ck1g]
set_output_delay -clock ck2g -min [expr {-0.05 * $ck2g_period}] [get_ports ck1g]
