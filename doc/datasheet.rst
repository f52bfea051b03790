boophase: 3-bit phase-digitizing ADC for SKY130
================================================

boophase converts a quadrature IF pair (I and Q) into one of eight 45-degree phase states at
500 MS/s. Four current-mode channels form I, I+Q, Q and Q-I by summing the drain currents of two
input pairs in one pair of loads, so their zero crossings fall 45 degrees apart and need no
trimming to land there. Four track-and-latch comparators give a four-bit Johnson code, which
CML-to-CMOS converters and capture flip-flops deliver on the rising edge of clk_out. A synthesised
decoder turns the code into a 3-bit binary phase with a bubble flag. The signal path is
current-mode logic in 1.8 V nfet_01v8 with res_high_po loads, and every bias current is mirrored
from one reference current (iref, 100 uA).

Block diagram
-------------

::

   i_p,i_n -- input buffer I --+-- unit pairs I, I   -- sum -- gain -- comparator 0 -- converter -- flip-flop -- code[0] --+
                               +-- unit pairs I, Q   -- sum -- gain -- comparator 1 -- converter -- flip-flop -- code[1] --+
   q_p,q_n -- input buffer Q --+-- unit pairs Q, Q   -- sum -- gain -- comparator 2 -- converter -- flip-flop -- code[2] --+-- decoder -- phase[2:0], bubble
                               +-- unit pairs Q, -I  -- sum -- gain -- comparator 3 -- converter -- flip-flop -- code[3] --+
   clk_p,clk_n -- clock stage 1 -- clock stage 2 -- comparator clocks
                               +-- clock converter -- delay line -- clk_out -- flip-flops, decoder
   iref -- bias -- a 50 uA reference to the local diode of each block

The preamplifier (eight unit pairs, their shared loads and four gain stages), the four comparators
and the clock buffer form the core. Every analog block is drawn, and the macro boophase places the
core, the two input buffers, the bias block, the five converters, the delay line and the four
capture flip-flops and carries the routes between them (layout/macro.py). The whole-circuit
results are simulations of the macro's extraction with capacitance. The decoder is RTL
(rtl/decoder.sv) taken through the stock OpenROAD flow for sky130hd, and is placed by the
integrator beside the macro on clk_out.

Pins
----

The macro is 221.62 x 341.44 um. Its pins sit on its edges as drawn by layout/macro.py and
written into its abstract (build/layout/boophase.lef) by Magic: the inputs and the clock on the top
edge, the code, clk_out and iref on the bottom edge, and the supplies at both ends of the four
straps. x is the centre of the pin from the macro's left edge.

.. list-table::
   :header-rows: 1

   * - pin
     - direction
     - level
     - edge, metal, x (um)
   * - vdd, vss
     - supply
     - 1.62 to 1.98 V
     - top and bottom, met3 straps 4 um wide: vss at 2.00 and 219.62, vdd at 7.00 and 214.62
   * - i_p, i_n, q_p, q_n
     - input
     - 1.1 V common mode, 100 ohm differential termination (50 ohm res_generic_po from each pin
       to a centre tap), 30 to 600 mV peak differential at the pins
     - top, met3 0.6 um: 79.01, 80.51, 174.46, 175.96
   * - clk_p, clk_n
     - input
     - 500 MHz, 1.1 V common mode, 400 mV peak differential, 100 ohm termination; the
       comparators sample on the falling edge of clk_p - clk_n
     - top, met4 0.8 um: 1.40, 2.80 (over the left vss strap, down to the clock buffer)
   * - iref
     - input
     - 100 uA into the pin
     - bottom, met3 0.6 um: 70.41
   * - code[3:0]
     - output
     - CMOS Johnson code, launched by the rising edge of clk_out
     - bottom, met3 0.6 um: 28.29, 56.22, 177.23, 205.16 (code0 to code3)
   * - clk_out
     - output
     - CMOS clock for the code's receiver and the decoder
     - bottom, met3 0.6 um: 64.60
   * - rst_n
     - decoder input
     - synchronous, active low, sampled on the rising edge of clk_out
     - decoder block
   * - phase[2:0], bubble
     - decoder outputs
     - registered on the rising edge of clk_out
     - decoder block

