cleqf OTA output common mode against the input's, awake with the inputs at rest
.include cells/cleqf.spice
.param vcm=0.35 vcv=1.2 stage=1
.csparam stage={stage}

vinp sip 0 {vcm}
vinn sin 0 {vcm}
vpd spd 0 0
.include benches/drive.inc
xdut inp inn outp outn vc pd ibias vdd 0 cleqf

.control
set num_threads=1
save inp inn outp outn xdut.v1p xdut.v1n
op

* stage 1 is OTA1 (v1p, v1n), stage 2 drives the outputs
if stage = 1
  let out_cm = (v(xdut.v1p) + v(xdut.v1n)) / 2
else
  let out_cm = (v(outp) + v(outn)) / 2
end
let ota_cm_error_mv = (out_cm - (v(inp) + v(inn)) / 2) * 1000
echo "ota_cm_error_mv = $&ota_cm_error_mv"
.endc
.end
