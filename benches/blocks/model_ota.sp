cleqf model: open-loop gain of one OTA loaded as OTA2
.param vcm=0.35

* reference common mode on rp/rn through the filter's 1 kOhm input resistors
vrp srp 0 {vcm}
vrn srn 0 {vcm}
rrp srp rp 1k
rrn srn rn 1k

vsup vdd 0 {vdd}
vpd pd 0 0
vpdb pd_b 0 {vdd}
iib ib 0 1u

* unity feedback at DC through inductors, open at AC
lfp op inx 1g
lfn on ipx 1g
rinp ip ipx 1m
rinn in inx 1m
vacp acp 0 dc 0 ac 0.5
vacn acn 0 dc 0 ac -0.5
cacp acp ip 1
cacn acn in 1
xdut ip in op on op on rp rn ib pd pd_b vdd 0 ota

* next stage and output wiring
clp op 0 2.06p
cln on 0 2.06p

.control
set num_threads=1
save op on ip in

ac dec 20 10 100meg
let gain = mag((v(op) - v(on)) / (v(ip) - v(in)))
meas ac a0 find gain at=10
meas ac ugf when gain=1 fall=1
meas ac a100k find gain at=100k
let gbw = a100k * 100k
echo "ota $&a0 $&ugf $&gbw"

* input-referred noise density, the output noise over the differential gain
* The noise analysis saves nothing while a save list stands.
ac dec 10 100 1meg
let noise_gain = mag((v(op) - v(on)) / (v(ip) - v(in)))
set gainplot = $curplot
delete all
noise v(op,on) vacp dec 10 100 1meg
* the spectrum is the plot before the integrated one
setplot previous
let density = onoise_spectrum / {$gainplot}.noise_gain
let index = 0
while index < length(frequency)
  let f = real(frequency[index])
  let e = density[index]
  echo "ota_noise $&f $&e"
  let index = index + 1
end
.endc
.end
