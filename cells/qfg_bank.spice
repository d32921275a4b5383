* qfg_bank: triode nfet resistors of the Tow-Thomas biquad with quasi-floating gates

* unit finger
* Three W 0.5 / L 15 segments in series make one W 0.5 / L 45 device, because
* the kit's nfet model ends at L 20. Seven fingers in parallel reach fc = 92 kHz
* (R C with 8 pF at its corner) at ss_hot, Vc = 1.45 V and an input common mode
* of 0.40 V, and the overdrive left for 80 kHz at ff_cold is as large as that
* allows (R(Vc) sweep in bank_rvc).
.subckt qfg_finger a b gate vss
xs1 a gate m1 vss sky130_fd_pr__nfet_01v8 w=0.5 l=15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xs2 m1 gate m2 vss sky130_fd_pr__nfet_01v8 w=0.5 l=15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xs3 m2 gate b vss sky130_fd_pr__nfet_01v8 w=0.5 l=15 ad=0.145 as=0.145 pd=1.58 ps=1.58
.ends qfg_finger

* gate network: leak, reset and opposite junction
.subckt qfg_gate gate vc rst_b rst vdd vss


* leak, off with its gate at vdd and its nwell on vc
* Every junction on the gate returns to vc, so the DC level is Vc to within
* the leak's own current. Minimum size keeps the gate's high-pass corner far
* under the band: 2.4 Hz at ff_hot with Vc = 1.15 V and about 10 Hz at 1.3 V,
* with the opposite junction (bank_junction, bank_gatecap).
xleak gate vdd vc vc sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42

* reset switch, lvt so that it still conducts with Vc = 0.8 V
* W 1 / L 1 holds the gate within 0.1 mV of Vc in the 5 us of a normal
* wake-up. A wider switch resets faster after a short pd pulse but dumps more
* channel charge on the gate at release (W 6 put 34 mV on it).
xreset gate rst_b vc vc sky130_fd_pr__pfet_01v8_lvt w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* charge compensation
* A shorted pfet driven by rst takes back the channel charge that the switch
* leaves on the gate at release. Without it every gate rises 3.7 mV. The gate
* takes more than half of that charge, so the device is 0.7 of the switch, not
* the textbook half (0.5 left +1.05 mV, 0.75 left -0.26 mV at tt).
xdummy gate rst gate vc sky130_fd_pr__pfet_01v8_lvt w=0.7 l=1 ad=0.2 as=0.2 pd=1.98 ps=1.98

* opposite junction, an off nfet in an isolated p-well on vc
* The p+ junctions of the three pfets conduct only when the gate rises above
* Vc, so a large swing pumps the gate down (18 mV at ff_cold for 45 mV). The
* drain of this nfet puts an n+ junction on the gate that conducts the other
* way. W 0.84 carries 0.84 to 0.96 times their current at 45 mV at every corner
* with Vc = 1.15 V (bank_junction). Above about 1.2 V the leak's own channel
* takes over, where the overdrive is large enough not to need it. The kit's
* pw2nd diode was tried first, but its tiny series resistance makes an internal
* node that ngspice solves badly and the gates drifted by 2 mV in transients.
xdn gate vss vc vc sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
.ends qfg_gate

.subckt qfg_bank inp inn outp outn v1p v1n sa sb sc sd vc rst_b vdd vss

* coupling plates
* Every resistor has its end b on a virtual ground, so only the signal end a
* swings, and the quadratic term cancels when the gate follows n/2 (about
* 0.58) of a, not half of the two ends' mean. R1 and R3 carry the full input
* and output swing, so their plate on a is 12 um against 7 um on b. Equal 7 um
* plates left R1 close to saturation at full scale with fc at 40 kHz (thd_40k
* -40.1 dBc at ff_cold, -42.6 at 12 um, -48.6 at 22 um). The plate can't be
* larger because a tone present at the release is stored on the gates in
* proportion to it: tone_wake HD2 is -52.2 dBc at ff_cold at 12 um and -46.2 at
* 22 um (thd and tone_wake benches). R2 and R4 see a quarter of the swing or
* less and keep equal plates, since a large plate there stores more of v1's
* start-up transient at the release.

* rst for the compensation devices, after rst_b so that it falls just after the
* switches open
xinvn rst rst_b vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
xinvp rst rst_b vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

* R1 input, inp to sa
xr1p1 inp sa g1p vss qfg_finger
xr1p2 inp sa g1p vss qfg_finger
xr1p3 inp sa g1p vss qfg_finger
xr1p4 inp sa g1p vss qfg_finger
xr1p5 inp sa g1p vss qfg_finger
xr1p6 inp sa g1p vss qfg_finger
xr1p7 inp sa g1p vss qfg_finger
xca1p g1p inp sky130_fd_pr__cap_mim_m3_1 w=12 l=12
xcb1p g1p sa sky130_fd_pr__cap_mim_m3_1 w=7 l=7
xg1p g1p vc rst_b rst vdd vss qfg_gate

