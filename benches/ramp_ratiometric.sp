cleqf supply ramp with Vc at 0.8 vdd: 10 kHz gain after the wake-up
.include cells/cleqf.spice
.include benches/solver.inc
.param vcm=0.35 ramp=1m tone=20m pdlow=0
.csparam ramp={ramp}

* 1 ms supply ramp, Vc from a DAC referenced to vdd
vsup vdd 0 dc {vdd} pwl(0 0 {ramp} {vdd})
bdac svc 0 v = 0.8 * v(vdd)
rvc svc vc 10k

* pd follows the supply until 50 us after the ramp, then falls
* pdlow=1 holds it low throughout, so that the gates are released mid-ramp.
vpd spd 0 dc 0 pwl(0 0 {ramp} {vdd * (1 - pdlow)} {ramp + 50u} {vdd * (1 - pdlow)} {ramp + 50.01u} 0)
rpd spd pd 1k

* reference current, off while pd is high against the present supply
bib vdd ibias i = {1u} * min(max(1 - v(spd) / max(v(vdd), 10m), 0), 1) * min(max(v(vdd) / {vdd}, 0), 1)
rib vdd ibias 100meg

* tone from 12 us after pd falls
vinp sip 0 dc {vcm} ac 0.5 sin({vcm} {tone} 10k {ramp + 62u})
vinn sin 0 dc {vcm} ac -0.5 sin({vcm} {-tone} 10k {ramp + 62u})
rsp sip inp 1k
rsn sin inn 1k
clp outp 0 2p
cln outn 0 2p
xdut inp inn outp outn vc pd ibias vdd 0 cleqf

.control
set num_threads=1
save outp outn inp inn vdd vc xdut.xcore.rst_b xdut.xcore.xbank.g1p xdut.xcore.xbank.g4p

* expected gain of the awake filter, Vc at 0.8 of the final supply
ac lin 1 10k 10k
let expected = db(v(outp) - v(outn))
let expected_db = real(expected)
set gain_ac = "$&expected_db"
destroy

* ramp, wake-up, then one 10 kHz period from 110 us after the ramp
let start = ramp + 110u
let stop = start + 100u
tran 20n $&stop 0 100n
let half = v(vdd)[length(time) - 1] / 2
meas tran release when v(xdut.xcore.rst_b)=$&half rise=1
let before = release - 200n
meas tran release_vc find v(vc) at=$&before
let release_us = (release - ramp) * 1e6
let release_vc_v = release_vc
echo "release_after_ramp_us = $&release_us"
echo "release_vc_v = $&release_vc_v"

* what the gates of R1 and R4 hold against Vc when the measurement starts
foreach gate g1p g4p
  let offset = v(xdut.xcore.xbank.$gate) - v(vc)
  meas tran gate_error find offset at=$&start
  let gate_mv = gate_error * 1000
  echo "gate_$gate = $&gate_mv mV"
end

linearize v(outp) v(outn) v(inp) v(inn)
let keep = time ge start
let vo = (v(outp) - v(outn)) * keep
let vi = (v(inp) - v(inn)) * keep
let w = 2 * pi * 10e3 * (time - start)
let go = sqrt(mean(vo * cos(w))^2 + mean(vo * sin(w))^2)
let gi = sqrt(mean(vi * cos(w))^2 + mean(vi * sin(w))^2)
if gi < 1e-4
  echo "error: no tone seen at the input"
  quit 1
end
let gain = 20 * log10(go / gi)
let ramp_error = abs(gain - $gain_ac)
echo "ramp_gain_db = $&gain against $gain_ac"
echo "ramp_error_db = $&ramp_error"
.endc
.end