Operating conditions
--------------------

.. list-table::
   :header-rows: 1

   * - parameter
     - range
   * - supply
     - 1.62 to 1.98 V
   * - temperature
     - -40 to 125 C
   * - input amplitude at the pins
     - 30 to 600 mV peak differential, each of I and Q
   * - source
     - 50 ohm a pin
   * - clock
     - 500 MHz, edges of 60 ps (10 to 90 %) at the source
   * - code load
     - the decoder's input pin and 10 fF of wire a bit; clk_out drives the four flip-flops and
       the decoder's clock tree

Results
-------

Every figure below comes from the sign-off run of commit 2e78df2 (``bash .ci/run`` in a fresh
clone, whose ``signoff run`` of signoff/boophase.toml, signoff/core.toml and signoff/macro.toml
ended SIGNOFF PASS) unless its run column names another. Corners are tt (1.8 V, 27 C), ss_hot (ss, 1.62 V, 125
C, high resistors and capacitors), ss_cold (the same at -40 C) and ff_cold (ff, 1.98 V, -40 C,
low resistors and capacitors). The view is the extracted macro (the drawn macro with its
capacitance), the extracted core (the core alone, or the drawn core among schematic blocks), the
schematic, the model, or the routed decoder.

.. list-table::
   :header-rows: 1
   :widths: 34 12 12 14 16 12

   * - figure
     - limit
     - result
     - corners
     - view
     - run
   * - code errors over one phasor turn at 100 mV (decoder outputs included)
     - 0
     - 0
     - all four
     - extracted macro, decoder RTL
     - sign-off
   * - phase accuracy (PA) at 100 mV
     - 10 deg
     - 0 deg
     - all four
     - extracted macro
     - sign-off
   * - PA at 30 mV and at 600 mV
     - 10 deg
     - 0 deg
     - tt
     - extracted macro
     - sign-off
   * - PA at 30 mV and at 600 mV
     - none
     - 0 deg
     - ss_hot, ss_cold, ff_cold
     - extracted core
     - ``make range``, commit 5bd51c5 (before the front-end repair)
   * - PA at 100 mV (stretch)
     - 6 deg
     - 0 deg
     - tt
     - extracted macro
     - sign-off
   * - worst PA at 100 mV over 20 mismatch samples
     - 14 deg
     - 7.5 deg (1.2 to 7.5)
     - tt
     - schematic
     - sign-off
   * - worst PA at 100 mV over 20 mismatch samples
     - none
     - 8.0 deg (1.5 to 8.0)
     - tt
     - extracted core
     - ``make mismatch-extracted``, commit 0f0702d (before the front-end repair)
   * - worst PA at 30 mV over 20 mismatch samples, untrimmed
     - 10 deg (input range)
     - **28.8 deg, missed** (6.9 to 28.8; 13 of 20 samples above 10 deg)
     - tt
     - schematic
     - ``make mismatch-range``, commit 0f0702d (before the front-end repair)
   * - worst PA at 600 mV over 20 mismatch samples
     - 10 deg (input range)
     - 2.5 deg (0.6 to 2.5)
     - tt
     - schematic
     - ``make mismatch-range``, commit 0f0702d (before the front-end repair)
   * - clock-edge-to-decision skew at 10 mV
     - 100 ps
     - 12.3 ps (6.6 to 12.3)
     - all four
     - extracted macro
     - sign-off
   * - wrong decisions at 1 mV after full-scale opposite decisions, 500 MS/s, noiseless
     - 0
     - 0
     - ss_hot, ss_cold
     - extracted macro
     - sign-off
   * - wrong decisions at 1 mV after full-scale decisions of the same sign, noiseless
     - 0
     - fails at ss_hot on channels 1 and 3: after a full-scale decision the comparator leans
       against it by about the 1 mV step; 0 at ss_cold (the decision bench's own sequence counts
       0 at both)
     - ss_hot, ss_cold
     - extracted macro
     - sign-off
   * - error at the pins at the latching instant after a 600 mV step to zero
     - 0.3 mV (plan)
     - 0.239 mV (0.177 to 0.239); 0.155 to 0.227 mV at tt and ff_cold
     - ss_hot, ss_cold
     - extracted macro
     - sign-off
   * - probability that a 1 mV decision is wrong, with the model's noise estimate
     - none
     - 4.3 to 7.1 % (ss_hot), 1.4 to 1.8 % (ss_cold)
     - ss_hot, ss_cold
     - model parameters from schematic blocks around the extracted core
     - sign-off
   * - PA by code density at 59.94 MHz, 100 mV
     - 10 deg
     - 0.44 deg (0.18 to 0.44)
     - all four
     - model
     - sign-off
   * - model against transistors on PA, 100 mV
     - 3 deg
     - 0 deg
     - tt
     - model and extracted macro
     - sign-off
   * - model against the trip angles of the same mismatch sample, three samples
     - 3 deg
     - 0.6 deg (0.3 to 0.6)
     - tt
     - model and schematic
     - sign-off
   * - supply power during the phasor turn at 100 mV
     - 30 mW
     - 29.43 mW
     - tt
     - extracted macro
     - sign-off
   * - supply power during the phasor turn at 100 mV
     - none
     - 25.30, 24.40, 34.14 mW
     - ss_hot, ss_cold, ff_cold
     - extracted macro
     - sign-off
   * - capture setup and hold windows
     - 0.5 ns each (plan)
     - 0.934 ns and 0.670 ns
     - all four
     - extracted macro
     - sign-off
   * - decoder testbench failures and unknown outputs after reset
     - 0
     - 0 and 0
     - none (RTL)
     - RTL
     - sign-off
   * - decoder setup and hold slack, 5 % derate, code and clk_out from the extracted macro
     - 0 ns
     - 0.136 ns and 0.067 ns
     - slow Liberty at -40 C (setup), fast Liberty (hold)
     - routed decoder
     - sign-off of 347f3a3
   * - the same setup slack at the slow Liberty at -40 C alone (project's own row)
     - 0 ns
     - 0.136 ns
     - slow Liberty at -40 C
     - routed decoder
     - sign-off of 347f3a3
   * - decoder routing violations
     - 0
     - 0
     -
     - routed decoder
     - sign-off
   * - core DRC (KLayout deck and Magic) and LVS
     - clean
     - clean, matched
     -
     - drawn core
     - sign-off (core)
   * - macro DRC (KLayout deck and Magic), LVS and LEF check
     - clean
     - clean, matched, abstract accepted
     -
     - drawn macro
     - sign-off (macro)
   * - macro: wrong code bits over the eight sector centres at about 100 mV
     - 0
     - 0
     - tt
     - extracted macro
     - sign-off (macro)
   * - core with ideal drive: decisions made on eight 10 mV steps, and skew
     - 8 of 8; 100 ps
     - 8 of 8; 10.2 ps (4.5 to 10.2)
     - all four
     - extracted core
     - sign-off (core)

A PA of 0 deg means that every sector held exactly 25 of the 200 clocks of the phasor turn, which
resolves each edge to 0.9 deg. The offset sigma of each channel at the pins over the 20 mismatch
samples is 3.84, 3.95, 2.71 and 3.97 mV (schematic, tt), against a design budget of 3.8 mV a
channel; channels 0, 1 and 3 are over it.

**Untrimmed, boophase misses its 10 deg at 30 mV on most dice.** Each channel's offset moves its
crossings by about offset / amplitude, so at 30 mV the 2.7 to 4.0 mV of offset sigma at the pins
is worth 5 to 8 deg a sigma; only the offset trim of the plan, which is not built, closes it. At
100 mV and above the untrimmed converter holds 10 deg on every sample run.

The 1 mV decision row holds in noiseless transients. With noise, a decision 1 mV from the trip
point is wrong with probability Phi(-1 mV / sigma), where sigma is the model bench's noise
estimate at the comparator input referred to the pins through the channel's gain along its own
direction (schematic blocks around the extracted core): 0.58, 0.68, 0.59 and 0.68 mV rms for
channels 0 to 3 at ss_hot (4.3, 7.0, 4.5 and 7.1 %) and 0.45, 0.47, 0.46 and 0.47 mV at ss_cold
(1.4, 1.7, 1.5 and 1.8 %).

Code table
----------

The phase is that of I + jQ. Each channel's bit is 1 where its combination is positive.

.. list-table::
   :header-rows: 1

   * - phase (deg)
     - code[0] (I)
     - code[1] (I+Q)
     - code[2] (Q)
     - code[3] (Q-I)
     - phase[2:0]
   * - 0 to 45
     - 1
     - 1
     - 1
     - 0
     - 0
   * - 45 to 90
     - 1
     - 1
     - 1
     - 1
     - 1
   * - 90 to 135
     - 0
     - 1
     - 1
     - 1
     - 2
   * - 135 to 180
     - 0
     - 0
     - 1
     - 1
     - 3
   * - 180 to 225
     - 0
     - 0
     - 0
     - 1
     - 4
   * - 225 to 270
     - 0
     - 0
     - 0
     - 0
     - 5
   * - 270 to 315
     - 1
     - 0
     - 0
     - 0
     - 6
   * - 315 to 360
     - 1
     - 1
     - 0
     - 0
     - 7

The other eight words are bubbles. On a bubble the decoder raises bubble and holds the last valid
phase. Reset clears phase to 0 and bubble to 0 at the first rising edge of clk_out with rst_n low.

Timing
------

The comparators sample on the falling edge of clk_p - clk_n. The code of that sample is
launched by the capture flip-flops on the rising edge of clk_out that follows the next rising
edge of clk_p, and the decoder registers its phase one clk_out edge later, so code follows the
sampling edge by one clock and phase by two. clk_out runs through a delay line that places its
rising edge near the middle of the comparators' output window at every corner. Receivers must
time code and phase from clk_out, never from clk_p: at ss_hot code changes about 2.1 ns after the
sampling edge, past the next one.

.. list-table::
   :header-rows: 1

   * - interval
     - tt
     - ss_hot
     - ss_cold
     - ff_cold
     - source
   * - rising clk_p to rising clk_out
     - not given
     - 0.757 ns
     - 0.738 ns
     - 0.405 ns
     - flow bench (extracted macro, from the zero crossing of clk_p - clk_n at the pins to clk_out
       at vdd/2, clk_out into a sky130_fd_sc_hd__clkbuf_8 input and 40 fF), sign-off run of
       347f3a3; the flow bench does not simulate tt
   * - capture setup window (last data edge to clk_out)
     - 0.962 ns
     - 1.049 ns
     - 1.164 ns
     - 0.934 ns
     - decision bench (extracted macro)
   * - capture hold window (clk_out to next data edge)
     - 0.799 ns
     - 0.692 ns
     - 0.670 ns
     - 0.849 ns
     - decision bench (extracted macro)

The capture windows count only the data edges of decisions taken 1 mV or more from a channel's
trip point; a channel nearer its trip point decides later, and its edge may fall past clk_out
(design notes).

.. list-table::
   :header-rows: 1

   * - interval
     - ff_cold
     - ss_hot
     - ss_cold
     - source
   * - rising clk_out to code[3:0], both edges
     - 0.155 to 0.164 ns
     - 0.306 to 0.313 ns
     - 0.335 to 0.349 ns
     - flow bench: extracted macro, each code bit into a sky130_fd_sc_hd__buf_2 input and 10 fF,
       clk_out into a sky130_fd_sc_hd__clkbuf_8 input and 40 fF
   * - 20 to 80 % edges of code[3:0] and of rising clk_out
     - 0.035 to 0.039 ns and 0.102 ns
     - 0.057 to 0.060 ns and 0.151 ns
     - 0.053 to 0.059 ns and 0.176 ns
     - the same runs
   * - rising clk_out to phase[2:0] and bubble
     - 0.395 to 0.474 ns
     - 1.171 to 1.375 ns
     - 1.208 to 1.464 ns
     - flow bench: OpenSTA on the routed decoder, 5 % derate, propagated clock, with the Liberty of
       ff_n40C_1v95, ss_100C_1v60 and ss_n40C_1v60 and the macro's edges of the same column

These are from the sign-off run of commit 347f3a3. The decoder's flow constrains code[3:0] with the latest of
those delays and slowest edges at ss_hot and ss_cold as its maximum input delays and transitions
against clk_out, the earliest at ff_cold as its minimum, and clk's transition with clk_out's edge
the same way; each Liberty is then timed against the macro's edges of its own column. rst_n is
constrained with 0 to 0.8 ns (its input buffer is a delay cell, which keeps its hold clear of the
decoder's clock tree), and the outputs for a receiving register on clk_out with 0.4 ns of
setup and 10 fF of load.

Power
-----

The power bench (``signoff sim benches/datasheet.toml power --corner tt``, the power half of ``make
datasheet-runs``, on commit 4501900) puts each block on its own supply during a 100 mV phasor at
tt, with the core's blocks as schematics. Its total, 29.24 mW, agreed with the sign-off phasor's
29.26 mW on the extracted core in the sign-off run of commit fd69f42, whose circuits were the same.
On the drawn macro (sign-off run of commit 2e78df2) the phasor draws 29.43 mW; the power bench was
not rerun, so the table below is that of commit 4501900. The current-mode blocks draw a constant
current, so the power hardly moves with the input (29.42 to 29.47 mW from 30 to 600 mV on the
macro).

.. list-table::
   :header-rows: 1

   * - block
     - power at tt (mW)
   * - bias, with iref
     - 1.58
   * - input buffers (two)
     - 5.51
   * - preamplifier (eight unit pairs, four gain stages)
     - 8.14
   * - comparators (four)
     - 7.25
   * - clock buffer
     - 4.15
   * - converters (five)
     - 2.37
   * - clock delay line
     - 0.14
   * - capture flip-flops (four)
     - 0.09
   * - total
     - 29.24

The phasor power at the other corners is 25.30 mW (ss_hot), 24.40 mW (ss_cold) and 34.14 mW
(ff_cold, 1.98 V) on the macro, where no limit applies. The decoder's power is not included.

Curves
------

The curves are drawn by doc/plots.py, and their numbers are in doc/curves.csv, which the same
script writes. The amplitude, code-density and mismatch curves come from the sign-off run and the
datasheet runs of commit 5bd51c5 (``make plots COMMIT=5bd51c5``), before the input buffer's repair
and the clock buffer's re-size, and were not redrawn. The frequency curve comes from the model
and agreement benches of the sign-off run of commit fd69f42, and the front-end curves from two
runs of the front-end bench at ss_hot (file headers of doc/curves.csv and the commands in
doc/plots.py). None of them was redrawn on the drawn macro.

.. image:: front_end.png

The input buffer's gain against frequency with the whole circuit as its load, and channel 0's
gain-stage output referred to the pins after a step from 600 mV to zero on I, at ss_hot on the
extracted core, before the repair (commit 0822c70) and after it (commit 361975c, with the tails at
888/0.925 um and the clock buffer as before; the kept 900/0.9375 um tails gave 0.234 mV at ss_hot
in the sign-off run of commit fd69f42). The residual at the latching instant went from 15.8 mV to
under 0.3 mV.

.. image:: pa_amplitude.png

Phase accuracy of the phasor turn against input amplitude, transistors with the extracted core,
tt. Every sector held 25 of the 200 clocks at all six amplitudes.

.. image:: pa_frequency.png

Phase accuracy against input frequency: the model by code density over 4096 samples with the tt
parameters of the sign-off run of commit fd69f42, taken from the extracted core (its input pole is fitted at 59.94
MHz), and the transistors' phasor turn at 2.5 MHz, the only transistor point.

.. image:: code_density.png

Code density at 59.94 MHz (491 cycles in 4096 samples), 100 mV, model at tt.

.. image:: pa_mismatch.png

Phase accuracy of the 20 mismatch samples at 100 mV, tt, from their trip angles (schematic core).

.. image:: macro_layout.png

The drawn macro, 221.62 x 341.44 um (``python3 layout/picture.py build/layout/boophase.gds
doc/macro_layout.png``): the two input buffers at the top, the core in the middle, the five
converters and the delay line below it, and the four capture flip-flops either side of the bias
block at the bottom. The vss and vdd straps run up both sides, and the clock pair comes down over
the left vss strap on met4.

.. image:: core_layout.png

The drawn core, 222 x 159 um: the preamplifier's common-centroid array at the top, the four
comparators below it and the clock buffer in the middle of their row.

Real-number model
-----------------

model/boophase_model.sv is a SystemVerilog model with real-valued channels, for records too long
for the transistors. For an input tone of amplitude A and frequency f, channel k decides at the
falling clock edge t_n, sampled at its latch clock's fall a_k after the edge, on

::

   x_k = g_k A (w_ik cos(2 pi f t + phi - lag_k) + w_qk sin(2 pi f t + phi - lag_k)) + o_k + n_k,
   t = t_n + a_k,   g_k = 1 / sqrt(1 + (2 pi f tau_k)^2),   lag_k = atan(2 pi f tau_k)

where w_ik and w_qk are the gains from the I and Q pins to the comparator input, o_k its offset,
tau_k the channel's input pole and n_k Gaussian noise of sigma s_k with a fixed seed a channel.
The decision appears at the decision delay d_k after the edge, is held until the next one,
captured on the rising edge of clk_out (clk delayed by the measured converter and delay-line time)
and decoded by rtl/decoder.sv itself.

Every parameter comes from transistor benches of the blocks at the corner being judged
(benches/model.py):

.. list-table::
   :header-rows: 1

   * - parameter
     - bench
   * - w_ik, w_qk
     - dc sweeps of the I and then the Q pins over +/-100 mV through buffers and preamplifier;
       secant gain to each comparator input
   * - o_k
     - the channel's trip point along its own direction at the pins, by successive approximation
       to 0.05 mV in a transient of the whole circuit, so the comparator's own offset is in it;
       o_k = -(w_k . u_k) trip_k
   * - a_k
     - falling crossing of the latch clock (latchp - latchn) after the falling crossing of clk_p -
       clk_n, in the 10 mV steps of the same transient. The extraction holds no resistance, so
       the four comparators share one latch clock net and a_k is the same for every channel
   * - d_k
     - clock-edge-to-decision delay of the channel at 10 mV of overdrive either side of its trip
       point, in the same transient
   * - tau_k
     - phase lag of the channel at 59.94 MHz against 1 MHz in an ac analysis with the comparators
       tracking, as a single pole
   * - s_k
     - .noise of the front end and the tracking comparator from 1 kHz to 30 GHz at the master
       latch output, over the latch's own gain. ngspice has no periodic noise analysis, so this
       is an estimate: it counts the front end's noise through the tracking bandwidth and leaves
       out the regeneration's own noise
   * - clk_out delay
     - rising edge of clk_p to rising edge of clk_out in the same transient

At tt the model bench of the sign-off run of commit 2e78df2 gave these parameters, on schematic
blocks around the extracted core. The noise is the rms value at the comparator input, 0.51 mV at
the pins for channel 0.

.. list-table::
   :header-rows: 1

   * - channel
     - w_i
     - w_q
     - o (mV)
     - s (mV rms)
     - a (ps)
     - d (ps)
     - tau (ps)
   * - 0 (I)
     - 3.349
     - 0.000
     - 0.084
     - 1.70
     - 81.5
     - 163.0
     - 393.8
   * - 1 (I+Q)
     - 1.783
     - 1.783
     - 0.063
     - 1.45
     - 81.5
     - 171.0
     - 387.2
   * - 2 (Q)
     - 0.000
     - 3.349
     - 0.084
     - 1.72
     - 81.5
     - 162.9
     - 382.4
   * - 3 (Q-I)
     - -1.783
     - 1.783
     - 0.063
     - 1.46
     - 81.5
     - 170.9
     - 383.6

The sampling delay a_k is 96.9, 88.7 and 66.8 ps at ss_hot, ss_cold and ff_cold, and the
decision delays 204 to 215, 170 to 176 and 128 to 135 ps. The input pole is about twice as slow as
before the input buffer's repair (174.5 ps for channel 0 at tt in the sign-off run of commit
5bd51c5), because the old buffer's peaking near 1 GHz lifted the front end's high-frequency gain.
These parameters leave out the macro's wire loads between blocks. The agreement bench of the same
run takes its own parameters and the transistors' phasor turn at 100 mV, both on the extracted
macro, and the model's PA on that turn equals theirs (0 deg).

What is not verified
--------------------

- The decoder's routed layout is not merged with the macro; the integrator places it on clk_out.
  The flow's own LVS is not run, because it fails as installed; the router's checks stand.
- Three drawn blocks miss their own rows, which are open in signoff/pending: the flip-flop's
  clock-to-output time (291.5 ps at ss_hot against the plan's 200 ps), the converter's delay (264.6
  ps at ss_cold against 250 ps) and the bias mirrors' output error (6.7 % at ff_cold against the
  project's 5 %). The whole-circuit rows that include them are met on the extracted macro.
- The decoder is timed against the extracted macro at ss_hot, ss_cold and ff_cold, each against the
  kit's Liberty nearest that corner (ss_100C_1v60, ss_n40C_1v60, ff_n40C_1v95: 1.60 V where the
  transistors' slow corner is at 1.62 V, and 100 C where it is at 125 C). Its timing at tt and
  the wire between the macro and the decoder beyond the 10 fF and 40 fF allowed are not simulated.
- The mismatch, offsets, slope and model_seeds benches simulate schematic blocks, and the model
  bench schematic blocks around the extracted core; none of them carries the macro's wire loads
  between blocks (the buffer outputs' 80 fF outside the core among them).
- The extraction holds capacitance only: wire resistance and supply drop are not simulated. The
  static drop on the core's rails is a hand estimate from the drawn widths (``python3
  layout/rails.py``: the two tails of a channel differ by 19 uV at most, the two loads of a pair by
  0.41 mV), and for the input buffers' loads (``python3 layout/rails.py buffers``: the outp and
  outn strips of a buffer differ by 59.5 uV). The buffers' tails and the rails of the converter and
  flip-flop rows have no such estimate.
- The mismatch samples in the sign-off run use the core's schematic. On the extracted core they
  were run outside CI with ``make mismatch-extracted`` on commit 0f0702d (1.5 to 8.0 deg over the
  20 samples at 100 mV), before the front-end repair, and not since.
- Untrimmed, the converter misses 10 deg at 30 mV on most dice: ``make mismatch-range`` on commit
  0f0702d (tt, core schematic) gave 6.9 to 28.8 deg over the 20 samples, 13 of them above 10 deg.
  The offset trim that is to close it is not built. At 600 mV the same run gave 0.6 to 2.5 deg.
  Mismatch was run at tt only, and the range ends were not rerun after the front-end repair.
- Transistor noise is absent from every transient, so the 1 mV decision row holds for a
  noiseless circuit only; with the model's noise estimate a 1 mV decision is wrong at the rate
  given under Results. The model's noise is an estimate from .noise of the tracking comparator,
  and clock jitter is not modelled.
- The transistors are judged on the 2.5 MHz phasor turn only. PA at 59.94 MHz and above comes
  from the model, whose input pole is fitted at 59.94 MHz.
- The crossings of supply, temperature, process and passives outside the four locked corners were
  run with ``make crossings`` (commit 5bd51c5, core schematic); ss at 1.98 V and 125 C was not
  run. After the front-end repair only the front-end bench was run there (0.043 to 0.177 mV
  against 0.3 mV, core schematic); the phasor and decision benches were not rerun at the
  crossings. An earlier hand estimate from the windows of an older circuit and bench put the capture
  setup window there at about 0.56 ns; it was not redone.
- The decoder runs as RTL under d_cosim in the whole-circuit benches, with bridge delays taken
  from the cell library's typical corner; its gate-level netlist is not simulated.
- The plan's offset budget of 3.8 mV a channel is missed by channels 0, 1 and 3 (3.84, 3.95 and
  3.97 mV).
- The front end settles to the plan's 0.3 mV within one clock only through a designed cancellation:
  the input buffer's tail capacitance, with the drawn wiring on its source nodes, places a zero on
  the pole of the preamplifier's sum nodes. On the extracted macro the residual moves by about 0.2
  mV at the pins for 0.1 um of tail finger width at ss_hot, and the margin is 0.06 mV there.