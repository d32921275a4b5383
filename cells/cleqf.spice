* cleqf top: fully differential Tow-Thomas biquad on QFG triode resistors

* Each OTA drives its outputs (o) onto the nets that the filter and its CMFB sense
* see (y). The macro ties them; the stability testbench opens them to inject.
.subckt cleqf_open inp inn vc pd ibias vdd vss o1p o1n y1p y1n o2p o2n y2p y2n

* first OTA: lossy integrator, sa and sb are its virtual grounds
xota1 sb sa o1p o1n y1p y1n inp inn ib1 pdi pd_b vdd vss ota

* second OTA: integrator onto the outputs
xota2 sd sc o2p o2n y2p y2n inp inn ib2 pdi pd_b vdd vss ota

* resistors R1 to R4 of both halves, R3 crossed
xbank r1p r1n y2p y2n y1p y1n sa sb sc sd vc rst_b vdd vss qfg_bank

* R1 input ends
* For about a microsecond around the release each R1 is fed from the output of
* its own polarity, so the gates store the filter's DC state but not a blocker
* on the pins.
xinsel inp inn y2p y2n r1p r1n tap_in tap_fb vss insel

* integrating capacitors, 8 pF each as four 2 pF units
* Top plates on the virtual grounds, so the bottom plate's substrate capacitance
* hangs on the low-impedance OTA outputs.
xc1p1 sa y1p sky130_fd_pr__cap_mim_m3_1 w=31.5 l=31.5
xc1p2 sa y1p sky130_fd_pr__cap_mim_m3_1 w=31.5 l=31.5
xc1p3 sa y1p sky130_fd_pr__cap_mim_m3_1 w=31.5 l=31.5
xc1p4 sa y1p sky130_fd_pr__cap_mim_m3_1 w=31.5 l=31.5
xc1n1 sb y1n sky130_fd_pr__cap_mim_m3_1 w=31.5 l=31.5
xc1n2 sb y1n sky130_fd_pr__cap_mim_m3_1 w=31.5 l=31.5
xc1n3 sb y1n sky130_fd_pr__cap_mim_m3_1 w=31.5 l=31.5
xc1n4 sb y1n sky130_fd_pr__cap_mim_m3_1 w=31.5 l=31.5
xc2p1 sc y2p sky130_fd_pr__cap_mim_m3_1 w=31.5 l=31.5
xc2p2 sc y2p sky130_fd_pr__cap_mim_m3_1 w=31.5 l=31.5
xc2p3 sc y2p sky130_fd_pr__cap_mim_m3_1 w=31.5 l=31.5
xc2p4 sc y2p sky130_fd_pr__cap_mim_m3_1 w=31.5 l=31.5
xc2n1 sd y2n sky130_fd_pr__cap_mim_m3_1 w=31.5 l=31.5
xc2n2 sd y2n sky130_fd_pr__cap_mim_m3_1 w=31.5 l=31.5
xc2n3 sd y2n sky130_fd_pr__cap_mim_m3_1 w=31.5 l=31.5
xc2n4 sd y2n sky130_fd_pr__cap_mim_m3_1 w=31.5 l=31.5

* neutralization of the R1 and R3 feedthrough, 7 um plates of about 100 fF
* The larger coupling plate on the signal end of R1 and R3 couples through the
* gate and channel into the virtual ground, which lifted the 240 kHz response
* 0.1 to 0.4 dB at tt. The same capacitance from the opposite signal cancels it
* differentially (6, 7 and 8 um tried).
xcnp1 sa r1n sky130_fd_pr__cap_mim_m3_1 w=7 l=7
xcnp3 sa y2p sky130_fd_pr__cap_mim_m3_1 w=7 l=7
xcnn1 sb r1p sky130_fd_pr__cap_mim_m3_1 w=7 l=7
xcnn3 sb y2n sky130_fd_pr__cap_mim_m3_1 w=7 l=7

* bias, power-down and wake-up
xbias ibias pdi pd_b ib1 ib2 itim bias_ok vdd vss bias
xwake pd bias_ok itim rst_b tap_in tap_fb pdi pd_b vdd vss wake

* wire-load estimates, 0.2 fF/um of met2 over the planned route lengths
* virtual grounds: bank to OTA input, about 150 um
cw_sa sa vss 30f
cw_sb sb vss 30f
cw_sc sc vss 30f
cw_sd sd vss 30f
* OTA outputs: capacitor array, bank and sense, about 300 um
cw_y1p y1p vss 60f
cw_y1n y1n vss 60f
cw_y2p y2p vss 60f
cw_y2n y2n vss 60f
* inputs and tuning, pin to bank, about 200 um
cw_inp inp vss 40f
cw_inn inn vss 40f
* R1 input ends, bank and both CMFB references, about 300 um
cw_r1p r1p vss 60f
cw_r1n r1n vss 60f
cw_vc vc vss 60f
* control and bias lines, about 250 um
cw_rst rst_b vss 50f
cw_tin tap_in vss 50f
cw_tfb tap_fb vss 50f
cw_pdi pdi vss 50f
cw_pdb pd_b vss 50f
cw_ib1 ib1 vss 50f
cw_ib2 ib2 vss 50f
cw_itim itim vss 30f
cw_ok bias_ok vss 20f
.ends cleqf_open

.subckt cleqf inp inn outp outn vc pd ibias vdd vss
xcore inp inn vc pd ibias vdd vss v1p v1n v1p v1n outp outn outp outn cleqf_open
.ends cleqf