* R1 input, inn to sb
xr1n1 inn sb g1n vss qfg_finger
xr1n2 inn sb g1n vss qfg_finger
xr1n3 inn sb g1n vss qfg_finger
xr1n4 inn sb g1n vss qfg_finger
xr1n5 inn sb g1n vss qfg_finger
xr1n6 inn sb g1n vss qfg_finger
xr1n7 inn sb g1n vss qfg_finger
xca1n g1n inn sky130_fd_pr__cap_mim_m3_1 w=12 l=12
xcb1n g1n sb sky130_fd_pr__cap_mim_m3_1 w=7 l=7
xg1n g1n vc rst_b rst vdd vss qfg_gate

* R2 damping, v1p to sa
xr2p1 v1p sa g2p vss qfg_finger
xr2p2 v1p sa g2p vss qfg_finger
xr2p3 v1p sa g2p vss qfg_finger
xr2p4 v1p sa g2p vss qfg_finger
xr2p5 v1p sa g2p vss qfg_finger
xr2p6 v1p sa g2p vss qfg_finger
xr2p7 v1p sa g2p vss qfg_finger
xr2p8 v1p sa g2p vss qfg_finger
xr2p9 v1p sa g2p vss qfg_finger
xr2p10 v1p sa g2p vss qfg_finger
xca2p g2p v1p sky130_fd_pr__cap_mim_m3_1 w=7 l=7
xcb2p g2p sa sky130_fd_pr__cap_mim_m3_1 w=7 l=7
xg2p g2p vc rst_b rst vdd vss qfg_gate

* R2 damping, v1n to sb
xr2n1 v1n sb g2n vss qfg_finger
xr2n2 v1n sb g2n vss qfg_finger
xr2n3 v1n sb g2n vss qfg_finger
xr2n4 v1n sb g2n vss qfg_finger
xr2n5 v1n sb g2n vss qfg_finger
xr2n6 v1n sb g2n vss qfg_finger
xr2n7 v1n sb g2n vss qfg_finger
xr2n8 v1n sb g2n vss qfg_finger
xr2n9 v1n sb g2n vss qfg_finger
xr2n10 v1n sb g2n vss qfg_finger
xca2n g2n v1n sky130_fd_pr__cap_mim_m3_1 w=7 l=7
xcb2n g2n sb sky130_fd_pr__cap_mim_m3_1 w=7 l=7
xg2n g2n vc rst_b rst vdd vss qfg_gate

* R3 feedback, crossed: outn to sa
xr3p1 outn sa g3p vss qfg_finger
xr3p2 outn sa g3p vss qfg_finger
xr3p3 outn sa g3p vss qfg_finger
xr3p4 outn sa g3p vss qfg_finger
xr3p5 outn sa g3p vss qfg_finger
xr3p6 outn sa g3p vss qfg_finger
xr3p7 outn sa g3p vss qfg_finger
xca3p g3p outn sky130_fd_pr__cap_mim_m3_1 w=12 l=12
xcb3p g3p sa sky130_fd_pr__cap_mim_m3_1 w=7 l=7
xg3p g3p vc rst_b rst vdd vss qfg_gate

* R3 feedback, crossed: outp to sb
xr3n1 outp sb g3n vss qfg_finger
xr3n2 outp sb g3n vss qfg_finger
xr3n3 outp sb g3n vss qfg_finger
xr3n4 outp sb g3n vss qfg_finger
xr3n5 outp sb g3n vss qfg_finger
xr3n6 outp sb g3n vss qfg_finger
xr3n7 outp sb g3n vss qfg_finger
xca3n g3n outp sky130_fd_pr__cap_mim_m3_1 w=12 l=12
xcb3n g3n sb sky130_fd_pr__cap_mim_m3_1 w=7 l=7
xg3n g3n vc rst_b rst vdd vss qfg_gate

* R4 coupling, v1p to sc
xr4p1 v1p sc g4p vss qfg_finger
xr4p2 v1p sc g4p vss qfg_finger
xr4p3 v1p sc g4p vss qfg_finger
xr4p4 v1p sc g4p vss qfg_finger
xr4p5 v1p sc g4p vss qfg_finger
xr4p6 v1p sc g4p vss qfg_finger
xr4p7 v1p sc g4p vss qfg_finger
xca4p g4p v1p sky130_fd_pr__cap_mim_m3_1 w=7 l=7
xcb4p g4p sc sky130_fd_pr__cap_mim_m3_1 w=7 l=7
xg4p g4p vc rst_b rst vdd vss qfg_gate

* R4 coupling, v1n to sd
xr4n1 v1n sd g4n vss qfg_finger
xr4n2 v1n sd g4n vss qfg_finger
xr4n3 v1n sd g4n vss qfg_finger
xr4n4 v1n sd g4n vss qfg_finger
xr4n5 v1n sd g4n vss qfg_finger
xr4n6 v1n sd g4n vss qfg_finger
xr4n7 v1n sd g4n vss qfg_finger
xca4n g4n v1n sky130_fd_pr__cap_mim_m3_1 w=7 l=7
xcb4n g4n sd sky130_fd_pr__cap_mim_m3_1 w=7 l=7
xg4n g4n vc rst_b rst vdd vss qfg_gate
.ends qfg_bank
