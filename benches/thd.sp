cleqf distortion: 400 mVppd at 10 kHz, fc at 80 kHz unless fset says otherwise
.include cells/cleqf.spice
.param vcm=0.35 vcv=1.2 swing=100m fset=80k
.csparam fset={fset}
.options reltol=1e-4

vinp sip 0 dc {vcm} ac 0.5 sin({vcm} {swing} 10k)
vinn sin 0 dc {vcm} ac -0.5 sin({vcm} {-swing} 10k)
vpd spd 0 0
.include benches/drive.inc
xdut inp inn outp outn vc pd ibias vdd 0 cleqf

.control
set num_threads=1
save outp outn vdd

let setting = fset
set target = "$&setting"
.endc

.include benches/fc_search.inc

.control
* settle, then one whole 10 kHz period
* A 50 ns step moves THD by under 0.01 dB from a 10 ns one at tt and ff_cold.
tran 10n 150u 50u 50n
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
  let hd = 10 * log10(h / fundamental)
  echo "hd$k = $&hd dBc"
end
let thd = 10 * log10(harmonics / fundamental)
let amplitude = 2000 * sqrt(fundamental)
echo "out_amplitude_mv = $&amplitude"
echo "thd_dbc = $&thd"
.endc
.end
