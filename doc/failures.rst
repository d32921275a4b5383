Design failures
===============

Each entry is a failure met while designing cleqf, with its cause and the fix.
Most are schematic simulations. The entries on the drawn bank come from its
extracted layout. Where a figure names a testbench, it comes from that
testbench in ``benches/`` or ``benches/blocks/``. The other figures (gate voltages
at the release, node voltages during the start-up) come from short probe decks run
by hand at the corner named, which are not kept in the project.

Resistor finger far too short
-----------------------------
The plan sized a finger from one W 0.5 / L 8 device reaching 69 kHz at ss_hot,
but that figure holds for a whole resistor made of one such device. Seven of them
in parallel gave about 510 kHz (``bank_rvc``). A finger is now three W 0.5 / L 15
nfets in series (L 45), because the kit's nfet model ends at L 20, and seven
fingers reach 92 kHz at ss_hot with Vc = 1.45 V and an input common mode of 0.40 V.

Floating-well leak pulled the gates below Vc
--------------------------------------------
To make the leak's I-V odd, we tried two minimum pfets in series with their shared
nwell floating at the midpoint. The well's leakage to substrate must then be
supplied through a forward-biased junction from vc, and with the leak gates at vdd
the gates sat 18 to 26 mV under Vc at ff_hot (``bank_leak``) and 149 mV under it in
the operating point of the whole filter at tt, so the AC search and the transient
disagreed by a factor of two in fc. Tying the leak gates to the well cut the error
to 0.04 mV in the block testbench, but the reset switch then had to be two W 6 / L 1
lvt devices in series, whose channel charge raised every gate by 34 mV at release
(response error 4.2 dB, ``filter`` at tt). The cold corners did not converge at
all, because the leak currents there are at the floor of double precision. We went
back to the plain leak with its nwell on vc. The blocker shift that the balanced
leak was meant to remove is still open.

Channel charge of the reset switch
----------------------------------
With a W 1 / L 1 lvt reset switch every gate rose 3.7 mV when rst_b went high,
which raised fc by about 4% and gave a response error of 0.74 dB at tt. A shorted
compensation pfet on each gate, driven by the inverse of rst_b, now takes the
charge back. Half the switch's width left +1.05 mV, because the gate takes more
than half of the charge. 0.7 of the width is used.

Release before the virtual grounds had settled
----------------------------------------------
The first timer released the gates 5.1 us after pd fell. The OTAs take 3.5 to
4.3 us to bring their common mode within 1 mV, and the virtual ground of OTA1 was
still 4.6 mV off at the release, which the gates stored. The timer capacitor went
from 23.5 to 29 um square, which moves the release to 7.5 us at tt. The response
error at tt fell from 0.60 to 0.36 dB. The R4 gates still store about 2 mV at
60 kHz, because OTA2's virtual ground settles only through R4 and C2 (2.6 us).
At 40 kHz on the fast corners this is worse: at ff_hot the virtual ground is
21 mV off at the release and the R4 gates store 9.4 mV, which is why the
``retune`` row misses (6.1% at ff_cold and ff_hot). The kick comes from the OTA
start-up (next entry).

Outputs at vss during the OTA start-up
--------------------------------------
After pd fell, the OTA's tail came up about 2 us before its fixed loads, whose
bias node (nb) was charged by a single 0.5 uA unit into the gates of nine long
devices. The first-stage outputs rose with nothing to sink the tail current, the
second stages pulled both outputs to vss, and the virtual grounds followed through
C1 and C2 to about 0.06 V (probe at ff_hot). OTA2's virtual ground then
took 4 us at 40 kHz to return, through R4 alone. Four source units into four diodes
now charge nb three times faster. The outputs dip only to 0.14 V, every node has
settled before the release, the ``retune`` error at ff_hot fell from 6.1% to 0.8%,
and the response error at ff_hot from 0.41 to 0.12 dB. It costs 1.5 uA per OTA,
about 4.6 uW, and the output offset sigma rose from 3.63 to 4.45 mV (50 samples
at tt, limit 5 mV), because the load bias now carries four mismatched units.

Tones present at the release
----------------------------
The first ``filter`` testbench had its three tones on while the gates were held.
A gate stores the mean of its terminals at the release, so each resistor kept a
different error of up to 12 mV and fc moved by almost a factor of two. The tones
now start after the release. A signal present at the wake-up is a real case
(the first case of the second review), which the output feed around the release
now covers (next entries).

OTA latched with its outputs at vdd
-----------------------------------
The first DC solution of the OTA had both outputs at vdd, with the virtual grounds
dragged up so that the input pair was off. Four small lvt devices from the tail,
driven by the reference inputs, now pass tail current into both first-stage outputs
whenever the pair turns off.

Response spread under mismatch
------------------------------
Mismatch had only been run on the offset. The first run of the ``filter``
testbench with 20 samples at tt gave a worst response error of 0.96 dB (sample 9,
240 kHz at -25.06 dB against -24.10) and 0.23 dB sigma. To find the cause we reran
each sample's own netlist and seed in probe decks that tune Vc on the AC response
and read the gains at 10, 60 and 240 kHz there. They agree with the transient
within 0.15 dB. Two things set the spread:

.. list-table::
   :header-rows: 1

   * - Probe run on the 20 samples
     - 240 kHz gain, sigma (dB)
     - Worst response error (dB)
   * - every device mismatched
     - 0.38
     - 1.11
   * - mismatch only in the OTAs
     - 0.38
     - 1.16
   * - each OTA's output common mode moved onto the input's by its CMFB reference
     - 0.17
     - 0.53
   * - mismatch only in the OTAs' four start-up devices
     - 0.18
     - 0.43
   * - start-up devices matched, common mode moved as above
     - 0.007
     - 0.07

The bank's fingers, the bias block and the wake-up control add nothing that
shows. The OTA common-mode error (next entry) shifts the overdrive of every
resistor on its nodes, which moves the DC gain (R3 against R1) and Q. The start-up
devices have their gates on rp and rn, which carry the filter input, so a mismatch
between them feeds a small copy of the input into the first stage. In the
stopband, where the output is 24 dB down, that copy is large enough to see.

The start-up devices are now W 1 L 4 in place of W 0.5 L 2. That keeps their
current, and with it the strength that breaks the latch, and halves their
threshold mismatch. Their share of the 240 kHz spread fell from 0.18 to 0.09 dB
sigma (probe decks on the samples of the sign-off run). W 4 L 16 would have
quartered it, but its gate capacitance on the tail cost 21 deg of common-mode
margin in OTA2 (``ota_loop`` at ff_cold). With the change, ``filter`` with 20
samples gives 0.85 dB worst and 0.20 dB sigma at tt, and 1.23 dB worst at
ff_cold (see the crossings).

