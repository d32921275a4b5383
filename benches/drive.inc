* cleqf in its receiver: source impedances, reference current and loads
* Each deck supplies the input sources (sip, sin), the power-down source (spd)
* and the parameters vcm and vcv.

.include benches/solver.inc

vsup vdd 0 {vdd}

* inputs through 1 kOhm per side
rsp sip inp 1k
rsn sin inn 1k

* tuning voltage from a 10 kOhm DAC, vdac steps it in a transient
vvc svc 0 {vcv}
vdac sdac svc dc 0 pwl(0 0 1 0)
rvc sdac vc 10k

* power-down through 1 kOhm
rpd spd pd 1k

* reference current from vdd, off while pd is high
bib vdd ibias i = {1u} * min(max(1 - v(spd) / {vdd}, 0), 1)
rib vdd ibias 100meg

* next stage
clp outp 0 2p
cln outn 0 2p
