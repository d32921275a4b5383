bank gate capacitance of R1: seven fingers with both ends at the common mode and the two plates
.include cells/qfg_bank.spice
.param vcm=0.35

vsup vdd 0 {vdd}
vcm cm 0 {vcm}
vgc gc 0 dc 1.2 ac 1
xf1 cm cm gc 0 qfg_finger
xf2 cm cm gc 0 qfg_finger
xf3 cm cm gc 0 qfg_finger
xf4 cm cm gc 0 qfg_finger
xf5 cm cm gc 0 qfg_finger
xf6 cm cm gc 0 qfg_finger
xf7 cm cm gc 0 qfg_finger
xca gc cm sky130_fd_pr__cap_mim_m3_1 w=12 l=12
xcb gc cm sky130_fd_pr__cap_mim_m3_1 w=7 l=7

.control
set num_threads=1
ac lin 1 10k 10k
let cap = abs(imag(i(vgc))) / (2 * pi * 10k) * 1e12
echo "gate_capacitance_pf = $&cap"
.endc
.end
