cleqf retune from 80 to 40 kHz by a 1 us pd pulse
.include cells/cleqf.spice
.param vcm=0.35 vcv=1.2 tone=20m

vinp sip 0 dc {vcm} ac 0.5 sin({vcm} {tone} 40k)
vinn sin 0 dc {vcm} ac -0.5 sin({vcm} {-tone} 40k)

* pd pulse of 1 us, 5 us after the DAC has stepped
vpd spd 0 dc 0 pwl(0 0 10u 0 10.01u {vdd} 11u {vdd} 11.01u 0)
.include benches/drive.inc

xdut inp inn outp outn vc pd ibias vdd 0 cleqf

.control
set num_threads=1
save outp outn inp inn vdd

set target = 80e3
.endc

.include benches/fc_search.inc

.control
set vc80 = "$vtune"
set target = 40e3
.endc

.include benches/fc_search.inc

.control
set vc40 = "$vtune"
echo "vc_80k_v = $vc80"
echo "vc_40k_v = $vc40"

* awake at 80 kHz, step the DAC, pulse pd, then four 40 kHz periods
* A 50 ns step lowers the error by 0.02% from a 20 ns one at tt and ff_hot.
alter vvc dc = $vc80
let delta = $vc40 - $vc80
alter @vdac[pwl] = [ 0 0 4u 0 5u $&delta ]
tran 20n 160u 60u 50n
linearize v(outp) v(outn) v(inp) v(inn)
let n = length(time) - 2
let vo = v(outp)[0,n] - v(outn)[0,n]
let vi = v(inp)[0,n] - v(inn)[0,n]
let w = 2 * pi * 40e3 * time[0,n]
let go = sqrt(mean(vo * cos(w))^2 + mean(vo * sin(w))^2)
let gi = sqrt(mean(vi * cos(w))^2 + mean(vi * sin(w))^2)
let gain = 20 * log10(go / gi)

* Butterworth magnitude solved for fc
let fc_khz = 40 / (10^(-gain / 10) - 1)^0.25
let fc_error = abs(fc_khz / 40 - 1) * 100
echo "retune_gain_db = $&gain"
echo "retune_fc_khz = $&fc_khz"
echo "retune_fc_error_pct = $&fc_error"
.endc
.end
