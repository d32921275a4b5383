* cleqf OTA: two-stage Miller, fully differential, with its own CMFB

.subckt ota ip in op on sp sn rp rn ib pd pd_b vdd vss

* bias diode, two units (W 5 L 2 at 0.5 uA, gm/ID 15, keeps ib above 0.25 V at ss_cold)
* Plain pfet_01v8 for every current source: an lvt unit leaks 1.5 nA at ff_hot with
* its gate at vdd, which would break the power-down budget.
xbd1 ib ib vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=2 ad=1.45 as=1.45 pd=10.58 ps=10.58
xbd2 ib ib vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=2 ad=1.45 as=1.45 pd=10.58 ps=10.58

* tail, 12 units for 6 uA
xtail1 tail ib vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=2 ad=1.45 as=1.45 pd=10.58 ps=10.58
xtail2 tail ib vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=2 ad=1.45 as=1.45 pd=10.58 ps=10.58
xtail3 tail ib vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=2 ad=1.45 as=1.45 pd=10.58 ps=10.58
xtail4 tail ib vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=2 ad=1.45 as=1.45 pd=10.58 ps=10.58
xtail5 tail ib vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=2 ad=1.45 as=1.45 pd=10.58 ps=10.58
xtail6 tail ib vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=2 ad=1.45 as=1.45 pd=10.58 ps=10.58
xtail7 tail ib vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=2 ad=1.45 as=1.45 pd=10.58 ps=10.58
xtail8 tail ib vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=2 ad=1.45 as=1.45 pd=10.58 ps=10.58
xtail9 tail ib vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=2 ad=1.45 as=1.45 pd=10.58 ps=10.58
xtail10 tail ib vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=2 ad=1.45 as=1.45 pd=10.58 ps=10.58
xtail11 tail ib vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=2 ad=1.45 as=1.45 pd=10.58 ps=10.58
xtail12 tail ib vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=2 ad=1.45 as=1.45 pd=10.58 ps=10.58

* input pair, lvt, 400 um2 per side for 0.77 mV offset, gm/ID 18 at 1.5 uA per finger
xinp1 xp ip tail vdd sky130_fd_pr__pfet_01v8_lvt w=100 l=2 ad=29 as=29 pd=200.58 ps=200.58
xinn1 xn in tail vdd sky130_fd_pr__pfet_01v8_lvt w=100 l=2 ad=29 as=29 pd=200.58 ps=200.58
xinp2 xp ip tail vdd sky130_fd_pr__pfet_01v8_lvt w=100 l=2 ad=29 as=29 pd=200.58 ps=200.58
xinn2 xn in tail vdd sky130_fd_pr__pfet_01v8_lvt w=100 l=2 ad=29 as=29 pd=200.58 ps=200.58

* start-up: when the inputs rise far above rp/rn the pair turns off, and these
* small devices then pass the tail current into both first-stage outputs alike.
* Without them the outputs can latch at vdd with the virtual grounds dragged up.
* Their gates carry the filter input, so their mismatch feeds the input straight
* into the first stage, which is seen in the stopband. W 1 L 4 halves that against
* W 0.5 L 2 at the same current. A larger one loads the tail: W 4 L 16 cost about
* 20 deg of common-mode margin.
xkickpp xp rp tail tail sky130_fd_pr__pfet_01v8_lvt w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xkickpn xp rn tail tail sky130_fd_pr__pfet_01v8_lvt w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xkicknp xn rp tail tail sky130_fd_pr__pfet_01v8_lvt w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xkicknn xn rn tail tail sky130_fd_pr__pfet_01v8_lvt w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58

* fixed loads, 0.5 uA per unit, L 20 for gm/ID 5
* Three units a side, not four: the trim adds 0.25 uA to cx at its centre, and
* the steered loads copy that as 0.5 uA a side. W 0.755 is left from the
* centring before the trim, which now sets the common mode.
xfixp1 xp nb vss vss sky130_fd_pr__nfet_01v8 w=0.755 l=20 ad=0.219 as=0.219 pd=2.09 ps=2.09
xfixn1 xn nb vss vss sky130_fd_pr__nfet_01v8 w=0.755 l=20 ad=0.219 as=0.219 pd=2.09 ps=2.09
xfixp2 xp nb vss vss sky130_fd_pr__nfet_01v8 w=0.755 l=20 ad=0.219 as=0.219 pd=2.09 ps=2.09
xfixn2 xn nb vss vss sky130_fd_pr__nfet_01v8 w=0.755 l=20 ad=0.219 as=0.219 pd=2.09 ps=2.09
xfixp3 xp nb vss vss sky130_fd_pr__nfet_01v8 w=0.755 l=20 ad=0.219 as=0.219 pd=2.09 ps=2.09
xfixn3 xn nb vss vss sky130_fd_pr__nfet_01v8 w=0.755 l=20 ad=0.219 as=0.219 pd=2.09 ps=2.09

