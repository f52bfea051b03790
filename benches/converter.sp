boophase converter delays from a comparator and the clock buffer
.param period=2n
.param edge=75p
.param clk_delay=0.5n

vsupply vdd 0 {vdd}
iref vdd iref 100u

* converters on their own supplies for their current
vconverter vdd_converter 0 {vdd}
vconverter_clock vdd_converter_clock 0 {vdd}

* 500 MHz clock, 400 mV peak differential, 60 ps 10-90 edges
vcp ecp 0 pulse(0.9 1.3 {clk_delay} {edge} {edge} {period/2 - edge} {period})
vcn ecn 0 pulse(1.3 0.9 {clk_delay} {edge} {edge} {period/2 - edge} {period})
rcp ecp clk_p 50
rcn ecn clk_n 50

* gain-stage output levels (vdd - 0.25 V, 1.12 kohm) with 100 mV differential that changes sign
* at each rising clk_p, half a period ahead of the sampling edge
vgp egp 0 pulse({vdd - 0.2} {vdd - 0.3} {clk_delay} {edge} {edge} {period - edge} {2*period})
vgn egn 0 pulse({vdd - 0.3} {vdd - 0.2} {clk_delay} {edge} {edge} {period - edge} {2*period})
rgp egp o0p 1.12k
rgn egn o0n 1.12k
vquiet oq 0 {vdd - 0.25}

xbias iref ib_buffer_i ib_buffer_q ib_preamp ib_comparator0 ib_comparator1 ib_comparator2 ib_comparator3 ib_clock ib_converter0 ib_converter1 ib_converter2 ib_converter3 ib_converter_clock vdd 0 bias
xclock clk_p clk_n latchp latchn convp convn ib_clock vdd 0 clock_buffer

* comparator 0 drives the data converter, the other three load the latch clock lines
xcomparator0 o0p o0n latchp latchn c0p c0n ib_comparator0 vdd 0 comparator
xcomparator1 oq oq latchp latchn c1p c1n ib_comparator1 vdd 0 comparator
xcomparator2 oq oq latchp latchn c2p c2n ib_comparator2 vdd 0 comparator
xcomparator3 oq oq latchp latchn c3p c3n ib_comparator3 vdd 0 comparator

xconverter0 c0p c0n d0 ib_converter0 vdd_converter 0 cml_to_cmos
xconverter_clock convp convn clk_early ib_converter_clock vdd_converter_clock 0 cml_to_cmos
xclock_delay clk_early clk_out vdd 0 clock_delay

* the data converter's flip-flop, and three more for the four clock pins on clk_out
xcapture0 d0 clk_out code0 vdd 0 capture_ff
xcapture1 0 clk_out code1 vdd 0 capture_ff
xcapture2 0 clk_out code2 vdd 0 capture_ff
xcapture3 0 clk_out code3 vdd 0 capture_ff

* wire loads as in the whole circuit
xwc0p c0p 0 sky130_fd_pr__cap_mim_m3_1 w=2.24 l=2.24
xwc0n c0n 0 sky130_fd_pr__cap_mim_m3_1 w=2.24 l=2.24
xwconvp convp 0 sky130_fd_pr__cap_mim_m3_1 w=2.24 l=2.24
xwconvn convn 0 sky130_fd_pr__cap_mim_m3_1 w=2.24 l=2.24
xwd0 d0 0 sky130_fd_pr__cap_mim_m3_1 w=1.58 l=1.58
xwclk clk_out 0 sky130_fd_pr__cap_mim_m3_1 w=3.16 l=3.16
xlclk clk_out 0 sky130_fd_pr__cap_mim_m3_1 w=3.16 l=3.16
xlc0 code0 0 sky130_fd_pr__cap_mim_m3_1 w=2.45 l=2.45

.control
set num_threads=1
save v(vdd) v(clk_p) v(clk_n) v(c0p) v(c0n) v(convp) v(convn) v(d0) v(clk_early) v(clk_out) vconverter#branch vconverter_clock#branch
tran 2p 24n 0 10p

* edges after 13 ns, where the decisions of the edge at 11.54 ns have settled
let half = v(vdd)[0] / 2
let clock = v(clk_p) - v(clk_n)
let data = v(c0p) - v(c0n)
let converter_clock = v(convp) - v(convn)

