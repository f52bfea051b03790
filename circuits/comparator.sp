.subckt comparator inp inn clkp clkn outp outn ibias vdd vss

* bias
* 24 um at 50 uA, same 4 um fingers and 2 uA/um density as the tails
xm15 ibias ibias vss vss sky130_fd_pr__nfet_01v8 w=24 l=0.5 nf=6 ad=3.48 as=4.64 pd=25.74 ps=34.32

* master latch
* 667 ohm, 0.4 V swing a side at 0.6 mA
* 2.85 um wide: at 1.41 um the contact heads gave 3 mV of offset at the comparator input
xr1 vdd masterp vss sky130_fd_pr__res_high_po w=2.85 l=4.59
xr2 vdd mastern vss sky130_fd_pr__res_high_po w=2.85 l=4.59
* input pair, 16 um for a tracking gain near 2
* kept at L 0.15: at 32/0.3 its gate load on the gain stage left the combined channels'
* 1 mV decisions after full scale wrong at ss_hot once the drawn core's wiring was added
xm1 mastern inp sourcein vss sky130_fd_pr__nfet_01v8 w=16 l=0.15 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74
xm2 masterp inn sourcein vss sky130_fd_pr__nfet_01v8 w=16 l=0.15 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74
* cross pair, input width at twice the length: l 0.3 halves its threshold mismatch and its
* short-channel spread, which at 8/0.15 gave a third of the comparator's offset
xm3 mastern masterp sourcecross vss sky130_fd_pr__nfet_01v8 w=16 l=0.3 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74
xm4 masterp mastern sourcecross vss sky130_fd_pr__nfet_01v8 w=16 l=0.3 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74
* clock pair, 14 um keeps the tail 0.13 V above vdsat at ss_hot (headroom bench)
xm5 sourcein clkp tailmaster vss sky130_fd_pr__nfet_01v8 w=14 l=0.15 nf=2 ad=2.03 as=4.06 pd=14.58 ps=29.16
xm6 sourcecross clkn tailmaster vss sky130_fd_pr__nfet_01v8 w=14 l=0.15 nf=2 ad=2.03 as=4.06 pd=14.58 ps=29.16
* 0.6 mA tail, 12 times the diode, L 0.5 at low density for a small vdsat
xm7 tailmaster ibias vss vss sky130_fd_pr__nfet_01v8 w=288 l=0.5 nf=72 ad=41.76 as=42.92 pd=308.88 ps=317.46

* slave latch
* 1 kohm, 0.4 V swing a side at 0.4 mA
xr3 vdd outp vss sky130_fd_pr__res_high_po w=1.41 l=3.135
xr4 vdd outn vss sky130_fd_pr__res_high_po w=1.41 l=3.135
* input pair, 8 um switches fully on the master swing
xm8 outn masterp slavein vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
xm9 outp mastern slavein vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
* The slave output step couples back through the input pair's gate-drain capacitance just as the
* master starts to regenerate, which flips 1 mV decisions after an opposite full-scale one. These
* half-width devices (drain and source on the other output) cancel that charge.
xm16 outp masterp outp vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xm17 outn mastern outn vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* cross pair, 6 um, smaller than the input pair so the slave follows the master quickly
xm10 outn outp slavecross vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 nf=2 ad=0.87 as=1.74 pd=6.58 ps=13.16
xm11 outp outn slavecross vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 nf=2 ad=0.87 as=1.74 pd=6.58 ps=13.16
* clock pair, 10 um for the same tail headroom as the master
xm12 slavein clkn tailslave vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16
xm13 slavecross clkp tailslave vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16
* 0.4 mA tail, 8 times the diode
xm14 tailslave ibias vss vss sky130_fd_pr__nfet_01v8 w=192 l=0.5 nf=48 ad=27.84 as=29 pd=205.92 ps=214.5

.ends comparator
