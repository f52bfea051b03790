boophase macro, the eight sector centres in turn, three clocks each
* differential EMF of 200 mV, about 100 mV peak at the terminated pins
.param emf=0.2
.param hold=6n
.param t0=2n

vsupply vdd 0 {vdd}
iref vdd iref 100u

* sector m held until t0 + (m + 1) hold, I and Q at 22.5 + 45 m deg from 50 ohm sources, 1.1 V common mode
vsector sector 0 pwl(0 0 {t0 + hold} 0 {t0 + hold + 75p} 1 {t0 + 2*hold} 1 {t0 + 2*hold + 75p} 2
+ {t0 + 3*hold} 2 {t0 + 3*hold + 75p} 3 {t0 + 4*hold} 3 {t0 + 4*hold + 75p} 4 {t0 + 5*hold} 4 {t0 + 5*hold + 75p} 5
+ {t0 + 6*hold} 5 {t0 + 6*hold + 75p} 6 {t0 + 7*hold} 6 {t0 + 7*hold + 75p} 7)
bip eip 0 v=1.1 + emf/2 * cos((22.5 + 45 * v(sector)) * pi / 180)
bin ein 0 v=1.1 - emf/2 * cos((22.5 + 45 * v(sector)) * pi / 180)
bqp eqp 0 v=1.1 + emf/2 * sin((22.5 + 45 * v(sector)) * pi / 180)
bqn eqn 0 v=1.1 - emf/2 * sin((22.5 + 45 * v(sector)) * pi / 180)
rip eip i_p 50
rin ein i_n 50
rqp eqp q_p 50
rqn eqn q_n 50

* 500 MHz clock, 400 mV peak differential, 60 ps 10-90 edges
vcp ecp 0 pulse(0.9 1.3 0.5n 75p 75p 925p 2n)
vcn ecn 0 pulse(1.3 0.9 0.5n 75p 75p 925p 2n)
rcp ecp clk_p 50
rcn ecn clk_n 50

xdut i_p i_n q_p q_n clk_p clk_n iref code0 code1 code2 code3 clk_out vdd 0 boophase

* decoder input pins and wire
ccode0 code0 0 10f
ccode1 code1 0 10f
ccode2 code2 0 10f
ccode3 code3 0 10f
cclk clk_out 0 20f

.options klu
.control
set num_threads=1
tran 10p 50n 0 20p
let errors = 0
let sector = 0
while sector lt 8
  * codes captured at the end of each sector's three clocks
  let at = 2n + (sector + 1) * 6n - 0.25n
  let theta = (22.5 + 45 * sector) * pi / 180
  let channel = 0
  while channel lt 4
    meas tran level find v(code{$&channel}) at=$&at
    let expected = cos(theta - channel * pi / 4) gt 0
    let got = level gt 0.5 * v(vdd)[0]
    if got ne expected
      let errors = errors + 1
    end
    let channel = channel + 1
  end
  let sector = sector + 1
end
let pin_mv = 1000 * (v(i_p)[0] - v(i_n)[0]) / cos(pi / 8)
print errors pin_mv
.endc
.end
