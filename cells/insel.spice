* cleqf insel: R1 input ends, on the pins or fed from the outputs around the release

.subckt insel inp inn outp outn r1p r1n tap_in tap_fb vss

* pin switches, on except in the window
* lvt W 10 / L 0.15 is 160 Ohm at 0.40 V and 240 Ohm at 0.50 V at ss_cold,
* under 0.1% of R1 at 80 kHz. A plain nfet doubles that at the top of the swing.
xinp r1p tap_in inp vss sky130_fd_pr__nfet_01v8_lvt w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
xinn r1n tap_in inn vss sky130_fd_pr__nfet_01v8_lvt w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58

* output feed, in the window only
* Each R1 takes the output of its own polarity, which equals the input at DC
* and carries a 300 kHz blocker at about 0.07 of its amplitude, so the gates
* store the DC operating point and not the blocker. On for a microsecond only,
* so its on-resistance matters little, and W 2 keeps its charge small.
xfbp r1p tap_fb outp vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xfbn r1n tap_fb outn vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
.ends insel
