cleqf supply and common-mode rejection at 1, 10, 60 and 300 kHz, fc at 60 kHz
.include cells/cleqf.spice
.param vcm=0.35 vcv=1.2

vinp sip 0 dc {vcm} ac 0.5
vinn sin 0 dc {vcm} ac -0.5
vpd spd 0 0
.include benches/drive.inc
xdut inp inn outp outn vc pd ibias vdd 0 cleqf

.control
set num_threads=1
save outp outn inp inn vdd

set target = 60e3
.endc

.include benches/fc_search.inc

.control
* each rejection against the wanted gain, the passband gain at 1 kHz
* A disturbance at 300 kHz lands at 300 kHz, where the channel's own signal
* never is, so it is compared with what the wanted channel gets. The ratio to
* the gain at the same frequency is printed too (input-referred).
* Without mismatch the macro is nearly symmetric and the rejections are very
* large, so the output is floored at 1e-12 V to keep the figure finite.
ac lin 1 1e3 1e3
let passband = abs(v(outp) - v(outn)) / abs(v(inp) - v(inn))
set wanted = "$&passband"
destroy

foreach f 1e3 10e3 60e3 300e3
  alter vsup acmag = 0
  alter vinp acmag = 0.5
  alter vinn acmag = -0.5
  ac lin 1 $f $f
  let gain = abs(v(outp) - v(outn)) / abs(v(inp) - v(inn))
  set gain = "$&gain"
  destroy

  alter vinp acmag = 0
  alter vinn acmag = 0
  alter vsup acmag = 1
  ac lin 1 $f $f
  let supply = max(abs(v(outp) - v(outn)), 1e-12) / abs(v(vdd))
  set supply = "$&supply"
  destroy

  alter vsup acmag = 0
  alter vinp acmag = 1
  alter vinn acmag = 1
  ac lin 1 $f $f
  let common = max(abs(v(outp) - v(outn)), 1e-12) / abs((v(inp) + v(inn)) / 2)
  set common = "$&common"
  destroy

  let psrr = 20 * log10($wanted / $supply)
  let cmrr = 20 * log10($wanted / $common)
  let psrr_input = 20 * log10($gain / $supply)
  let cmrr_input = 20 * log10($gain / $common)
  let gain_db = 20 * log10($gain)
  echo "gain_$f = $&gain_db dB"
  echo "psrr_$f = $&psrr dB"
  echo "cmrr_$f = $&cmrr dB"
  echo "psrr_input_$f = $&psrr_input dB"
  echo "cmrr_input_$f = $&cmrr_input dB"
  echo "psrr_db = $&psrr"
  echo "cmrr_db = $&cmrr"
end
.endc
.end
