cleqf distortion after a wake-up under a full-scale 300 kHz blocker, fc at 80 kHz
.include cells/cleqf.spice
.param vcm=0.35 vcv=1.2 swing=100m blocker=100m off=30u start=30u phase=0
.param delay={phase / 360 / 300k}
.options reltol=1e-4

* blocker, cancelled after nine whole periods by a delayed copy
* Its start moves by phase degrees of 300 kHz, which moves the blocker's phase
* at the release by as much. It starts before pd falls at 4 us in every case.
vinp1 sip xp1 dc 0 ac 0.5 sin(0 {blocker} 300k {delay})
vinp2 xp1 xp2 dc 0 sin(0 {-blocker} 300k {delay + off})
vinp3 xp2 0 dc {vcm} sin({vcm} {swing} 10k {start})
vinn1 sin xn1 dc 0 ac -0.5 sin(0 {-blocker} 300k {delay})
vinn2 xn1 xn2 dc 0 sin(0 {blocker} 300k {delay + off})
vinn3 xn2 0 dc {vcm} sin({vcm} {-swing} 10k {start})

* awake for DC and AC, asleep at the start of the transient
vpd spd 0 dc 0 pwl(0 {vdd} 4u {vdd} 4.01u 0)
.include benches/drive.inc
xdut inp inn outp outn vc pd ibias vdd 0 cleqf

.control
set num_threads=1
save outp outn vdd vc xdut.xcore.xbank.g1p xdut.xcore.xbank.g1n xdut.xcore.xbank.g2p xdut.xcore.xbank.g4p

set target = 80e3
.endc

.include benches/fc_search.inc

.control
* wake under the blocker, then one whole 10 kHz period once it has gone
* A 50 ns step moves THD by under 0.01 dB from a 10 ns one at tt and ff_cold.
tran 10n 150u 50u 50n

* gate errors stored at the release, the gates' mean over the period
foreach gate g1p g1n g2p g4p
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
let harmonics = 0
foreach k 2 3 4 5
  let h = mean(vo * cos($k * w))^2 + mean(vo * sin($k * w))^2
  let harmonics = harmonics + h
end
let thd = 10 * log10(harmonics / fundamental)
let amplitude = 2000 * sqrt(fundamental)
echo "blocker_amplitude_mv = $&amplitude"
echo "blocker_thd_dbc = $&thd"
.endc
.end
