* cleqf insel: R1 input ends, on the pins or held at their midpoint during the reset

.subckt insel inp inn r1p r1n tap_in tap_mid vss

* pin switches, on awake and in power-down
* lvt W 10 / L 0.15 is 160 Ohm at 0.40 V and 240 Ohm at 0.50 V at ss_cold,
* under 0.1% of R1 at 80 kHz. A plain nfet doubles that at the top of the swing.
xinp r1p tap_in inp vss sky130_fd_pr__nfet_01v8_lvt w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
xinn r1n tap_in inn vss sky130_fd_pr__nfet_01v8_lvt w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58

* midpoint, while the gates are held
* The two R1 ends are joined, so a differential signal on the pins cancels, and
* 50 kOhm from each pin holds the join at their common mode. The join is also
* the CMFB reference, and 250 kOhm let the common mode at the release sit 1 mV
* under its final value at tt. The pins see 100 kOhm differential, in the reset
* only. The join is W 4, so it passes under 1% of a differential signal.
xjoin r1p tap_mid r1n vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xap ap tap_mid inp vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xan an tap_mid inn vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xrap ap r1p vss sky130_fd_pr__res_high_po w=0.35 l=50
xran an r1n vss sky130_fd_pr__res_high_po w=0.35 l=50
.ends insel
