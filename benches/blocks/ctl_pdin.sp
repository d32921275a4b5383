bias and wake: pd input threshold
.include cells/bias.spice
.include cells/wake.spice

vsup vdd 0 {vdd}
vpd pd 0 0
iib 0 ibias 0
xb ibias pdi pd_b ib1 ib2 itim bias_ok vdd 0 bias
xw pd bias_ok itim rst_b tap_in tap_fb pdi pd_b vdd 0 wake
vl1 vdd ib1 0
vl2 vdd ib2 0

.control
set num_threads=1
dc vpd 0 1.7 1m
let vh = v(vdd)[0] / 2
meas dc vth when v(pdi)=vh rise=1
let pd_threshold_frac = vth / (2 * vh)
echo "pd_threshold_v = $&vth"
echo "pd_threshold_frac = $&pd_threshold_frac"
.endc
.end
