cleqf model: coupling of each gate to the bank's nets at 300 kHz, bank released
.param vcm=0.35

* bank released, every terminal at the common mode, gates at Vc through the default gmin
vsup vdd 0 {vdd}
vvc vc 0 1.2
vcm cm 0 {vcm}
vinp inp cm dc 0 ac 0
vinn inn cm dc 0 ac 0
vv1p v1p cm dc 0 ac 0
vv1n v1n cm dc 0 ac 0
voutp outp cm dc 0 ac 0
voutn outn cm dc 0 ac 0
vsa sa cm dc 0 ac 0
vsb sb cm dc 0 ac 0
vsc sc cm dc 0 ac 0
vsd sd cm dc 0 ac 0
xbank inp inn outp outn v1p v1n sa sb sc sd vc vdd vdd 0 qfg_bank

.control
set num_threads=1

* each pair of nets in antiphase, as the differential blocker drives it: in, v1, out, sa, sc
* The gates of the p half are read, and the n half mirrors them.
foreach vtune VC_LIST
  alter vvc dc = $vtune
  foreach net 1 2 3 4 5
    if $net = 1
      alter vinp acmag = 1
      alter vinn acmag = -1
    end
    if $net = 2
      alter vv1p acmag = 1
      alter vv1n acmag = -1
    end
    if $net = 3
      alter voutp acmag = 1
      alter voutn acmag = -1
    end
    if $net = 4
      alter vsa acmag = 1
      alter vsb acmag = -1
    end
    if $net = 5
      alter vsc acmag = 1
      alter vsd acmag = -1
    end
    ac lin 1 300k 300k
    let r1 = real(v(xbank.g1p))
    let i1 = imag(v(xbank.g1p))
    let r2 = real(v(xbank.g2p))
    let i2 = imag(v(xbank.g2p))
    let r3 = real(v(xbank.g3p))
    let i3 = imag(v(xbank.g3p))
    let r4 = real(v(xbank.g4p))
    let i4 = imag(v(xbank.g4p))
    echo "couple $vtune $net $&r1 $&i1 $&r2 $&i2 $&r3 $&i3 $&r4 $&i4"
    destroy
    foreach source vinp vinn vv1p vv1n voutp voutn vsa vsb vsc vsd
      alter $source acmag = 0
    end
  end
end
.endc
.end
