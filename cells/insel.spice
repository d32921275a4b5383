* cleqf insel: R1 input ends and integrator shorts, switched around the release

.subckt insel inp inn outp outn r1p r1n sa sb v1p v1n sc sd tap_in tap_fb vss

* pin switches, on except in the window
* lvt W 10 / L 0.15 is 160 Ohm at 0.40 V and 240 Ohm at 0.50 V at ss_cold,
* under 0.1% of R1 at 80 kHz. A plain nfet doubles that at the top of the swing.
xinp r1p tap_in inp vss sky130_fd_pr__nfet_01v8_lvt w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
xinn r1n tap_in inn vss sky130_fd_pr__nfet_01v8_lvt w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58

* output feed, in the window only
* Each R1 takes the output of its own polarity, so no pin signal reaches the
* filter while it is held at rest.
xfbp r1p tap_fb outp vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xfbn r1n tap_fb outn vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* integrator shorts, in the window only
* With C1 and C2 shorted each OTA is a follower whose CMFB holds its outputs at
* the input common mode, so every resistor end sits there when the gates are
* released and no gate stores a tone. W 2 / L 0.15 lvt is about 1 kOhm, 8 ns
* against 8 pF, and its channel charge of a few fC is alike in both halves, so
* it lands as common mode when the shorts open.
xs1p sa tap_fb v1p vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xs1n sb tap_fb v1n vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xs2p sc tap_fb outp vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xs2n sd tap_fb outn vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
.ends insel
