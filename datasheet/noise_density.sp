cleqf output noise density from 100 Hz to 500 kHz, fc at 40, 60 and 80 kHz
.include cells/cleqf.spice
.param vcm=0.35 vcv=1.2

vinp sip 0 dc {vcm} ac 0.5
vinn sin 0 dc {vcm} ac -0.5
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

foreach setting 40 60 80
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

  * differential output noise density
  * The noise analysis saves nothing while a save list stands.
  delete all
  noise v(outp,outn) vinp dec 40 100 500k
  let out_uvrms = onoise_total * 1e6
  echo "out_uvrms_{$setting}k = $&out_uvrms"
  destroy
  let density = onoise_spectrum
  set wr_vecnames
  wrdata noise_{$setting}k.txt density
  destroy
  save outp outn vdd
end
.endc
.end
