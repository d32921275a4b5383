cleqf distortion of a full-scale 10 kHz tone present through the wake-up, fc at 40 kHz
.include cells/cleqf.spice
.param vcm=0.35 vcv=1.2 swing=100m phase=0
.options reltol=1e-4

* tone from the start, so the gates are released under it
* Its phase at t = 0 is phase degrees, and the release about 9.5 us later sees
* the tone moved by as much.
vinp sip 0 dc {vcm} ac 0.5 sin({vcm} {swing} 10k 0 0 {phase})
vinn sin 0 dc {vcm} ac -0.5 sin({vcm} {-swing} 10k 0 0 {phase})

* awake for DC and AC, asleep at the start of the transient
vpd spd 0 dc 0 pwl(0 {vdd} 2u {vdd} 2.01u 0)
.include benches/drive.inc
xdut inp inn outp outn vc pd ibias vdd 0 cleqf

.control
set num_threads=1
save outp outn vdd vc xdut.xcore.xbank.g1p xdut.xcore.xbank.g1n xdut.xcore.xbank.g2p xdut.xcore.xbank.g3p xdut.xcore.xbank.g4p

set target = 40e3
.endc

.include benches/fc_search.inc

.control
* wake under the tone, then one whole period once the output has settled
* A 50 ns step moves HD2 by under 0.1 dB from a 10 ns one at tt and ff_cold.
tran 10n 150u 50u 50n

* gate errors stored at the release, the gates' mean over the period
foreach gate g1p g1n g2p g3p g4p
  let offset = v(xdut.xcore.xbank.$gate) - v(vc)
  meas tran stored avg offset from=50u to=150u
  let stored_mv = stored * 1000
  echo "stored_mv_$gate = $&stored_mv"
end

linearize v(outp) v(outn)
let n = length(time) - 2
let vo = v(outp)[0,n] - v(outn)[0,n]
let t = time[0,n]
let w = 2 * pi * 10e3 * t
let fundamental = mean(vo * cos(w))^2 + mean(vo * sin(w))^2
let second = mean(vo * cos(2 * w))^2 + mean(vo * sin(2 * w))^2
let harmonics = 0
foreach k 2 3 4 5
  let h = mean(vo * cos($k * w))^2 + mean(vo * sin($k * w))^2
  let harmonics = harmonics + h
end
let hd2 = 10 * log10(second / fundamental)
let thd = 10 * log10(harmonics / fundamental)
let amplitude = 2000 * sqrt(fundamental)
echo "tone_amplitude_mv = $&amplitude"
echo "tone_hd2_dbc = $&hd2"
echo "tone_thd_dbc = $&thd"
.endc
.end
