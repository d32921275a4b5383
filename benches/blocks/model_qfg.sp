cleqf model: body factor, triode current and gate coupling of the bank
.param vcm=0.35 step=1m shift=20m

* Every port hangs from hi or lo through its own ammeter, as in model_bank.
vsup vdd 0 {vdd}
vvc vc 0 0.8
vrst rst_b 0 0
vhi hi 0 {vcm + step / 2}
vlo lo 0 {vcm - step / 2}
vinp hi inp 0
vinn hi inn 0
voutp hi outp 0
voutn hi outn 0
vv1p hi v1p 0
vv1n hi v1n 0
vsa sa lo 0
vsb sb lo 0
vsc sc lo 0
vsd sd lo 0
xbank inp inn outp outn v1p v1n sa sb sc sd vc rst_b vdd 0 qfg_bank
.csparam supply={vdd} step={step} vcm={vcm} shift={shift}

.control
set num_threads=1

* conductance of R1 to R4 at three common modes, gates reset to Vc
* The two levels are swapped for a second sweep and the currents subtracted,
* which removes the ports' junction leakage, and the halves are averaged.
let points = 31
let spacing = (supply - 0.8) / (points - 1)
foreach offset 0 1 2
  let common = vcm + ($offset - 1) * shift
  let high = common + step / 2
  let low = common - step / 2
  alter vhi dc = $&high
  alter vlo dc = $&low
  dc vvc 0.8 $&supply $&spacing
  set forward = $curplot
  alter vhi dc = $&low
  alter vlo dc = $&high
  dc vvc 0.8 $&supply $&spacing
  let scale = 2 * 2 * step
  let g1 = ({$forward}.i(vinp) + {$forward}.i(vinn) - i(vinp) - i(vinn)) / scale
  let g3 = ({$forward}.i(voutp) + {$forward}.i(voutn) - i(voutp) - i(voutn)) / scale
  let g4 = ({$forward}.i(vsc) + {$forward}.i(vsd) - i(vsc) - i(vsd)) / scale
  let g2 = ({$forward}.i(vv1p) + {$forward}.i(vv1n) - i(vv1p) - i(vv1n)) / scale - g4
  let vtune = v(vc)
  let index = 0
  while index < length(vtune)
    let a = vtune[index]
    let b = g1[index]
    let c = g2[index]
    let d = g3[index]
    let e = g4[index]
    echo "channel $&common $&a $&b $&c $&d $&e"
    let index = index + 1
  end
  destroy all
end

* triode current of R1 to R4 from a to b, a ends swept together, b ends at vcm
* The gates sit at the swept Vc through the reset switches. The testbench
* replaces TABLE_LOW and TABLE_HIGH with gate levels 0.15 V beyond the Vc range
* it models, since a gate swings with the signal. The ports' junction leakage
* comes from the same sweep with Vc at 0, where every channel is off.
alter vlo dc = $&vcm
alter vvc dc = 0
let reach = 0.2
let first = vcm - reach
let last = vcm + reach
dc vhi $&first $&last 10m
let swing = v(hi) - vcm
let i1 = (i(vinp) + i(vinn)) / 2
let i3 = (i(voutp) + i(voutn)) / 2
let i4 = (i(vsc) + i(vsd)) / 2
let i2 = (i(vv1p) + i(vv1n)) / 2 - i4
echo leak_swing $&swing
echo leak_r1 $&i1
echo leak_r2 $&i2
echo leak_r3 $&i3
echo leak_r4 $&i4
destroy all
dc vhi $&first $&last 10m vvc TABLE_LOW TABLE_HIGH 25m
let swing = v(hi) - vcm
let vtune = v(vc)
let i1 = (i(vinp) + i(vinn)) / 2
let i3 = (i(voutp) + i(voutn)) / 2
let i4 = (i(vsc) + i(vsd)) / 2
let i2 = (i(vv1p) + i(vv1n)) / 2 - i4
echo triode_vc $&vtune
echo triode_swing $&swing
echo triode_r1 $&i1
echo triode_r2 $&i2
echo triode_r3 $&i3
echo triode_r4 $&i4
destroy all

* coupling of each gate to each port at 10 kHz, gates released
* With rst_b high no device on a gate carries DC current, so the operating
* point still puts every gate at Vc, and the deck reports how close. The
* testbench replaces VC_LIST with its tuning voltages.
alter vhi dc = $&vcm
alter vrst dc = $&supply
foreach setting VC_LIST
  let vtune = $setting
  alter vvc dc = $&vtune
  op
  let drift = 0
  foreach gate g1p g1n g2p g2n g3p g3n g4p g4n
    let error = abs(v(xbank.$gate) - vtune)
    if error > drift
      let drift = error
    end
  end
  echo "gates $&vtune $&drift"
  destroy all
  foreach port inp inn outp outn v1p v1n sa sb sc sd
    alter v$port acmag = 1
    ac lin 1 10k 10k
    let k1p = real(v(xbank.g1p) / v($port))
    let k1n = real(v(xbank.g1n) / v($port))
    let k2p = real(v(xbank.g2p) / v($port))
    let k2n = real(v(xbank.g2n) / v($port))
    let k3p = real(v(xbank.g3p) / v($port))
    let k3n = real(v(xbank.g3n) / v($port))
    let k4p = real(v(xbank.g4p) / v($port))
    let k4n = real(v(xbank.g4n) / v($port))
    echo "coupling_$port $&vtune $&k1p $&k1n $&k2p $&k2n $&k3p $&k3n $&k4p $&k4n"
    alter v$port acmag = 0
    destroy all
  end

  * coupling to the a ends with all of them moved by offset, gates by half of it
  foreach port inp inn outp outn v1p v1n
    alter v$port acmag = 1
  end
  foreach offset -100 -50 50 100
    let moved = $offset / 1000
    let high = vcm + moved
    let gate = vtune + moved / 2
    alter vhi dc = $&high
    alter vvc dc = $&gate
    ac lin 1 10k 10k
    let k1p = real(v(xbank.g1p) / v(inp))
    let k1n = real(v(xbank.g1n) / v(inn))
    let k2p = real(v(xbank.g2p) / v(v1p))
    let k2n = real(v(xbank.g2n) / v(v1n))
    let k3p = real(v(xbank.g3p) / v(outn))
    let k3n = real(v(xbank.g3n) / v(outp))
    let k4p = real(v(xbank.g4p) / v(v1p))
    let k4n = real(v(xbank.g4n) / v(v1n))
    echo "swing $&vtune $&moved $&k1p $&k1n $&k2p $&k2n $&k3p $&k3n $&k4p $&k4n"
    destroy all
  end
  foreach port inp inn outp outn v1p v1n
    alter v$port acmag = 0
  end
  alter vhi dc = $&vcm
end
.endc
.end