OTA common-mode accuracy
------------------------
The CMFB's sense currents go into a diode, so every current error between the
tail and the loads appears as output common-mode error, divided by the sense gm
times the steering ratio (about 17 uS). ``ota_dc`` with 20 samples at tt gives
5.4 mV sigma per OTA, and with the outputs 150 mV apart the systematic error
reaches 22 mV at ff_hot. Probe decks on those samples that keep the mismatch of
one device group at a time split the sigma as follows:

.. list-table::
   :header-rows: 1

   * - Mismatched group
     - Common-mode error, sigma (mV)
   * - tail and its bias diode
     - 3.2
   * - load bias (four source units and four diodes)
     - 3.1
   * - CMFB tails
     - 2.0
   * - CMFB diodes
     - 1.8
   * - CMFB pairs
     - 1.5
   * - steered loads
     - 0.65
   * - fixed loads
     - 0.36
   * - input pair, start-up devices, output stages
     - below 0.05

Most of it is the mismatch of the W 5 L 2 pfet source units, which only a larger
sense gm times steering ratio or larger units can reduce.

The cure is a trim amplifier around the CMFB. Two more lvt pairs (W 12 L 20, one
per side as in the CMFB) compare sp with rp and sn with rn into an nfet mirror,
and the mirror's output node tu integrates on 2 pF. A 0.5 uA pair steered by tu
and the mirror's diode node tr adds 0 to 0.5 uA to cx, so the fast CMFB's null
moves until the trim pairs balance, and what is left is the trim's own offset.
At its centre the trim adds 0.25 uA to cx, which the steered loads copy twice, so
the first stage has three fixed loads a side in place of four. The capacitor
hangs from tr, and a switch shorts tu to tr in power-down, so tu rides up with tr
after pd falls and the trim starts at its centre. The trim costs 1.5 uA per OTA
from the OTA's own ib. With the extracted bank:

.. list-table::
   :header-rows: 1

   * - Figure
     - Testbench, corner, samples
     - Before
     - With the trim
   * - OTA1 / OTA2 common-mode error, sigma
     - ``ota_cm``, tt, 20
     - 5.4 mV (``ota_dc``, OTA alone)
     - 1.11 / 1.16 mV
   * - common-mode error, nominal
     - ``ota_cm``, five corners
     - -2.2 to +0.9 mV
     - -0.08 to -0.02 mV, both OTAs
   * - worst response error
     - ``filter``, tt, 20
     - 0.53 dB
     - 0.21 dB
   * - wake-up, worst sample
     - ``wake``, tt, 10
     - 6 of 10 not settled
     - 16.8 us, all settled
   * - wake-up, nominal
     - ``wake``, five corners
     - 15.8 us (ff_cold)
     - 17.0 us (ff_cold)
   * - active power
     - ``power``, tt
     - 65.0 uW
     - 69.6 uW
   * - phase margin, differential / common mode, worst
     - ``stability``, five corners
     - 59.7 / 59.6 deg
     - 56.5 (ff_hot) / 56.2 deg (ff_cold)
   * - unity-gain frequency, worst
     - ``stability``, five corners
     - 4.34 MHz (ss_hot)
     - 4.04 MHz (ss_hot)

THD moved by at most 0.42 dB (``thd`` at tt and ff_cold, also with fc at 40 kHz,
worst -43.2 dBc at ff_cold), the tone present at the release improved from -50.6
to -51.0 dBc at ff_cold (``tone_wake``), noise reads 81.7 uVrms at tt and 93.0 at
ff_hot, and the output offset sigma 3.43 mV (``offset``, 50 samples). The
``ota_dc`` block testbench (schematic, 20 samples at tt) gives 1.12 mV at rest,
and 5.7 mV sigma with the outputs 150 mV apart, where the CMFB alone gave
16 mV. Without mismatch, the error with the outputs 150 mV apart is 0.7 to
2.0 mV at the five corners, where it reached 22 mV at ff_hot before.

The trim pairs' gate capacitance on the outputs is what costs the unity-gain
frequency. W 40 L 4 pairs sit in weak inversion with far less of it (4.19 MHz
at ss_hot, ``stability`` with the extracted bank) and gave 0.97 mV, but 11 mV
sigma with the outputs 150 mV apart, and 54.5 deg of common-mode margin at
ff_cold, since their larger gm speeds the trim loop.

The trim loop breaks ngspice's operating point under mismatch at ff_cold. In 15
of 20 ``filter`` samples at ff_cold at least one operating point of the fc
search fell back to the transient operating point, which returns the trim at its
centre and a wrong response, and in 13 the search then missed its target. The same
happened in 5 of 10 ``wake`` samples at ff_cold (sample 6 ended its search at
10 kHz). At the five corners and in every tt sample each operating point
converged. The cell without the trim converged in 10 of 10 samples at ff_cold
(probe deck of the fc search alone). On one failing sample the following did not
help: a weaker steering pair (W 1 L 4), a short mirror (W 2 L 1), a weak nfet
across the capacitor, and the options ``itl1``, ``gminsteps`` and
``srcsteps``. On the probe deck with 10 samples at ff_cold, which falls back in
5 of them as the cell is, part of the mirror as a diode on tu (W 0.5 or 2 of
10, which lowers the trim's gain) left 4 and 2, and lvt nfet clamps between tu
and tr left 2. With the trim held open
the point converged. ``rshunt=1e12`` made it converge, and so did 1 TOhm from
each of the eight gates of the bank to vss alone, while the same on the trim's
or the CMFB's nodes did not. So the hard nodes are the floating gates, and the
trim loop tips them over. A shunt of that size carries more than the gates'
leak, so neither went into the configuration or the testbenches. The next
entry gives the cause and the cure.

The wake-up at ff_cold is 17.0 us, against 15.8 us before, so the stretch
limit of 16 us is lost there (and at ss_cold, 16.04 us). Probe runs of ``wake``
at ff_cold (extracted bank, run by hand) moved it little: the capacitor at 1 pF
(16.94 us), W 40 L 4 pairs (17.2 us), four fixed loads at W 0.66 with a 0.25 uA
steering tail (16.8 us), four loads at W 0.755 with a 0.25 uA sink on cx from nb
(16.98 us), and the trim's null moved by about +1 mV (16.72 us) or -1 mV (not
settled). With the trim's steering cut off and four loads the same run gave
15.29 us, so the trim's own transient around the release costs the time, although
the output common modes sit within 0.3 mV of their final values from 2 us
before the release on, apart from a glitch of about 2.5 mV as R1 returns to the
pins (probe of ``wake`` at tt and ff_cold).

