cleqf distortion against the fc setting: 400 mVppd at 10 kHz, fc from 40 to 80 kHz
.include cells/cleqf.spice
.param vcm=0.35 vcv=1.2 swing=100m
.options reltol=1e-4

vinp sip 0 dc {vcm} ac 0.5 sin({vcm} {swing} 10k)
vinn sin 0 dc {vcm} ac -0.5 sin({vcm} {-swing} 10k)
vpd spd 0 0
.include benches/drive.inc
xdut inp inn outp outn vc pd ibias vdd 0 cleqf

.control
set num_threads=1
save outp outn vdd

op
let supply = v(vdd)
set top = "$&supply"
destroy

* Each value is kept in parentheses, because compose reads a list of bare
* negative numbers as one long difference.
set settings = ( )
set vcs = ( )
set thds = ( )
set hd2s = ( )
set hd3s = ( )
foreach setting 40 50 60 70 80
  let target_hz = $setting * 1000
  set target = "$&target_hz"

  * Vc for fc = target, bisection on the awake AC response
  set lo = 0.8
  set hi = $top
  repeat 14
    let middle = ($lo + $hi) / 2
    set vtune = "$&middle"
    alter vvc dc = $vtune
    ac dec 40 1k 1meg
    let response = db(v(outp) - v(outn))
    meas ac g0 find response at=1k
    let level = g0 - 3.0103
    meas ac fc when response=$&level fall=1
    if fc < $target
      set lo = "$vtune"
    else
      set hi = "$vtune"
    end
    set fcfound = "$&fc"
    destroy
  end
  let miss = abs($fcfound / $target - 1)
  if miss > 0.005
    echo "error: fc search ended at $fcfound Hz"
    quit 1
  end
  echo "vc_{$setting}k_v = $vtune"

  * settle, then one whole 10 kHz period (as in benches/thd.sp)
  tran 10n 150u 50u 10n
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
    let hd{$k} = 10 * log10(h / fundamental)
  end
  let thd = 10 * log10(harmonics / fundamental)
  echo "thd_{$setting}k_dbc = $&thd"
  set settings = ( $settings $setting )
  set vcs = ( $vcs $vtune )
  set thds = ( $thds "($&thd)" )
  set hd2s = ( $hd2s "($&hd2)" )
  set hd3s = ( $hd3s "($&hd3)" )
  destroy all
end

setplot new
compose fc_khz values $settings
compose vc_v values $vcs
compose thd_dbc values $thds
compose hd2_dbc values $hd2s
compose hd3_dbc values $hd3s
set wr_singlescale
set wr_vecnames
wrdata thd_setting.txt vc_v thd_dbc hd2_dbc hd3_dbc
.endc
.end
