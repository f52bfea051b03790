boophase capture flip-flop, clock to q into 12 fF
.param period=2n
* a 200 ps ramp, 120 ps from 20 to 80 %, the slowest clk_out edge that the delay line's row allows
.param edge=200p

vsupply vdd 0 {vdd}

* rising clock edges at 1, 3 and 5 ns, each crossing vdd/2 half an edge later
vclk clk 0 pulse(0 {vdd} 1n {edge} {edge} {period/2 - edge} {period})

* d low for the first edge, which sets the state, then high for the second edge and low for the
* third; each change comes 1.5 ns ahead of its sampling edge
vd d 0 pwl(0 0 1.5n 0 {1.5n + edge} {vdd} 3.5n {vdd} {3.5n + edge} 0)

xdut d clk q vdd 0 capture_ff
cload q 0 12f

.control
set num_threads=1
save v(vdd) v(clk) v(d) v(q)
tran 1p 6.5n 0 5p

let half = v(vdd)[0] / 2
meas tran rise_delay trig v(clk) val=$&half rise=2 targ v(q) val=$&half rise=1 td=2.5n
meas tran fall_delay trig v(clk) val=$&half rise=3 targ v(q) val=$&half fall=1 td=4.5n

* q must hold each captured value until the next edge
meas tran q_zero find v(q) at=2.9n
meas tran q_one find v(q) at=4.9n
meas tran q_last find v(q) at=6.4n

* a missing measure leaves its vector undefined, which ends the run with an error here
let rise_ps = 1e12 * rise_delay
let fall_ps = 1e12 * fall_delay
let clk_to_q_ps = max(rise_ps, fall_ps)
let low = 0.1 * v(vdd)[0]
let high = 0.9 * v(vdd)[0]
if q_zero gt low or q_one lt high or q_last gt low
  echo "q does not follow d: $&q_zero $&q_one $&q_last V after the three edges"
  let clk_to_q_ps = 1e6
end
echo "rise_ps = $&rise_ps"
echo "fall_ps = $&fall_ps"
echo "clk_to_q_ps = $&clk_to_q_ps"
.endc
.end
