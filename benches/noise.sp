cleqf output noise from 100 Hz to 500 kHz, fc at 60 kHz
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

set target = 60e3
.endc

.include benches/fc_search.inc

.control
* differential output noise, integrated over the band
* The noise analysis saves nothing while a save list stands.
delete all
noise v(outp,outn) vinp dec 40 100 500k
setplot noise2
let out_uvrms = onoise_total * 1e6
echo "out_uvrms = $&out_uvrms"
.endc
.end
