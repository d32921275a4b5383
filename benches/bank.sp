qfg_bank alone: coupling of the floating gates and the R2 to R1 conductance ratio
.param vcm=0.35

vsup vdd 0 {vdd}
vvc vc 0 1.2
vrst rst_b 0 {vdd}

* every resistor end at the common mode, moved together in AC
vinp inp 0 dc {vcm} ac 1
vinn inn 0 dc {vcm} ac 1
voutp outp 0 dc {vcm} ac 1
voutn outn 0 dc {vcm} ac 1
vv1p v1p 0 dc {vcm} ac 1
vv1n v1n 0 dc {vcm} ac 1
vsa sa 0 dc {vcm} ac 1
vsb sb 0 dc {vcm} ac 1
vsc sc 0 dc {vcm} ac 1
vsd sd 0 dc {vcm} ac 1

xdut inp inn outp outn v1p v1n sa sb sc sd vc rst_b vdd 0 qfg_bank

.control
set num_threads=1

* coupling factor of each gate at 10 kHz, rst_b high so that the gates float
ac lin 1 10k 10k
let smallest = 1
foreach gate g1p g1n g2p g2n g3p g3n g4p g4n
  let coupling = abs(v(xdut.$gate))
  if coupling > 1.1 or coupling < 0.1
    echo "error: coupling of $gate is $&coupling"
    quit 1
  end
  echo "coupling_$gate = $&coupling"
  if coupling < smallest
    let smallest = coupling
  end
end
echo "coupling_min = $&smallest"
destroy all

* conductance of R1 (inp to sa) and R2 (v1p to sa) near the 60 kHz setting,
* 1 mV across one resistor at a time
alter vvc dc = 1.15
alter vinp dc = 0.351
op
let conductance = i(vsa) / 1m
set g1 = "$&conductance"
alter vinp dc = 0.35
alter vv1p dc = 0.351
op
let conductance = i(vsa) / 1m
set g2 = "$&conductance"
if $g1 <= 0 or $g2 <= 0
  echo "error: no current through R1 or R2"
  quit 1
end
let ratio = $g2 / $g1
let r1_kohm = 1 / $g1 / 1e3
echo "r1_kohm = $&r1_kohm"
echo "conductance_ratio = $&ratio"
.endc
.end
