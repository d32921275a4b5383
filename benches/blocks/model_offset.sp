cleqf model: offset and output common-mode error of one OTA in unity feedback
.param vcm=0.35

vrp srp 0 {vcm}
vrn srn 0 {vcm}
rrp srp rp 1k
rrn srn rn 1k
vsup vdd 0 {vdd}
vpd pd 0 0
vpdb pd_b 0 {vdd}
iib ib 0 1u

* op drives in and on drives ip, so op - on is the input-referred offset
xdut on op op on op on rp rn ib pd pd_b vdd 0 ota

.control
set num_threads=1
save op on rp rn
op
let vos = v(op) - v(on)
let cm = (v(op) + v(on)) / 2 - (v(rp) + v(rn)) / 2
echo "offset $&vos $&cm"
.endc
.end