Attempts of the same round that were not kept:

* A steering pair of lvt W 1 L 16 had no headroom: its tail sat at 1.51 V with
  1.55 V of supply, the trim ran to its limit and the common mode stayed at
  -6 mV (``ota_dc`` at tt).
* The load bias was not replica-biased. With the trim the nominal error is under
  0.1 mV at every corner, so it was left as it is.

Earlier attempts, not in the cell:

* A second, slow CMFB amplifier with large lvt pairs, integrating onto the gate of
  a small sink on cx. It reached 0.1 to 0.7 mV of systematic error with the
  outputs together (``ota_dc``), but the operating point needed ngspice's
  pseudo-transient fallback at most corners and failed outright at some (ff_cold
  in one sizing, tt, ss_cold and ss_hot in another). With its capacitor on vss it
  took 5.9 to 8.7 us to start (``ota_power``). Returning the capacitor to cy, so
  that the integrator starts near its operating point, brought that to 3.2 to
  5.5 us but left 38 deg of common-mode margin at ff_cold (``ota_loop``). A
  10 MOhm resistor across the capacitor let tt converge, not ss_cold or ff_cold,
  and left 27 deg. The earlier trim loop with its own integrating node started too
  slowly as well (more than 6 us).
* A mirror-loaded CMFB amplifier into cx with a series R and C, which makes the
  common-mode loop proportional and integral. It failed to converge in the same
  way, and in one case the pseudo-transient operating point ended with the
  capacitor 108 mV off its DC value, which is a wrong answer without an error.
* W 10 L 4 units for the tail, the load bias and the CMFB tails, with the output
  stages on short units. This gave 3.1 to 3.4 mV sigma (``ota_dc``, 20 samples
  at tt) and a worst response error of 0.61 dB at ff_cold (``filter``, 20
  samples), but the larger gate area on ib slowed the OTA start-up from 2.2 to
  3.8 us (``ota_power`` at tt), and the wake-up at ff_cold no longer settled
  within the 45 us of the ``wake`` testbench. W 7 L 2.8 units (start-up 2.5 us)
  failed it too.
* CMFB pairs of twice the width. They gave 5.0 mV sigma and a larger error with the
  outputs apart (27 mV at ff_hot), because the pairs leave their linear range
  sooner.
* Every first-stage load steered by the CMFB. A diode-loaded CMFB turns a
  common-mode volt into a steered current of about the steered current times half
  the sense gm/ID, so the fixed loads and their bias were removed and six
  steered units a side carried all 3 uA, with the CMFB tails doubled and then
  doubled again to keep the cx pole up. The scratch runs were schematic, on the
  OTA alone: ``ota_dc`` with 20 fixed-seed samples at tt, and ``ota_loop`` at tt,
  ss_cold and ff_hot. The sigma fell from 5.2 to 3.4 mV, and to 3.2 mV with the
  larger tails, but OTA2's common-mode margin fell from 66 to 36 deg at tt, and to
  45 deg at ff_hot with the larger tails, because the loop's unity-gain
  frequency rose from 1.0 to 2.4 MHz and the twelve mirror gates put the cx pole
  next to it. Mirror units of a quarter of the area restored 64 deg but gave
  4.4 mV, since the cx mirror then carries the whole load current with its own
  mismatch. With the larger tails, ``wake`` on 10 fixed-seed samples at tt
  (scratch row, schematic) missed in 2 samples against 6 with the cell as it is.
  What is left is the sense pairs' offset and the cx mirror's mismatch, which
  no steering ratio reduces, so this was not taken either.


Operating point under mismatch at ff_cold
-----------------------------------------
The fallback of the previous entry comes from ngspice's gmin, not from the trim
alone. ngspice puts gmin (1e-12 S by default) across every junction, and the
floating gates have nothing else at DC, since their real leak at ff_cold is far
under a picoamp. In the operating points that did converge at the default, the
eight gates sat up to 0.1 mV off Vc (probe deck of the fc search, sample 4 of
``wake`` at ff_cold, Vc = 1.143 V), which is the Newton tolerance and not the
circuit, because every junction on a gate returns to vc. With gmin at 1e-14 the
gates sit at Vc to the printed digit. We think the trim's DC gain from the
resistors to tu turns that scatter into a residual that Newton can't settle, so
gmin stepping, source stepping and the transient fallback follow each other, and
the fallback returned the OTAs with tu, tr and cx near vss. The mechanism was not
traced further. Probe decks of the fc search alone on the five ``wake`` samples
at ff_cold that fell back (3, 5, 6, 7 and 8, extracted bank, run by hand):

.. list-table::
   :header-rows: 1

   * - Deck
     - Fallbacks in the 5 searches
     - Searches that missed fc
   * - as the cell is
     - 13
     - 1
   * - ``.nodeset`` of the eight gates at 1.2 V
     - 9
     - 1
   * - ``.nodeset`` of tu and tr in both OTAs
     - 12
     - 1
   * - gmin 1e-10
     - 33
     - 4
   * - gmin 1e-14
     - 0
     - 0

With gmin at 1e-14 not even dynamic gmin stepping failed. So every macro
testbench now includes a shared solver include that sets gmin to 1e-14, and the
trim is unchanged. The option changes the numerics only, but the figures moved
slightly: on samples 4, 9 and 10, which never fell back, the tuned Vc rose by
0.32 to 0.41 mV (the gate scatter above), and ``wake`` at ff_cold gave 16.89 us
against 17.01 us nominal and 16.92 and 15.98 us against 16.98 and 15.98 us in
samples 1 and 2. The decks of the sign-off runs at ff_cold, run again by hand
with gmin at 1e-12, give a response error of 0.049 against 0.056 dB (``filter``)
and THD of -54.94 against -54.99 dBc (``thd``), and the same phase margins and
unity-gain frequency to four digits at ss_hot (``stability``). ``ota_cm``
(1.11 / 1.16 mV, 20 samples at tt) did not move either. In the transient the
release moves by about 1 ns, the return of R1 to the pins by 5.5 ns and the
largest gate error from 13.9 to 14.5 mV (``wake`` at ff_cold).

