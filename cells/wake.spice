* cleqf wake: power-down buffers and reset release timer

.subckt wake pd bias_ok itim rst_b tap_in tap_fb pdi pd_b vdd vss

* pd input
* The lvt pfet balances the nfet near mid-supply (0.46 to 0.49 vdd over the
* corners, ctl_pdin), which a pfet_01v8 with its 1 V threshold cannot do.
* L=2 keeps its leakage low while pd is high.
xb1n pdn pd vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
xb1p pdn pd vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58

* pdi and pd_b buffers
* Each drives about 100 fF of wire and OTA switch gates, near 1.5 ns (delay table, 200 fF at 1.3 to 2.8 ns).
xb2n pdi pdn vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xb2p pdi pdn vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.35 ad=0.87 as=0.87 pd=6.58 ps=6.58
xb3n pd_b pdi vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xb3p pd_b pdi vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.35 ad=0.87 as=0.87 pd=6.58 ps=6.58

* timer enable, nand of bias_ok and pd_b, then en
* Internal gates only, so small and slow is fine.
xe1n en_b bias_ok ne vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
xe2n ne pd_b vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
xe1p en_b bias_ok vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
xe2p en_b pd_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
xe3n en en_b vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
xe3p en en_b vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

* timer capacitor
* The MIM hangs from vdd and the itim sink drains it, so no pfet mirror adds its
* mismatch. A weak-inversion lvt mirror cost 7% sigma on the release time.
* 29 um square (1.7 pF plus fringe) puts the release at 7.5 us at tt. The OTAs
* take 3.5 to 4.3 us to bring their common mode within 1 mV, and a release at
* 5 us stored up to 5 mV of the virtual grounds' settling on the gates.
xtcap tcap vdd sky130_fd_pr__cap_mim_m3_1 w=29 l=29

* reset to vdd while disabled, well inside a 1 us pd pulse
xtr tcap en vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58

* sink switch, also a cascode on the sink
xts itim en tcap vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58

* trip inverter
* Skewed to trip near the nfet threshold (0.44 V ss_cold to 0.56 V ff_hot). The
* drop from vdd is then smallest at ss, where the MIM is 11% high, which halves
* the corner spread of a mid-supply trip (4.5 to 6.1 us before).
xkn kin tcap vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xkp kin tcap vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=2 ad=0.122 as=0.122 pd=1.42 ps=1.42

* schmitt trigger
* Squares up the slow edge of kin so rst_b rises once, with no glitch.
xs1 sn kin vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
xs2 sch kin sn vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
xs3 vdd sch sn vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
xs4 sp kin vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xs5 sch kin sp vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xs6 vss sch sp vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

* reset driver, nor of pdi and sch
* pdi pulls rst_b down directly, within 6 ns of pd at every corner into 100 fF.
xr1n rst_b pdi vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xr2n rst_b sch vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xr1p nr pdi vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
xr2p rst_b sch nr vdd sky130_fd_pr__pfet_01v8 w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58

* delayed release
* R1 returns to the pins only once every reset switch is off. At high Vc the
* lvt pfet opens late in the rst_b edge, so a W 0.42 / L 15 nfet drains a
* 0.8 pF MIM for 180 to 550 ns (ctl_wake). A poly RC was tried first, but the
* voltage coefficient in the kit's xhigh_po model made operating points fail.
xd1n drb rst_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xd1p drb rst_b vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdc drb vss sky130_fd_pr__cap_mim_m3_1 w=20 l=20
xd2n dly drb vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
xd2p dly drb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

* early trip, the start of the window
* The same nfet against a stronger lvt pfet trips about 0.15 V higher on the
* timer ramp, 0.7 to 1.4 us before the release. A Schmitt trigger is not needed
* here because the window only needs to open once before rst_b rises.
xwn wk tcap vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xwp wk tcap vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xw2n wkb wk vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
xw2p wkb wk vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

* window, nor of pdi, dly and wkb
* Open from the early trip until R1 has returned to the pins after the release.
* In power-down R1 stays on the pins, as the OTAs' outputs float.
xf1n tap_fb pdi vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xf2n tap_fb dly vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xf3n tap_fb wkb vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xf1p fa pdi vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.35 ad=0.87 as=0.87 pd=6.58 ps=6.58
xf2p fb dly fa vdd sky130_fd_pr__pfet_01v8 w=3 l=0.35 ad=0.87 as=0.87 pd=6.58 ps=6.58
xf3p tap_fb wkb fb vdd sky130_fd_pr__pfet_01v8 w=3 l=0.35 ad=0.87 as=0.87 pd=6.58 ps=6.58
xtin tap_in tap_fb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xtip tap_in tap_fb vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.35 ad=0.87 as=0.87 pd=6.58 ps=6.58
.ends wake
