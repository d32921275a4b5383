bias and wake: currents, wake-up sequence, pd pulses and power-down current
.include cells/bias.spice
.include cells/wake.spice

* supplies
* The cells, the OTA diode loads and the reference source each have their own
* source at vdd, so the cells' power-down current is read alone.
.csparam vh = {vdd / 2}
vsup vdd 0 {vdd}
vload vdd_load 0 {vdd}
vref vdd_ref 0 {vdd}

* pd with 10 ns edges through 1 kOhm
* Low at 2 us, high 12 to 22 us, then 1 us pulses at 35 us (timer done) and
* 38 us (timer charging).
vpd spd 0 pwl(0 {vdd} 2u {vdd} 2.01u 0 12u 0 12.01u {vdd} 22u {vdd} 22.01u 0
+ 35u 0 35.01u {vdd} 36u {vdd} 36.01u 0 38u 0 38.01u {vdd} 39u {vdd} 39.01u 0)
rpd spd pd 1k

* reference from the receiver, off with pd
bib vdd_ref ibias i = {1u} * min(max(1 - v(spd) / {vdd}, 0), 1)
rib vdd_ref ibias 100meg

xb ibias pdi pd_b ib1 ib2 itimb bias_ok vdd 0 bias
xw pd bias_ok itim rst_b tap_in tap_fb pdi pd_b vdd 0 wake
vit itim itimb 0

* OTA diode loads
xl1 ib1 ib1 l1 l1 sky130_fd_pr__pfet_01v8_lvt w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xl2 ib2 ib2 l2 l2 sky130_fd_pr__pfet_01v8_lvt w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
vi1 vdd_load l1 0
vi2 vdd_load l2 0

* wiring and gate loads in the macro
crst rst_b 0 100f
ctin tap_in 0 100f
ctfb tap_fb 0 100f
cpdi pdi 0 100f
cpdb pd_b 0 100f
cib1 ib1 0 50f
cib2 ib2 0 50f
cok bias_ok 0 20f

.control
set num_threads=1
save v(spd) v(pd) v(rst_b) v(tap_in) v(tap_fb) v(bias_ok) v(xw.tcap) i(vsup) i(vi1) i(vi2) i(vit)
* Cap the step at 20 ns. At the default 1 us step i(vit) reads far off the
* current that drains the timer capacitor.
tran 5n 50u 0 20n
set fail = 0

* bias currents, awake
meas tran i1 find i(vi1) at=11.5u
meas tran i2 find i(vi2) at=11.5u
meas tran it avg i(vit) from=3.5u to=4.5u
let ib1_ua = i1 * 1e6
let ib2_ua = i2 * 1e6
let itim_ua = it * 1e6
let ib_mismatch_pct = 200 * abs(i1 - i2) / (i1 + i2)
echo "ib1_ua = $&ib1_ua"
echo "ib2_ua = $&ib2_ua"
echo "ib_mismatch_pct = $&ib_mismatch_pct"
echo "itim_ua = $&itim_ua"

* first wake-up from pd
meas tran tpdf when v(spd)=vh fall=1
meas tran tok when v(bias_ok)=vh rise=1
meas tran trel when v(rst_b)=vh rise=1
let bias_ok_us = (tok - tpdf) * 1e6
let release_us = (trel - tpdf) * 1e6
echo "bias_ok_us = $&bias_ok_us"
echo "release_us = $&release_us"
let tend = trel - 50n
meas tran rst_early max v(rst_b) from=2.1u to=$&tend
let glitch_mv = rst_early * 1e3
echo "early_rst_mv = $&glitch_mv"
meas tran vtrip find v(xw.tcap) at=trel
meas tran vs1 find v(xw.tcap) at=4u
meas tran vs2 find v(xw.tcap) at=5u
let trip_v = vtrip
let slope_v_us = vs1 - vs2
echo "trip_v = $&trip_v"
echo "slope_v_us = $&slope_v_us"

* output feed around the first release
* It must open before rst_b rises, and R1 must return to the pins only once
* the tail has passed, so that every reset switch is open.
meas tran tfb when v(tap_fb)=vh rise=1
meas tran tpins when v(tap_in)=vh rise=1
meas tran tfb_end when v(tap_fb)=vh fall=1
let window_lead_us = (trel - tfb) * 1e6
let pins_after_ns = (tpins - trel) * 1e9
let pins_gap_ns = (tpins - tfb_end) * 1e9
echo "window_lead_us = $&window_lead_us"
echo "pins_after_ns = $&pins_after_ns"
echo "pins_gap_ns = $&pins_gap_ns"

* pd rises: rst_b at once, then power-down current
meas tran tpdr when v(pd)=vh rise=1
meas tran trstf when v(rst_b)=vh fall=1
let pd_to_rst_ns = (trstf - tpdr) * 1e9
echo "pd_to_rst_ns = $&pd_to_rst_ns"
meas tran isup avg i(vsup) from=17u to=22u
let pd_na = -isup * 1e9
echo "pd_na = $&pd_na"
meas tran tcap_pd find v(xw.tcap) at=13u
let tcap_pd_mv = (vh * 2 - tcap_pd) * 1e3
echo "tcap_pd_mv = $&tcap_pd_mv"

* second wake-up, after a long power-down
meas tran trel2 when v(rst_b)=vh rise=2
let release2_us = (trel2 - 22.005u) * 1e6
echo "release2_us = $&release2_us"

* 1 us pulses
meas tran tcap_p1 find v(xw.tcap) at=36u
meas tran tcap_p2 find v(xw.tcap) at=39u
let pulse_tcap_mv = (vh * 2 - vecmin(tcap_p1, tcap_p2)) * 1e3
echo "pulse_tcap_mv = $&pulse_tcap_mv"
meas tran trel3 when v(rst_b)=vh rise=3
let pulse_release_us = (trel3 - 39.005u) * 1e6
echo "pulse_release_us = $&pulse_release_us"
meas tran rst_p1 max v(rst_b) from=35.1u to=38u
meas tran rst_p2 max v(rst_b) from=38.1u to=42.9u
let pulse_rst_mv = vecmax(rst_p1, rst_p2) * 1e3
echo "pulse_rst_mv = $&pulse_rst_mv"

* rst_b edges over the whole run
let hi = v(rst_b) gt vh
let n = length(hi)
let step = hi[1,n-1] - hi[0,n-2]
let rises = floor(mean(step gt 0) * (n - 1) + 0.5)
let falls = floor(mean(step lt 0) * (n - 1) + 0.5)
echo "rst_rises = $&rises"
echo "rst_falls = $&falls"

* one window for each release, never in power-down
let fed = v(tap_fb) gt vh
let fstep = fed[1,n-1] - fed[0,n-2]
let window_rises = floor(mean(fstep gt 0) * (n - 1) + 0.5)
echo "window_rises = $&window_rises"
meas tran fb_pd1 max v(tap_fb) from=12.1u to=22u
meas tran fb_pd2 max v(tap_fb) from=35.1u to=36u
meas tran fb_pd3 max v(tap_fb) from=38.1u to=39u
let fed_pd_mv = vecmax(vecmax(fb_pd1, fb_pd2), fb_pd3) * 1e3
echo "fed_pd_mv = $&fed_pd_mv"

if trel3 < 39u
  set fail = 1
end
if rises ne 3
  set fail = 1
end
if window_rises ne 3
  set fail = 1
end
if fed_pd_mv > 100
  set fail = 1
end
if window_lead_us <= 0
  set fail = 1
end
if pins_after_ns <= 0
  set fail = 1
end
if $fail = 1
  echo "sequence failed"
  quit 1
end
.endc
.end