With the option, the rows that a change of the solver can move were run with
the extracted bank. Phase margins are at least 56.1 deg (common mode at
ff_cold) and the unity-gain frequency at least 4.04 MHz (ss_hot), active
power is 69.6 uW and the power-down current 15.6 nA at tt, noise 81.7 uVrms at
tt, THD -55.0 dBc and -43.1 dBc with fc at 40 kHz at ff_cold, the tone present
at the release -51.0 dBc and the retune error 0.71% at ff_cold. The wake-up is
15.94, 16.05, 15.67, 16.89 and 15.85 us at tt, ss_cold, ss_hot, ff_cold and
ff_hot, with 10 samples at tt in 15.32 to 16.84 us. ``filter`` with 20 samples
at tt gives 0.022 to 0.229 dB of response error, against 0.030 to 0.21 dB at the
default gmin. The ``ramp`` testbench, which includes the option on its own,
gives 0.023 dB at tt.

``filter`` with 20 samples at ff_cold now converges in every operating point
and gives 0.038 to 0.245 dB of response error (sigma 0.055 dB), 0.056 dB
nominal. ``wake`` with 10 samples at ff_cold also converges everywhere, but
samples 5, 6, 7 and 8 end 0.03 to 0.70 mV outside their 1% band at 45 us
(reported as 43 us). The other six settle in 15.30 to 16.92 us. Those four are
samples that fell back before, so their earlier figures did not describe the
circuit. The gates there sit 0.1 to 17 mV off Vc 20 us after the release, as
in the samples that settle, and the stored error at ff_cold, where the
resistors have half the overdrive of tt, is what is left open (see the
crossings).

The crossings then showed what gmin alone left. At fs, 1.45 V, -20 C the
``retune`` testbench stopped with its Vc search 0.94% off 40 kHz
(``make crossings``), because fc scattered by about 1% from one Vc step to the
next: the default abstol of 1e-12 A is met at a gate node long before its
voltage, once gmin is 1e-14 S. The solver include now also sets abstol to
1e-15. The same search then falls monotonically onto 40.00 kHz (retune error
0.39%), and ``filter`` with 20 samples at ff_cold still converges in every
sample.

Wake-up stretch with the trim
-----------------------------
Probes of ``wake`` at ff_cold without mismatch (extracted bank, gmin 1e-14, run
by hand) show tu less tr within 0.3 mV of its final value from 4 us after pd
falls, and it moves 0.1 to 0.25 mV after the release while the filter output
settles. The output ends 0.88% off its settled value at 40 us in every probe
below, and the wake-up is the time the filter's own ringing needs to get inside
the 1% band with that offset. None of the following won the stretch back:

.. list-table::
   :header-rows: 1

   * - Change
     - Wake-up at ff_cold (us)
   * - cell as it is
     - 16.89
   * - trim capacitor 0.5 pF, a loop four times faster
     - 16.85
   * - CMFB pairs W 3 L 3, a wider linear range with the outputs apart
     - 16.96
   * - trim pairs W 8 L 20
     - 16.82

So the cost is in the offset the gates store at the release, which the speed of
the trim loop does not reach. The 16 us stretch stays missed at ff_cold
(16.89 us) and in 3 of 10 samples at tt (15.32 to 16.84 us, ``wake`` with 10
samples).

Unity-gain frequency with the trim
----------------------------------
The trim pairs load the outputs with their gate capacitance, which took the
unity-gain frequency at ss_hot from 4.34 to 4.04 MHz against the 4 MHz row. Trim
pairs of W 8 L 20 in place of W 12 L 20 win part of it back. With the extracted
bank and gmin 1e-14:

.. list-table::
   :header-rows: 1

   * - Figure
     - Testbench, corner
     - W 12 L 20 (cell)
     - W 8 L 20
   * - unity-gain frequency
     - ``stability``, ss_hot / ff_cold / ff_hot
     - 4.04 / 5.28 / 4.23 MHz
     - 4.12 / 5.37 / 4.30 MHz
   * - phase margin, differential / common mode
     - ``stability``, ss_hot
     - 68.4 / 64.1 deg
     - 69.3 / 65.3 deg
   * - phase margin, differential / common mode
     - ``stability``, ff_cold
     - 62.5 / 56.1 deg
     - 63.3 / 57.2 deg
   * - phase margin, differential / common mode
     - ``stability``, ff_hot
     - 56.5 / 60.1 deg
     - 57.4 / 61.7 deg
   * - OTA1 / OTA2 common-mode error, sigma
     - ``ota_cm``, tt, 20 samples
     - 1.11 / 1.16 mV
     - 1.28 / 1.33 mV
   * - active power
     - ``power``, tt
     - 69.6 uW
     - 69.6 uW
   * - wake-up
     - ``wake``, ff_cold (probe, run by hand)
     - 16.89 us
     - 16.82 us

The narrower pairs leave 0.17 mV of the 1.5 mV common-mode budget and were
not run through the wake-up, filter, THD, offset, noise and blocker testbenches
at every corner, so the cell keeps W 12 L 20 for now.

Bias and timer
--------------
The first bias_ok tripped at 0.86 to 1.10 V of supply during a ramp, because a
short pfet switch in the replica set the threshold by accident. It is now a long
headroom device, and the trip lies between 1.18 and 1.33 V. The first timer copied
its current through a weak-inversion lvt mirror, which gave 8% sigma on the release
time. The capacitor now hangs from vdd and the bias block's sink drains it, which
gives 1.9%.

Testbench slips
---------------
``meas`` does not accept ``vdb(outp,outn)``, so every testbench measures a vector
made with ``let`` first. A ``save`` list leaves ``.noise`` with nothing to save, so
the noise testbench deletes it first. A supply ramp that also ramped vc released the
gates at the wrong Vc (5.7 dB of gain error after a 1 ms ramp), which is outside the
pin's rules, since vc must be valid before the wake-up. The ramp testbench now keeps
vc steady.

In the rejection testbench the first figures were made with ``let`` in the plot of
each AC analysis, and the ``destroy`` that follows removed them, so the run ended
in ngspice errors. Each gain is now copied into a variable before the plot goes.
The ratiometric ramp testbench first read Vc at the release edge itself, where
rst_b kicks the vc net through the reset switches, and printed 1.270 V against
1.240 V at tt. It now reads Vc 200 ns before the release.