* load bias: four source units into four diodes of the fixed-load size
* One unit into one diode took about 2 us to charge the eight load gates after
* pd fell, while the tail was already on, so both outputs sat at vss and kicked
* the virtual grounds 0.3 V down. Four units charge nb three times faster.
xnbs1 nb ib vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=2 ad=1.45 as=1.45 pd=10.58 ps=10.58
xnbs2 nb ib vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=2 ad=1.45 as=1.45 pd=10.58 ps=10.58
xnbs3 nb ib vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=2 ad=1.45 as=1.45 pd=10.58 ps=10.58
xnbs4 nb ib vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=2 ad=1.45 as=1.45 pd=10.58 ps=10.58
xnbd1 nb nb vss vss sky130_fd_pr__nfet_01v8 w=0.75 l=20 ad=0.2175 as=0.2175 pd=2.08 ps=2.08
xnbd2 nb nb vss vss sky130_fd_pr__nfet_01v8 w=0.75 l=20 ad=0.2175 as=0.2175 pd=2.08 ps=2.08
xnbd3 nb nb vss vss sky130_fd_pr__nfet_01v8 w=0.75 l=20 ad=0.2175 as=0.2175 pd=2.08 ps=2.08
xnbd4 nb nb vss vss sky130_fd_pr__nfet_01v8 w=0.75 l=20 ad=0.2175 as=0.2175 pd=2.08 ps=2.08

* loads steered by the CMFB, 0.75 uA each, small so the cx pole stays near 5 MHz
xstp1 xp cx vss vss sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
xstn1 xn cx vss vss sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
xstp2 xp cx vss vss sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
xstn2 xn cx vss vss sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58

* CMFB: sp against rp and sn against rn, sensing halves summed in cx
* Pairs W 12 L 3 lvt at 0.25 uA (gm/ID 17), body on vdd to lift cma above the cx diode.
xcta cma ib vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=2 ad=1.45 as=1.45 pd=10.58 ps=10.58
xctb cmb ib vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=2 ad=1.45 as=1.45 pd=10.58 ps=10.58
xcsp cx sp cma vdd sky130_fd_pr__pfet_01v8_lvt w=12 l=3 ad=3.48 as=3.48 pd=24.58 ps=24.58
xcrp cy rp cma vdd sky130_fd_pr__pfet_01v8_lvt w=12 l=3 ad=3.48 as=3.48 pd=24.58 ps=24.58
xcsn cx sn cmb vdd sky130_fd_pr__pfet_01v8_lvt w=12 l=3 ad=3.48 as=3.48 pd=24.58 ps=24.58
xcrn cy rn cmb vdd sky130_fd_pr__pfet_01v8_lvt w=12 l=3 ad=3.48 as=3.48 pd=24.58 ps=24.58
xcdx cx cx vss vss sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
xcdy cy cy vss vss sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58

* trim amplifier, a slow CMFB around the fast one
* The fast CMFB's sense goes into a diode, so any current error between the tail
* and the loads sets the output common mode (5.4 mV sigma). The trim compares the
* same nets on large pairs into a mirror, and tu integrates the difference and
* moves the fast loop's null, which leaves the trim's own offset (1.1 mV sigma).
* Separate pairs per side, as in the CMFB, so a differential swing cancels.
* W 12 L 20 (ota_dc, 20 samples at tt): W 40 L 4 gave 0.97 mV but twice the
* error with the outputs 150 mV apart, W 8 L 20 gave 1.28 mV.
* Under mismatch at ff_cold this loop tipped ngspice's operating point onto its
* transient fallback at the default gmin, so the testbenches set gmin to 1e-14
* (design failures, operating point under mismatch at ff_cold).
xtta tta ib vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=2 ad=1.45 as=1.45 pd=10.58 ps=10.58
xttb ttb ib vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=2 ad=1.45 as=1.45 pd=10.58 ps=10.58
xtsp tu sp tta vdd sky130_fd_pr__pfet_01v8_lvt w=12 l=20 ad=3.48 as=3.48 pd=24.58 ps=24.58
xtrp tr rp tta vdd sky130_fd_pr__pfet_01v8_lvt w=12 l=20 ad=3.48 as=3.48 pd=24.58 ps=24.58
xtsn tu sn ttb vdd sky130_fd_pr__pfet_01v8_lvt w=12 l=20 ad=3.48 as=3.48 pd=24.58 ps=24.58
xtrn tr rn ttb vdd sky130_fd_pr__pfet_01v8_lvt w=12 l=20 ad=3.48 as=3.48 pd=24.58 ps=24.58
xtmr tr tr vss vss sky130_fd_pr__nfet_01v8 w=10 l=5 ad=2.9 as=2.9 pd=20.58 ps=20.58
xtmu tu tr vss vss sky130_fd_pr__nfet_01v8 w=10 l=5 ad=2.9 as=2.9 pd=20.58 ps=20.58

