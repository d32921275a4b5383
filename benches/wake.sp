cleqf wake-up: 100 mV differential DC input, fc at 80 kHz
.include cells/cleqf.spice
.param vcm=0.35 vcv=1.2 step=50m

vinp sip 0 dc {vcm + step} ac 0.5
vinn sin 0 dc {vcm - step} ac -0.5

* awake for DC and AC, asleep at the start of the transient
vpd spd 0 dc 0 pwl(0 {vdd} 2u {vdd} 2.01u 0)
.include benches/drive.inc
xdut inp inn outp outn vc pd ibias vdd 0 cleqf

.control
set num_threads=1
save outp outn vdd vc xdut.xcore.rst_b xdut.xcore.tap_in xdut.xcore.xbank.g1p xdut.xcore.xbank.g1n xdut.xcore.xbank.g2p xdut.xcore.xbank.g2n xdut.xcore.xbank.g3p xdut.xcore.xbank.g3n xdut.xcore.xbank.g4p xdut.xcore.xbank.g4n

set target = 80e3
.endc

.include benches/fc_search.inc

.control
* settled output of the awake filter, every gate at Vc
op
let settled = v(outp) - v(outn)
set final = "$&settled"
let settled_mv = settled * 1000
echo "settled_mv = $&settled_mv"
destroy

* from power-down, the last exit from the 1% band
* A wake-up that has not finished by the end of the run (gates still held, or
* the output outside the band) is reported as the run length, a lower bound.
tran 10n 45u
set finished = 1
let half = v(vdd)[0] / 2
meas tran reset_end find v(xdut.xcore.rst_b) at=45u
if reset_end < half
  echo "note: the gates are still held at the end of the run"
  set finished = 0
end
meas tran release when v(xdut.xcore.rst_b)=$&half rise=1
let release_us = (release - 2u) * 1e6
echo "release_us = $&release_us"

* R1 back on the pins once every reset switch is open
meas tran pins_back when v(xdut.xcore.tap_in)=$&half rise=1
let pins_after_ns = (pins_back - release) * 1e9
echo "pins_after_ns = $&pins_after_ns"

* each gate against Vc, 20 us after the release
let probe_time = release + 20u
let worst = 0
foreach gate g1p g1n g2p g2n g3p g3n g4p g4n
  let offset = v(xdut.xcore.xbank.$gate) - v(vc)
  meas tran gate_error find offset at=$&probe_time
  let gate_mv = gate_error * 1000
  echo "gate_$gate = $&gate_mv mV"
  if abs(gate_mv) > worst
    let worst = abs(gate_mv)
  end
end
echo "gate_offset_mv = $&worst"

let error = abs(v(outp) - v(outn) - $final) - 0.01 * abs($final)
meas tran error_end find error at=45u
if error_end > 0
  echo "note: the output is outside the 1% band at the end of the run"
  set finished = 0
end
if $finished = 1
  meas tran leave when error=0 cross=last
  let wake_us = (leave - 2u) * 1e6
else
  let wake_us = 43
end
echo "wake_us = $&wake_us"
.endc
.end