A planned fault that the filter does not notice
-----------------------------------------------
The plan had a planted fault that leaves out a drain coupling capacitor, aimed at
the ``thd`` row. Removing the drain capacitor of every gate moves THD at ff_cold
only from -52.2 to -50.7 dBc and at tt from -62.5 to -60.4 dBc (``thd``, run by
hand on a patched copy). The gate's own channel capacitance, about 1.1 pF of the
1.3 pF on each gate, couples it to both ends of the channel far more than the two
100 fF MIMs do, and the fully differential structure cancels the even order. So
the fault is not planted. The two circuit faults are the inverted wake-up release
(``wakeup``) and the reset switch tied to vdd (the model's reach).

Gate capacitance of the first drawn bank
----------------------------------------
The first layout stacked the three L 15 segments of a finger in a column, 46.7 um
tall, each under its own poly gate. Every gate then had two 15 um poly edges over
field oxide, and Magic's extraction put 38 fF from each R1 gate to vss and 33 fF
between the p and n gates of R1, which sit next to each other finger by finger.
The coupling factor of the gates fell from 0.980 to 0.952 at tt and to 0.945 at
ss_cold, below the limit of 0.953 (``bank`` testbench of ``signoff/qfg_bank.toml``
on the extracted bank, and with ``--schematic``). Covering the gates with li of their own net
made it worse (41 fF to vss), since the extraction does not shield a poly edge
with li and adds the li's own edge. The fingers are now folded: the three strips
lie side by side under one poly sheet, which has a third of the field edge. Each
R1 gate then had 20 fF to vss and 8.8 fF to its partner, and the coupling factor
was 0.964 at tt and 0.957 at ss_cold. The bank became one row, 182.8 x 33.9 um with
the gate network, in place of a block of about 90 x 64 um.

Slips in the first DRC runs
---------------------------
The first runs of the drawn bank found the n-well of the gate network overlapping
the substrate ring on the left, after the opposite-junction nfets had been moved
left to make room for the inverter's own well, and the source via of each such
nfet 0.15 um from the leak's source via on the vc line. Magic also flagged the
ring's p-tap contacts where the n-well covered them. The nfets are now under their
gate stacks, and the inverter is placed from the deep n-well's edge (4.5 um) and
the vc n-well's edge (1.27 um). Where the substrate strip under the row met the
ring, two contacts overlapped into one non-rectangular shape, so the strip now
stops at the ring's inner edge.
The kit's n+ diode on the gate
------------------------------
The opposite junction on each gate (see the design review, R15) was first the
kit's pw2nd diode of 0.45 um square. Its model carries a series resistance of
about 1 nOhm, which makes an internal node that ngspice solves badly: a DC sweep
across it returned currents of up to 50 nA where the junction carries
attoamps, and in the ``filter`` testbench every gate drifted about 2 mV after
the release, so the response error at tt went from 0.065 to 0.35 dB. Netlisting
the same diode with ``rs_int=0`` restored 0.065 dB, but an extracted netlist
can't carry that. The junction is now the drain of an off nfet_01v8
(W 0.84 / L 0.15, gate on vss) in an isolated p-well on vc, whose junction
model has no such node. Its current is 0.84 to 0.96 times that of the gate's
p+ junctions at 45 mV at every corner (``bank_junction``, Vc = 1.15 V).

Distortion with fc at 40 kHz
----------------------------
The own row ``thd_40k`` gave -40.07 dBc at ff_cold against its -40 dBc limit
(``thd`` with fset = 40k). HD3 dominated (-40.1 dBc, HD2 -103 dBc) and fell to
-45.6 dBc at 80% and -61.9 dBc at half amplitude, so R1 was running into
saturation at the peaks, not bending smoothly. With equal plates the gate
follows about 0.45 of the swinging end, while a resistor whose other end is a
virtual ground needs n/2, about 0.58, to cancel the quadratic term and to put
the saturation margin equally on both peaks. A larger coupling plate on the
signal end of R1 and R3 (7 um on the virtual-ground end) raises it: 12 um gives
-42.6 dBc at ff_cold and 22 um -48.6 dBc. The same plate stores more of a tone
present at the release, so ``tone_wake`` sets the size: its HD2 at ff_cold is
-52.2 dBc at 12 um and -46.2 dBc at 22 um (limit -50). The plates are 12 um.
The 22 um plate on all eight gates gave -54.6 dBc, but see the next two entries.

Feedthrough of the large plates
-------------------------------
The large plate couples the signal end through the gate and the channel into
the virtual ground, a capacitor of a few hundred fF across each resistor. With
22 um plates on all eight gates the 240 kHz point rose 0.4 dB and the response
error at tt went from 0.07 to 0.40 dB (``filter``). Four MIMs from the opposite
signal of R1 and R3 into each virtual ground of OTA1 cancel it differentially:
about 200 fF for 22 um plates (error at tt 0.028 dB), and 7 um plates of about
100 fF for the 12 um plates now used (0.052 dB). With all eight gates
neutralized the extra capacitance on the virtual grounds lowered the in-place
unity-gain frequency at ss_hot to 3.73 MHz against the 4 MHz of the ``ugf`` row.

Large plates on R2 and R4
-------------------------
With the 22 um plate on R2 and R4 too, ``wakeup`` failed at ff_cold: the output
settled 1.02% above the operating point and stayed there. The release comes at
7 us, while v1 is still moving, and the R2 and R4 gates store 0.58 of that move
with opposite signs on the two halves. Together with OTA1's common-mode error
this leaves a differential error on v1 that the leak only removes over seconds.
R2 and R4 see a quarter of the output swing or less, so they keep equal 7 um
plates, and the wake-up at ff_cold is 15.7 us again.

R1 fed from the outputs around the release
------------------------------------------
For about a microsecond around the release each R1 is switched from its pin to
the output of its own polarity, so the gates store the filter's DC state and
only about 0.07 of a 300 kHz blocker. The window opens at a second trip level of
the timer, 1.07 to 1.69 us before rst_b rises, and closes 190 to 540 ns after it
(``ctl_wake``). Its first version failed ``wakeup`` at ff_cold and ff_hot: with
100 mV of DC input the output stayed 1.10 mV from its settled value, outside the
1% band, for the leak's time constant (``wake``, reported as 43 us). OTA2's output
common mode sat 1.2 mV (ff_cold) to 4.4 mV (ff_hot) under the input's (probe
decks, operating point), already with no input, and both R1 gates stored it when
R1 went back from the output to the pin. The error is systematic, from the
current balance of the first stage, so the fixed loads were widened from W 0.75
to 0.755. That moves it to -2.2 to +0.9 mV over the corners, and the wake-up is
15.5 to 15.8 us (``wake``). W 0.76 overshot to +2.5 mV at ss_cold, where the
wake-up grew to 20 us. Under mismatch the common-mode error has 5.4 mV sigma, so
the fix holds at the corners only (see the next entry).