* 2 pF from tu to tr keeps the trim loop well under the fast one. tu rides up
* on tr when pd falls, so the trim starts at its centre.
xctrim tu tr sky130_fd_pr__cap_mim_m3_1 w=31.5 l=31.5

* trim steering, 0.5 uA between cx and cy, about +-60 mV of common mode
* lvt W 4 L 4, since tr sits near 0.6 V and tts must stay under vdd (0.14 V at
* ss_cold). W 1 L 16 left no headroom at tt.
xtts tts ib vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=2 ad=1.45 as=1.45 pd=10.58 ps=10.58
xtsu cy tu tts vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xtsr cx tr tts vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58

* output stages, 5 uA, driver W 28 L 1 at gm/ID 22 for the output pole
xsrcp1 op ib vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=2 ad=1.45 as=1.45 pd=10.58 ps=10.58
xsrcn1 on ib vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=2 ad=1.45 as=1.45 pd=10.58 ps=10.58
xsrcp2 op ib vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=2 ad=1.45 as=1.45 pd=10.58 ps=10.58
xsrcn2 on ib vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=2 ad=1.45 as=1.45 pd=10.58 ps=10.58
xsrcp3 op ib vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=2 ad=1.45 as=1.45 pd=10.58 ps=10.58
xsrcn3 on ib vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=2 ad=1.45 as=1.45 pd=10.58 ps=10.58
xsrcp4 op ib vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=2 ad=1.45 as=1.45 pd=10.58 ps=10.58
xsrcn4 on ib vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=2 ad=1.45 as=1.45 pd=10.58 ps=10.58
xsrcp5 op ib vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=2 ad=1.45 as=1.45 pd=10.58 ps=10.58
xsrcn5 on ib vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=2 ad=1.45 as=1.45 pd=10.58 ps=10.58
xsrcp6 op ib vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=2 ad=1.45 as=1.45 pd=10.58 ps=10.58
xsrcn6 on ib vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=2 ad=1.45 as=1.45 pd=10.58 ps=10.58
xsrcp7 op ib vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=2 ad=1.45 as=1.45 pd=10.58 ps=10.58
xsrcn7 on ib vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=2 ad=1.45 as=1.45 pd=10.58 ps=10.58
xsrcp8 op ib vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=2 ad=1.45 as=1.45 pd=10.58 ps=10.58
xsrcn8 on ib vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=2 ad=1.45 as=1.45 pd=10.58 ps=10.58
xsrcp9 op ib vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=2 ad=1.45 as=1.45 pd=10.58 ps=10.58
xsrcn9 on ib vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=2 ad=1.45 as=1.45 pd=10.58 ps=10.58
xsrcp10 op ib vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=2 ad=1.45 as=1.45 pd=10.58 ps=10.58
xsrcn10 on ib vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=2 ad=1.45 as=1.45 pd=10.58 ps=10.58
xdrvp op xp vss vss sky130_fd_pr__nfet_01v8 w=28 l=1 ad=8.12 as=8.12 pd=56.58 ps=56.58
xdrvn on xn vss vss sky130_fd_pr__nfet_01v8 w=28 l=1 ad=8.12 as=8.12 pd=56.58 ps=56.58

* Miller compensation, 1.15 pF, and about 30 kOhm to cancel the output pole of OTA2
* Bottom plates sit on the outputs.
xrzp xp zp vss sky130_fd_pr__res_high_po w=0.35 l=28
xrzn xn zn vss sky130_fd_pr__res_high_po w=0.35 l=28
xccp zp op sky130_fd_pr__cap_mim_m3_1 w=24 l=24
xccn zn on sky130_fd_pr__cap_mim_m3_1 w=24 l=24

* power-down
xoffib ib pd_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
xoffnb nb pd vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
xoffcx cx pd vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
xoffcy cy pd vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
xoffxp xp pd vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
xoffxn xn pd vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
* the trim's mirror and integrator held at vss, tu shorted to tr
xofftr tr pd vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
xofftu tu pd tr vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58

.ends ota
