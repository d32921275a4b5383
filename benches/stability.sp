cleqf stability: loop gain of each OTA's differential and common-mode loops, in place
.include cells/cleqf.spice
.param vcm=0.35 vcv=1.2

vinp sip 0 dc {vcm} ac 0.5
vinn sin 0 dc {vcm} ac -0.5
vpd spd 0 0
.include benches/drive.inc
xdut inp inn vc pd ibias vdd 0 o1p o1n v1p v1n o2p o2n outp outn cleqf_open

* Tian's probes: a series source between each OTA output pin (o) and its net (y),
* and a current injected into the net
vz1p o1p v1p dc 0 ac 0
vz1n o1n v1n dc 0 ac 0
iz1p 0 v1p dc 0 ac 0
iz1n 0 v1n dc 0 ac 0
vz2p o2p outp dc 0 ac 0
vz2n o2n outn dc 0 ac 0
iz2p 0 outp dc 0 ac 0
iz2n 0 outn dc 0 ac 0

.control
set num_threads=1
save outp outn vdd o1p o1n v1p v1n o2p o2n vz1p#branch vz1n#branch vz2p#branch vz2n#branch

set target = 80e3
.endc

.include benches/fc_search.inc

.control
alter @vinp[acmag] = 0
alter @vinn[acmag] = 0

* tail headroom of each OTA at the tuned point
op
foreach ota 1 2
  let vds = abs(@m.xdut.xota{$ota}.xtail1.msky130_fd_pr__pfet_01v8[vds])
  let vdsat = abs(@m.xdut.xota{$ota}.xtail1.msky130_fd_pr__pfet_01v8[vdsat])
  let headroom = (vds - vdsat) * 1000
  echo "tail_headroom_mv = $&headroom"
end
destroy

* T = (Tv Ti - 1) / (Tv + Ti + 2) from one voltage and one current injection,
* the n side driven with s = -1 for the differential loop and +1 for the common mode
foreach ota 1 2
  if $ota = 1
    set netp = v1p
    set netn = v1n
  else
    set netp = outp
    set netn = outn
  end
  foreach s -1 1
    if $s < 0
      set mode = dm
    else
      set mode = cm
    end

    alter @vz{$ota}p[acmag] = 1
    alter @vz{$ota}n[acmag] = $s
    ac dec 40 10k 200meg
    let tv = -(v(o{$ota}p) + $s * v(o{$ota}n)) / (v($netp) + $s * v($netn))
    set voltage_plot = $curplot
    alter @vz{$ota}p[acmag] = 0
    alter @vz{$ota}n[acmag] = 0

    alter @iz{$ota}p[acmag] = 1
    alter @iz{$ota}n[acmag] = $s
    ac dec 40 10k 200meg
    let iv = vz{$ota}p#branch + $s * vz{$ota}n#branch
    let ti = -iv / (iv + 2)
    let tv = {$voltage_plot}.tv
    let loop = (tv * ti - 1) / (tv + ti + 2)
    alter @iz{$ota}p[acmag] = 0
    alter @iz{$ota}n[acmag] = 0

    let loop_mag = mag(loop)
    let loop_phase = cph(loop) * 180 / pi
    let wraps = floor((loop_phase[0] + 180) / 360)
    let loop_phase = loop_phase - 360 * wraps
    meas ac crossing when loop_mag=1 fall=last
    meas ac phase_at find loop_phase at=crossing
    let pm = 180 + phase_at
    let ugf = crossing / 1e6
    echo "pm_{$mode}_deg = $&pm"
    echo "ugf_{$mode}_mhz = $&ugf"
    destroy all
  end
end
.endc
.end