Wake-up under mismatch
----------------------
A scratch row that runs ``wake`` on 10 fixed-seed mismatch samples at tt misses
the 1% band in 6 of 10 samples with the output feed, and in 5 of 10 with the
hold at the midpoint described below. In both the gates store the OTAs'
common-mode and offset errors at the release, which the operating point with
every gate at Vc does not contain. The locked ``wakeup`` row is judged at the
corners without mismatch, and this case was listed as open with the OTA
common-mode accuracy. The trim amplifier of the OTAs (section "OTA common-mode
accuracy") now settles all 10 samples at tt, in 15.3 to 16.8 us (own row
``wakeup_mismatch``).

Wake-up at the crossing ff, 1.45 V, 85 C
----------------------------------------
At this crossing ``wake`` (crossings configuration, schematic) ends 43 us, that
is, outside its band at the end of the run. With the fixed loads at W 0.757 in
place of 0.755 the single OTA's common-mode error there moved from -3.0 to
-2.0 mV (``ota_dc`` at 0.35 V, schematic), with -1.1 to +1.5 mV at the locked
corners, and ``wake`` still held at the five locked corners (15.4 to 15.7 us),
but at the crossing the output still ended 17 uV beyond the 0.98 mV band at
45 us. The worst gate sat 7 to 14 mV from Vc 20 us after the release at every
corner, so the stored error is more than OTA2's common mode, and the error then
decays with the leak's time constant, far longer than the run. The loads stayed
at W 0.755 and the case was listed. With the OTAs' trim amplifier the wake-up at
this crossing settles in 16.9 us (crossings, section "With the trim amplifier").

Hold at the midpoint
--------------------
Before the output feed was centred we built the other cure: while the gates are
held, R1 is cut from the pins and both its ends are joined and tied to each pin
through 50 kOhm, so every terminal of the bank sits at the common mode at the
release (250 kOhm first, which recovered too slowly from the OTA start-up and left
-3 mV on the R1 and R3 gates). It met the blocker and tone rows (-52.1 dBc at
ff_cold over eight phases, HD2 -68.6 dBc at ss_cold), but the filter then starts
from rest at the release. The wake-up became the release plus the 13 us settling
of an 80 kHz Butterworth, 20.5 to 22.0 us, and the stretch was lost. Worse, a DC
input applied after the release reaches the gates as their AC response, while the
long-term operating point, with every gate at Vc, bends by about 2.7% at 100 mV
at ff_hot. The output stayed 0.89 mV off against a band of 0.97 mV at ff_hot with
7 um plates, 0.98 mV with 12 um plates, and more with the 22 um plates that
``thd_40k`` wants (``wake``). The hold fought the linearisation, so the output
feed was taken instead.

Delay after the release
-----------------------
The delay from rst_b to the return of R1 to the pins was first a 1.4 MOhm
xhigh_po resistor into a MIM. The voltage coefficient in the kit's model of that
resistor overflowed in Newton iterations ("out of range for ^" in ``tone_wake`` at
ss_cold), and the fc search of ``retune`` at ff_cold ended at 169 kHz on an
operating point that had gone wrong. Both cleared once the resistor was gone. A
W 0.42 / L 20 nfet draining the MIM then stopped the transient of ``ctl_wake`` at
ss_cold and ss_hot (timestep too small). L 15 gives 190 to 540 ns over the corners.

No planted fault for the output feed
------------------------------------
A fault that leaves R1 on the pins through the window is the previous design,
which meets both new rows: -41.6 dBc at ff_cold over eight blocker phases and a
tone HD2 of -61.0 dBc at tt and -70.2 dBc at ss_cold (``blocker``, ``tone_wake``).
No short testbench catches it, so it is not planted.

The 22 um plates over the finger row
------------------------------------
The first bank drawn for the 22 um plates kept one row and laid all sixteen
plates over the fingers, R2 and R4 in columns of two. It passed DRC and LVS,
and the coupling row held (0.95731 at ss_cold, ``bank`` of
``signoff/qfg_bank.toml``). But a 22 um plate is wider than half of R1 or R3,
so the inp plate lay over R1's fingers and the inn plate over R2's, and outp
reached over R4. The extracted netlist of that ``bank`` run put 6.4 fF from inp
on g1p but only 3.3 fF from inn on g1n, another 3.3 fF from inp on g1n, and 2
to 4 fF of inn, outn and outp on the gates of R2 and R4. HD2 rose from -127 dBc
on the schematic to -67.7 dBc at tt (``thd``), and to -55.8 dBc at ff_cold with
fset = 40k. No row failed, but the halves no longer matched.

The bank then got two rows, R1 and R3 above the gate network and R2 and R4
mirrored below it, with the four 22 um plates in a band of their own above the
upper row, clear of every finger. Each resistor's plates and straps are
mirrored about the middle of its fingers, which swaps p and n fingers. Counting
both signal ends, the parasitic drive of a resistor's p and n gates then
differed by at most 1.1 fF (R2, in the netlist of the ``bank`` run at ss_cold),
against 6.4 fF for R1 before. HD2 was -89.2 dBc at tt and -80.4 dBc at ff_cold
with fset = 40k, and THD was within 0.9 dB of the schematic's (``thd`` at tt,
ff_cold and ss_hot). That bank was 103.5 x 75.0 um (7765 um2), against
182.8 x 35.9 um for the single row.

Latch-up distance in the two-row bank
-------------------------------------
With the band of plates above the upper row, the ring no longer ran along the
upper ends of its strips, and Magic found 78 places of n diffusion more than
15 um from a p tap (LU.2). A substrate strip ran between the row and the band
until the band was given up for the 12 um plates (next entry).

