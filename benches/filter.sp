cleqf response: woken from power-down, tones at 10, 60 and 240 kHz, fc at 60 kHz
.include cells/cleqf.spice
.param vcm=0.35 vcv=1.2 tone=20m start=12u

* three tones per side, ac 1 differential for the search
* The tones start after the gates are released, 10 us after pd falls. A signal
* present at the release is stored on the gates, which the blocker cases cover.
vinp1 sip xp1 dc 0 ac 0.5 sin(0 {tone} 10k {start})
vinp2 xp1 xp2 dc 0 sin(0 {tone} 60k {start})
vinp3 xp2 0 dc {vcm} sin({vcm} {tone} 240k {start})
vinn1 sin xn1 dc 0 ac -0.5 sin(0 {-tone} 10k {start})
vinn2 xn1 xn2 dc 0 sin(0 {-tone} 60k {start})
vinn3 xn2 0 dc {vcm} sin({vcm} {-tone} 240k {start})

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
* wake, settle, then ten whole 240 kHz periods and one 10 kHz period
* A 50 ns step keeps 80 steps in a 240 kHz period and the error within 0.001 dB
* of a 20 ns one (tt, ff_hot). At 100 ns the 240 kHz gain moved by 0.017 dB.
* The worst mismatch sample at tt (sample 9) scatters with any step from 10 to
* 50 ns, between 0.47 and 0.55 dB (0.534 at 20 ns, 0.547 at 50 ns).
tran 20n 160u 60u 50n
linearize v(outp) v(outn) v(inp) v(inn)
let n = length(time) - 2
let vo = v(outp)[0,n] - v(outn)[0,n]
let vi = v(inp)[0,n] - v(inn)[0,n]
let t = time[0,n]
let worst = 0
foreach f 10e3 60e3 240e3
  let w = 2 * pi * $f * t
  let go = sqrt(mean(vo * cos(w))^2 + mean(vo * sin(w))^2)
  let gi = sqrt(mean(vi * cos(w))^2 + mean(vi * sin(w))^2)
  let gain_db = 20 * log10(go / gi)
  let ideal_db = -10 * log10(1 + ($f / $target)^4)
  let error = abs(gain_db - ideal_db)
  echo "gain_$f = $&gain_db dB against $&ideal_db"
  if error > worst
    let worst = error
  end
end
echo "response_error_db = $&worst"
.endc
.end
