cleqf out-of-band intermodulation: tones at 170 and 330 kHz, product at 10 kHz, fc at 60 kHz
.include cells/cleqf.spice
.param vcm=0.35 vcv=1.2 tone=50m start=12u
.options reltol=1e-4
.csparam tone={tone}

* two tones per side, opposite phase, ac 1 differential for the search
* The tones start after the gates are released, 10 us after pd falls.
vinp1 sip xp dc 0 ac 0.5 sin(0 {tone} 170k {start})
vinp2 xp 0 dc {vcm} sin({vcm} {tone} 330k {start})
vinn1 sin xn dc 0 ac -0.5 sin(0 {-tone} 170k {start})
vinn2 xn 0 dc {vcm} sin({vcm} {-tone} 330k {start})

* awake for DC and AC, asleep at the start of the transient
vpd spd 0 dc 0 pwl(0 {vdd} 2u {vdd} 2.01u 0)
.include benches/drive.inc
xdut inp inn outp outn vc pd ibias vdd 0 cleqf

.control
set num_threads=1
save outp outn inp inn vdd

set target = 60e3
.endc

.include benches/fc_search.inc

.control
* gain at 10 kHz of the tuned filter
ac lin 1 10e3 10e3
let wanted = abs(v(outp) - v(outn)) / abs(v(inp) - v(inn))
set wanted = "$&wanted"
destroy

* wake, settle, then one whole 10 kHz period
* 100 us holds whole periods of both tones and of the product, so the sums
* below need no window.
tran 10n 160u 60u 10n
linearize v(outp) v(outn) v(inp) v(inn)
let n = length(time) - 2
let vo = v(outp)[0,n] - v(outn)[0,n]
let vi = v(inp)[0,n] - v(inn)[0,n]
let t = time[0,n]
foreach f 170e3 330e3
  let w = 2 * pi * $f * t
  let amplitude = 2 * sqrt(mean(vi * cos(w))^2 + mean(vi * sin(w))^2)
  set tone_$f = "$&amplitude"
end
let w = 2 * pi * 10e3 * t
let product = 2 * sqrt(mean(vo * cos(w))^2 + mean(vo * sin(w))^2) / $wanted
if $tone_170e3 < tone
  echo "error: the tones are missing at the input"
  quit 1
end

* the 2 x 170 - 330 kHz product grows as the square of the 170 kHz tone times the 330 kHz tone
let tone = ($tone_170e3^2 * $tone_330e3)^(1/3)
let im3 = 20 * log10(product / tone)
let iip3 = tone * 10^(-im3 / 40)
let tone_mvpk = tone * 1000
let product_uvpk = product * 1e6
let iip3_mvpk = iip3 * 1000
let iip3_dbv = 20 * log10(iip3)
echo "tone_mvpk = $&tone_mvpk"
echo "product_uvpk = $&product_uvpk"
echo "im3_oob_dbc = $&im3"
echo "iip3_mvpk = $&iip3_mvpk"
echo "iip3_dbv = $&iip3_dbv"
.endc
.end