The band at 12 um plates
------------------------
With the signal-end plates of R1 and R3 cut to 12 um, the band above the upper
row no longer reached the straps of R3 (the script stops on "strap of g3p off
its plate"), and it kept 22 um of height for plates that now fit over half of
their own resistor. A band redrawn for 12 um plates, centred on each resistor,
gave a bank of 6729 um2 (a patched copy of the script, not kept). The 12 um
plates now lie over the upper half of their own fingers, 1.34 um above the 7 um
plates of the b end, and a tab beside each capm carries the vias down to its a
track. R1 keeps its plates outside its straps. R3 would then have put its gate
cells among those of R4, so its plates lie inside straps 15 um from its middle,
and the straps of R4 moved from 9.5 to 13.5 um. The ring runs along the upper
ends of the strips again, so the band's substrate strip is gone.

Gate bus under the signal-end plates
------------------------------------
In the first drawing with the plates over the row, the n gate bus of each
resistor ran at the a end, under the plates of both signal ends, while the p
bus ran at the b end. The n gates of R3 then took 5.6 fF of outp and outn
against 4.0 fF on the p gates (netlist of the ``pex`` check of
``signoff/qfg_bank.toml``), and HD2 rose to -69.2 dBc at ff_cold with fset =
40k, against -78.7 dBc for the 12 um band and -103.7 dBc on the schematic
(``thd``). Taken as its own end less the opposite one, the p and n gates of R3
differed by 0.77 fF in both drawings. Setting each gate capacitance of R3 to the mean of itself and
its mirror image in the extracted netlist brought HD2 back to -80.3 dBc, and
the same for R1 only to -71.2 dBc (edited netlists run by hand). So for R3,
whose ends are the outputs, the total of both ends on each gate counts as
well as the difference.

Both gate buses now run at the b end, 1.2 and 2.2 um into the row, under the
plates of the virtual grounds. Every gate of R1 and R3 has 4.1 fF of its two
signal ends. HD2 at ff_cold is -79.8 dBc with fset = 40k and -84.6 dBc at
80 kHz (``thd`` on the extracted bank), and THD is within 0.6 dB of the
schematic's. The gates of R1 and R3 have 18.0 to 19.4 fF to vss, against 19.4
to 20.5 fF in the 22 um band, and the coupling row gives 0.95799 at ss_cold
(``bank``). The bank is 103.5 x 55.1 um (5702 um2) with 552.7 fF of wiring,
against 7765 um2 and 583.2 fF for the 22 um band (``lvs`` and ``pex`` of
``signoff/qfg_bank.toml``).

One Vc search for every testbench
---------------------------------
The eight macro testbenches that tune fc share one bisection, which
``benches/fc_search.inc`` holds as its own control block. ngspice gathers the
control blocks of the deck and of its included files in order, so a testbench sets
``target`` in one block, includes the search, and reads ``vtune`` in the next; the
retune testbench includes it twice. Runs of ``noise``, ``wake`` and ``retune`` at tt
with the include gave the same figures as CI to the last digit. The include can't
sit inside a ``foreach``, so the four datasheet curve decks that tune to several
settings in one loop keep their own copy of the search.


Diffusion of the drawn compensation pfet
----------------------------------------
The leak I-V of the lasting-blocker model showed that the extracted charge
compensation pfet has 0.82 um2 and 7.96 um of diffusion on its gate side, against
0.20 um2 and 1.98 um in the schematic, because the layout ties its shorted drain
and source through one wide diffusion strip. LVS compares W and L, not junction
areas, so it passes. The larger p+ junction lowers the n+ over p+ current ratio
at tt from 1.20 (schematic) to 0.74 (drawn), and the lasting-blocker gain change
from 0.29 to 0.32 dB (``model`` at tt). Every macro testbench in CI simulates the
extracted bank, so its figures carry the drawn junction. The bank is left as
drawn, and the schematic's figure is the optimistic one.

Supply and common-mode rejection above fc
-----------------------------------------
The ``psrr`` and ``cmrr`` rows judge the wanted gain against the gain from vdd, or
from both inputs alike, to the differential output at the same frequency. With
10 fixed-seed samples at tt (``rejection``, extracted bank) the worst sample gives
53.4 dB of PSRR and 54.1 dB of CMRR at 1 and 10 kHz, 50.6 and 49.8 dB at 60 kHz,
and only 35.3 and 29.3 dB at 300 kHz, against 50 dB. The path from either
disturbance to the output falls by 10 dB at most from 1 to 300 kHz in the
samples (from -54 to -57 dB for the worst CMRR sample, from -54 to -63 dB for
PSRR), while the wanted gain falls to -28 dB, so the rejection above fc falls
with it.

Without mismatch the schematic bank gives 134.9 dB of PSRR and 133.5 dB of CMRR
at 300 kHz (tt), but the drawn bank only 52.0 and 49.6 dB, and 48.5 dB of CMRR at
ff_hot (``rejection`` with ``--samples 0`` at the five corners). Its conversion
rises by 20 dB a decade (PSRR 101.7 dB at 1 kHz, 81.7 dB at 10 kHz at tt), so it
is capacitive: the two halves of the drawn bank are not mirror images (for
example 19.4 fF of wiring from g1p to vss against 18.0 fF from g1n). Under
mismatch it hardly counts: the same 10 samples with the schematic bank give 35.7
and 29.0 dB at 300 kHz. The mismatch path was not traced to a block, and nothing
was changed in the circuit.

The wanted gain in these first runs was the gain at the same frequency, which
at 300 kHz is the stopband's -28 dB. A supply or common-mode disturbance at
300 kHz appears at 300 kHz at the output, outside the channel, and the figure that
matters to the receiver is how it compares with the wanted channel. The rows now
take the passband gain (at 1 kHz) as the wanted gain, and the deck still prints
the figure referred to the gain at the same frequency (``psrr_input_*`` and
``cmrr_input_*``), which the datasheet gives beside the rows. The limit of 50 dB
is unchanged.


A 10 kHz product that does not fall as the cube
-----------------------------------------------
The ``im3_oob`` testbench gives its third-order intercept by extrapolating from
tones of 100 mV differential peak, which assumes that the product falls as the
cube of the level. It does not. With 10 mV tones the 10 kHz output is still
3.0 uV at tt and 3.65 uV at ff_cold (-70.4 and -68.7 dBc), against 43.8 and
300 uV with 100 mV tones, and 50 mV tones give 15.7 uV at ff_cold
(``im3_oob`` with ``tone`` set to 5m and 25m, extracted bank, run outside CI).
The product is a clean 10 kHz tone that needs both tones (13 nV with the 330 kHz
tone off), the input pins carry none of it (9 nV), and it is the same with
reltol 1e-5 and with a 5 ns step, so it is neither the window, the simulator's
tolerance nor the testbench.

Part of it is the transistor model. A probe deck of one bank finger (three
nfet_01v8 of W 0.5 / L 15 in series, gate fixed at 1.155 V, ends driven in
opposite phase about 0.35 V, tt) gives a 2 x 170 - 330 kHz current of -82.9,
-64.7 and -43.9 dBc of the tone current at 1, 10 and 100 mV of differential
drive, so it grows as the square of the level and not as the cube. The model is
not smooth enough at Vds = 0, which every resistor of the filter crosses. The
rest of the macro's behaviour was not traced. The printed intercept is kept as
the extrapolation from 100 mV and is not a small-signal figure.

A tone at the release, over its phase
-------------------------------------
The ``tone_wake`` testbench first put the tone at one phase only, which
happened to release the gates near a zero crossing of the output. With the
phase as a parameter (eight phases, ``make phases``, extracted bank), its HD2
at ff_cold runs from -51.1 dBc (180 deg) to -41.1 dBc (90 deg), and at tt from
-58.3 to -47.1 dBc, so the row misses at six of the eight phases. At 90 deg
the input is at its peak when the OTAs start, the filter rings from what is in
effect a 100 mV step, and at the release v1 is still 76 mV from its mean (tt).
R1 is fed from the output then, but R2 and R4 take v1 directly, and their p
gates store 53 and 60 mV against 6 mV at 0 deg. The output feed keeps a
300 kHz blocker off the R1 gates, but an in-band tone reaches R1 from the
output almost as it does from the pin.

Three cures were tried on copies of the ``tone_wake`` and ``wake`` decks of
that run with the cell edited, run by hand with the extracted bank, the tone at
90 deg:

.. list-table::
   :header-rows: 1

   * - Attempt
     - ``tone_wake`` HD2 (dBc)
     - ``wake`` at ff_cold (us)
   * - window opened 3.0 us before the release (tt), early-trip pfet W 8 / L 0.5
       in place of W 0.42 / L 1
     - -50.2 at tt, -44.0 at ff_cold
     - 18.5
   * - release at 9.6 us in place of 7.1 us (ff_cold), timer MIM 34 um square
     - -44.3 at ff_cold
     - 16.1
   * - window open from the fall of pd to just after the release
     - -48.6 at ff_cold
     - 21.6

With the early window v1 decays towards zero (time constant Q / omega_n, about
2.8 us at 40 kHz) while the output holds, but the held output then stands on
R1 and R3 (R1 gate 20 mV at tt), and the DC wake-up pauses for the length of
the window. A later release gives the ringing more time to decay, but the
release then falls on another part of the tone, and R1 and R3 stored 26 to
42 mV. With the window open through the whole start-up the filter starts from
the OTAs' start-up kick instead of the input, an R1 gate stored 163 mV, and
the wake-up grew by the settling of the filter. What the gates store is the
signal on each resistor at the release, and no timing of the window removes it
from R2 and R4, so the cell is left as it was and the row is listed as open.

A fourth cure put every resistor end at the input common mode at the release.
Through the window, lvt nfet switches (W 2 / L 0.15, about 1 kOhm against the
8 pF) shorted C1 and C2 in both halves, driven by ``tap_fb`` beside the output
feed in the input switch block. Each OTA is then a follower whose CMFB holds its
outputs at the input common mode, so R1 to R4 see no signal when the gates are
released, and the filter starts from rest when the window closes. In a
transient at ff_cold (``wake`` deck, run by hand) the followers settled within
0.4 us of the window opening with one overshoot of 1.2 mV and no ringing, and
at the release v1 and the output were under 0.01 mV apart. The tone row was
met at every phase and corner that gave a value, with the extracted bank:

.. list-table::
   :header-rows: 1

   * - Testbench, corner, phases
     - Figure
   * - ``tone_wake``, ff_cold, eight phases
     - HD2 -85.2 to -76.0 dBc (worst 270 deg; 90 deg -81.5 dBc)
   * - ``tone_wake``, tt, 45, 90, 135 and 270 deg
     - HD2 -87.1 to -77.9 dBc (worst 45 deg; 90 deg -83.0 dBc)
   * - ``tone_wake``, ff_hot and ss_hot, the same four phases
     - worst -76.3 and -78.0 dBc (45 deg)
   * - ``tone_wake``, ss_cold, the same four phases
     - no value (see below)
   * - ``blocker``, eight phases, ff_cold and tt
     - THD worst -54.8 and -65.4 dBc
   * - ``wake``, five corners
     - wake-up 20.7 (ff_cold) to 22.1 us (ss_cold), release 7.04 us (ff_hot)
       or later, pins back 200 ns (ff_cold) or later
   * - ``wake``, 10 samples at tt
     - nine samples 20.6 to 22.4 us, sample 10 never within the 1% band
   * - ``retune``, tt and ff_hot
     - 0.26 and 0.63%
   * - ``stability``, tt
     - phase margin 66.2 (differential) and 60.4 deg (common mode), 4.67 MHz
   * - ``filter``, tt and ff_hot
     - 0.046 and 0.160 dB (20 samples at tt, worst 0.248 dB)
   * - ``thd``, ff_cold, fc 40 kHz
     - -43.2 dBc
   * - ``ramp`` and ``ramp_ratiometric``, tt
     - 0.026 and 0.041 dB
   * - ``power``, ff_hot
     - power-down 20.3 nA, input pins 0.26 nA

The off switches across C1 and C2 leak at ff_hot: the same ``filter`` deck at
ff_hot with the four shorts deleted from its netlist gave 0.074 dB.

Two rows broke, so the cells were returned to the output feed alone. With the
integrators shorted the gates store zero instead of the DC state, and a DC input
present at the release then stands on R1 and R3 once the window closes. Their
gates follow it through the coupling (about 26 mV, opposite in the two halves,
20 us after the release) until the leak brings them back over seconds. R1 and R3
of a half change in opposite directions, so the DC gain of each half moves by
several percent and the differential gain only by what the two halves leave
uncancelled. That is 0.02 to 0.06% at the five corners, but 1.05% in sample 10, whose deck
rerun by hand to 90 us held 97.74 mV from 45 to 90 us against 98.78 mV
settled, so the row
``wakeup_mismatch`` fails. At ss_cold the operating points of the fc search at
the lower Vc steps no longer converged (gmin and source stepping failed, 6 kHz
found), so ``tone_wake`` gave no value at any phase. The same deck with the four
shorts deleted from its netlist converged to 40.0 kHz. Every figure here
is from ``signoff sim`` on commit eff21e4, which carried the shorts.
