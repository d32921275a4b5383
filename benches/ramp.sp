cleqf supply ramp with pd low: 10 kHz gain 50 us after the ramp
.include cells/cleqf.spice
.include benches/solver.inc
.param vcm=0.35 vcv=1.2 ramp=100u tone=20m
.csparam ramp={ramp}

* supply ramp with pd held low, vc valid throughout
vsup vdd 0 dc {vdd} pwl(0 0 {ramp} {vdd})
vvc svc 0 {vcv}
rvc svc vc 10k
vpd spd 0 0
rpd spd pd 1k
bib vdd ibias i = {1u} * min(max(1 - v(spd) / {vdd}, 0), 1) * min(max(v(vdd) / {vdd}, 0), 1)
rib vdd ibias 100meg

* tone from the end of the ramp plus 50 us
vinp sip 0 dc {vcm} ac 0.5 sin({vcm} {tone} 10k {ramp + 50u})
vinn sin 0 dc {vcm} ac -0.5 sin({vcm} {-tone} 10k {ramp + 50u})
rsp sip inp 1k
rsn sin inn 1k
clp outp 0 2p
cln outn 0 2p
xdut inp inn outp outn vc pd ibias vdd 0 cleqf

.control
set num_threads=1
save outp outn inp inn vdd

* expected gain of the awake filter
ac lin 1 10k 10k
let expected = db(v(outp) - v(outn))
let expected_db = real(expected)
set gain_ac = "$&expected_db"
destroy

* ramp, wait, then one 10 kHz period
let start = ramp + 50u
let stop = start + 100u
* A 200 ns step moves the error by under 0.001 dB from a 50 ns one (tt,
* ff_hot), and the 1 ms ramp costs a quarter of the time.
tran 20n $&stop 0 200n
linearize v(outp) v(outn) v(inp) v(inn)
let keep = time ge start
let n = length(time) - 1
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
