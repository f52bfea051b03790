# rst_n comes from a host register on clk_out with no minimum delay, while the registers here see
# clk_out after the clock tree, so its input buffer is the delay cell clkdlybuf4s15_1 (0.14 ns at
# the fast corner against buf_2's 0.09 ns, 0.42 ns against 0.28 ns at the slow corner at -40 C),
# held against repair.
set loads [get_pins -of_objects [get_nets rst_n]]
if { [llength $loads] != 1 } {
  error "rst_n drives [llength $loads] pins, where buffer_ports leaves one"
}
set buffer [get_cells -of_objects [lindex $loads 0]]
replace_cell $buffer sky130_fd_sc_hd__clkdlybuf4s15_1
set_dont_touch $buffer
puts "rst_n input buffer [get_full_name $buffer] is now sky130_fd_sc_hd__clkdlybuf4s15_1"
