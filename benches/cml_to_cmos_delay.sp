cml_to_cmos delay from a comparator output to the flip-flop's d pin

vsupply vdd 0 {vdd}

* the bias block's mirror output into the diode
ibias vdd ibias 50u

* The comparator's slave output stage: its 0.4 mA tail steered between two 1 kohm res_high_po loads,
* so the swing follows the resistor corner as in the comparator. The current ramps over 170 ps,
* which gives about the 100 ps 20-80 % differential edge of the comparator output at ss_hot, the
* slowest of the four corners, at every corner. The output changes sign every 2 ns.
xloadp vdd inp 0 sky130_fd_pr__res_high_po w=1.41 l=3.135
xloadn vdd inn 0 sky130_fd_pr__res_high_po w=1.41 l=3.135
isteerp inp 0 pulse(0.4m 0 1n 170p 170p 1.83n 4n)
isteern inn 0 pulse(0 0.4m 1n 170p 170p 1.83n 4n)

xconverter inp inn out ibias vdd 0 cml_to_cmos

* one capture flip-flop's d pin and about 5 fF of wire
cload out 0 8f

.control
set num_threads=1
save v(vdd) v(inp) v(inn) v(out)
tran 1p 12n 0 5p

* edges after the first full period
let half = v(vdd)[0] / 2
let input = v(inp) - v(inn)
meas tran rise trig input val=0 rise=1 td=4n targ v(out) val=$&half rise=1 td=4n
meas tran fall trig input val=0 fall=1 td=4n targ v(out) val=$&half fall=1 td=4n
meas tran swing_high max input from=4n to=12n
meas tran swing_low min input from=4n to=12n

* a missing measure leaves its vector undefined, which ends the run with an error here
let rise_ps = 1e12 * rise
let fall_ps = 1e12 * fall
let delay_ps = max(rise_ps, fall_ps)
let swing_mv = 500 * (swing_high - swing_low)
echo "input_swing_mv = $&swing_mv"
echo "rise_ps = $&rise_ps"
echo "fall_ps = $&fall_ps"
echo "delay_ps = $&delay_ps"
.endc
.end