* data converter, from the comparator's crossing to d0
meas tran data_rise trig data val=0 rise=1 td=13n targ v(d0) val=$&half rise=1 td=13n
meas tran data_fall trig data val=0 fall=1 td=13n targ v(d0) val=$&half fall=1 td=13n

* clock converter, from its input's crossing to clk_early
meas tran clock_rise trig converter_clock val=0 rise=1 td=13n targ v(clk_early) val=$&half rise=1 td=13n
meas tran clock_fall trig converter_clock val=0 fall=1 td=13n targ v(clk_early) val=$&half fall=1 td=13n

* high time over the period, from the first rising edge after 13 ns
meas tran data_up when v(d0)=$&half rise=1 td=13n
meas tran data_down when v(d0)=$&half fall=1 td=$&data_up
meas tran data_next when v(d0)=$&half rise=1 td=$&data_down
meas tran clock_up when v(clk_early)=$&half rise=1 td=13n
meas tran clock_down when v(clk_early)=$&half fall=1 td=$&clock_up
meas tran clock_next when v(clk_early)=$&half rise=1 td=$&clock_down
meas tran clk_out_up when v(clk_out)=$&half rise=1 td=13n
meas tran clk_out_down when v(clk_out)=$&half fall=1 td=$&clk_out_up
meas tran clk_out_next when v(clk_out)=$&half rise=1 td=$&clk_out_down

* d0 after the sampling (falling) edge and clk_out after the rising edge of clk_p, whose pin
* crossings fall mid-ramp at 1.5375 ns and 0.5375 ns plus whole periods
meas tran d0_rise_at when v(d0)=$&half rise=1 td=13n
meas tran d0_fall_at when v(d0)=$&half fall=1 td=13n
meas tran clk_out_at when v(clk_out)=$&half rise=1 td=13n
let sample_to_rise = d0_rise_at - 1.5375e-9 - 2e-9 * floor((d0_rise_at - 1.5375e-9) / 2e-9)
let sample_to_fall = d0_fall_at - 1.5375e-9 - 2e-9 * floor((d0_fall_at - 1.5375e-9) / 2e-9)
let clk_out_delay = clk_out_at - 0.5375e-9 - 2e-9 * floor((clk_out_at - 0.5375e-9) / 2e-9)

* mean supply current of each converter over two data periods
meas tran data_current avg vconverter#branch from=13n to=21n
meas tran clock_current avg vconverter_clock#branch from=13n to=21n

* a missing measure leaves its vector undefined, which ends the run with an error here
let data_rise_ps = 1e12 * data_rise
let data_fall_ps = 1e12 * data_fall
let sample_to_rise_ps = 1e12 * sample_to_rise
let sample_to_fall_ps = 1e12 * sample_to_fall
let data_duty = 100 * (data_down - data_up) / (data_next - data_up)
let clock_rise_ps = 1e12 * clock_rise
let clock_fall_ps = 1e12 * clock_fall
let clock_duty = 100 * (clock_down - clock_up) / (clock_next - clock_up)
let clk_out_ps = 1e12 * clk_out_delay
let clk_out_duty = 100 * (clk_out_down - clk_out_up) / (clk_out_next - clk_out_up)
let data_uw = -1e6 * data_current * v(vdd)[0]
let clock_uw = -1e6 * clock_current * v(vdd)[0]
echo "data_rise_ps = $&data_rise_ps"
echo "data_fall_ps = $&data_fall_ps"
echo "sample_to_rise_ps = $&sample_to_rise_ps"
echo "sample_to_fall_ps = $&sample_to_fall_ps"
echo "data_duty_percent = $&data_duty"
echo "clock_rise_ps = $&clock_rise_ps"
echo "clock_fall_ps = $&clock_fall_ps"
echo "clock_duty_percent = $&clock_duty"
echo "clk_out_ps = $&clk_out_ps"
echo "clk_out_duty_percent = $&clk_out_duty"
echo "data_converter_uw = $&data_uw"
echo "clock_converter_uw = $&clock_uw"
.endc
.end
