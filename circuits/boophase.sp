.subckt boophase i_p i_n q_p q_n clk_p clk_n iref code0 code1 code2 code3 clk_out vdd vss
xbias iref ib_buffer_i ib_buffer_q ib_preamp ib_comparator0 ib_comparator1 ib_comparator2 ib_comparator3 ib_clock ib_converter0 ib_converter1 ib_converter2 ib_converter3 ib_converter_clock vdd vss bias

xbuffer_i i_p i_n bip bin ib_buffer_i vdd vss input_buffer
xbuffer_q q_p q_n bqp bqn ib_buffer_q vdd vss input_buffer

xcore bip bin bqp bqn clk_p clk_n c0p c0n c1p c1n c2p c2n c3p c3n convp convn ib_preamp ib_comparator0 ib_comparator1 ib_comparator2 ib_comparator3 ib_clock vdd vss core

xconverter0 c0p c0n d0 ib_converter0 vdd vss cml_to_cmos
xconverter1 c1p c1n d1 ib_converter1 vdd vss cml_to_cmos
xconverter2 c2p c2n d2 ib_converter2 vdd vss cml_to_cmos
xconverter3 c3p c3n d3 ib_converter3 vdd vss cml_to_cmos
xconverter_clock convp convn clk_early ib_converter_clock vdd vss cml_to_cmos
* moves the capture edge to the middle of the data window, late 1 mV decisions included
xclock_delay clk_early clk_out vdd vss clock_delay

xcapture0 d0 clk_out code0 vdd vss capture_ff
xcapture1 d1 clk_out code1 vdd vss capture_ff
xcapture2 d2 clk_out code2 vdd vss capture_ff
xcapture3 d3 clk_out code3 vdd vss capture_ff
.ends boophase
