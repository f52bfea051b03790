boophase front end, slope of each combined channel at its crossings
.include circuits/boophase.sp

.param emf=0.2
vsupply vdd 0 {vdd}
iref vdd iref 100u
xbias iref ib_buffer_i ib_buffer_q ib_preamp ib_comparator0 ib_comparator1 ib_comparator2 ib_comparator3 ib_clock ib_converter0 ib_converter1 ib_converter2 ib_converter3 ib_converter_clock vdd 0 bias

* phasor angle in degrees as a dc sweep, 50 ohm sources at 1.1 V common mode;
* the sweep grid is offset by 0.125 deg so that no crossing falls on a grid point
vangle angle 0 0
bip eip 0 v=1.1 + emf/2*cos(v(angle)*pi/180)
bin ein 0 v=1.1 - emf/2*cos(v(angle)*pi/180)
bqp eqp 0 v=1.1 + emf/2*sin(v(angle)*pi/180)
bqn eqn 0 v=1.1 - emf/2*sin(v(angle)*pi/180)
rip eip i_p 50
rin ein i_n 50
rqp eqp q_p 50
rqn eqn q_n 50

xbuffer_i i_p i_n bip bin ib_buffer_i vdd 0 input_buffer
xbuffer_q q_p q_n bqp bqn ib_buffer_q vdd 0 input_buffer
xpreamp bip bin bqp bqn o0p o0n o1p o1n o2p o2n o3p o3n ib_preamp vdd 0 preamp

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* pin-to-EMF ratio at angle 0, then 100 mV and 600 mV at the pins
op
let ratio = (v(i_p) - v(i_n)) / 0.2
echo "pin_emf_ratio = $&ratio"
let emf_100 = 0.1 / ratio
let emf_600 = 0.6 / ratio
set emf_100 = "$&emf_100"
set emf_600 = "$&emf_600"

alterparam emf = $emf_100
reset
dc vangle 0.125 360.125 0.25
let c0 = v(xpreamp.s0p) - v(xpreamp.s0n)
let c1 = v(xpreamp.s1p) - v(xpreamp.s1n)
let c2 = v(xpreamp.s2p) - v(xpreamp.s2n)
let c3 = v(xpreamp.s3p) - v(xpreamp.s3n)
let pin_i = v(i_p) - v(i_n)
let pin_q = v(q_p) - v(q_n)
wrdata slope_100.dat c0 c1 c2 c3 pin_i pin_q

alterparam emf = $emf_600
reset
dc vangle 0.125 360.125 0.25
let c0 = v(xpreamp.s0p) - v(xpreamp.s0n)
let c1 = v(xpreamp.s1p) - v(xpreamp.s1n)
let c2 = v(xpreamp.s2p) - v(xpreamp.s2n)
let c3 = v(xpreamp.s3p) - v(xpreamp.s3n)
let pin_i = v(i_p) - v(i_n)
let pin_q = v(q_p) - v(q_n)
wrdata slope_600.dat c0 c1 c2 c3 pin_i pin_q
.endc
.end
