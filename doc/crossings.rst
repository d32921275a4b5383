Crossings
=========

Run on the drawn bank with the trimmed OTAs
-------------------------------------------
The whole ``make crossings`` was run again on commit 0ce3ce7 (2026-12-25), with the
OTAs' trim amplifier, the drawn and extracted bank (``crossings/crossings.toml``
names its layout as the sign-off does) and the testbenches' solver include (gmin
1e-14, abstol 1e-15). Every row that the locked corners judge holds at every
crossing. The stretch wake-up of 16 us is missed at four of the five, as it is at
ff_cold and ss_cold of the locked corners (16.9 and 16.1 us, ``wake`` of
``signoff/cleqf.toml``), and it gates nothing. The lowest phase margin is 52.1 deg (common mode,
sf at 85 C) and the lowest unity-gain frequency 4.14 MHz (ff at 1.45 V, 85 C).

.. list-table::
   :header-rows: 1

   * - Crossing
     - fc at Vc = 0.8 V / vdd (kHz)
     - Response error (dB)
     - THD (dBc)
     - Wake-up (us)
     - Release (us)
     - PM dm / cm (deg)
     - UGF (MHz)
     - Retune error (%)
   * - fs, 1.45 V, -20 C, passives high
     - 0.013 / 152
     - 0.028
     - -59.7
     - 16.5
     - 7.9
     - 75.8 / 69.0
     - 5.3
     - 0.39
   * - sf, 1.45 V, 85 C, passives low
     - 2.1 / 162
     - 0.039
     - -70.7
     - 16.0
     - 6.6
     - 53.6 / 52.1
     - 4.2
     - 0.68
   * - ff, 1.45 V, 85 C, passives low
     - 1.6 / 169
     - 0.065
     - -67.6
     - 16.9
     - 6.3
     - 55.7 / 58.1
     - 4.1
     - 0.13
   * - ff, 1.65 V, -20 C, passives high
     - 0.089 / 277
     - 0.007
     - -59.0
     - 16.1
     - 8.9
     - 77.4 / 67.5
     - 5.6
     - 0.35
   * - ss, 1.45 V, 85 C, passives low
     - 0.61 / 131
     - 0.041
     - -72.1
     - 16.3
     - 6.3
     - 52.8 / 54.2
     - 4.2
     - 0.52

The sections below keep the earlier runs at the crossings, before the trim and on
the schematic bank, and the runs that led to this one.

Earlier run on the schematic bank
---------------------------------

The locked corners pair slow with cold and low supply, and fast with high supply.
The specification's ranges allow other pairs, so the macro testbenches were run once
outside CI at five crossings, with ``make crossings`` (configuration
``crossings/crossings.toml``, schematic, run on 2026-12-25 with the output feed
around the release, the 12 um signal-end plates and the centred fixed loads).
Every figure is from that run.

.. list-table::
   :header-rows: 1

   * - Crossing
     - fc at Vc = 0.8 V / vdd (kHz)
     - Response error (dB)
     - THD (dBc)
     - Wake-up (us)
     - Release (us)
     - PM dm / cm (deg)
     - UGF (MHz)
     - Retune error (%)
   * - fs, 1.45 V, -20 C, passives high
     - 0.016 / 152
     - 0.039
     - -61.0
     - 16.3
     - 7.9
     - 79.2 / 73.4
     - 5.8
     - 1.26
   * - sf, 1.45 V, 85 C, passives low
     - 2.1 / 162
     - 0.11
     - -70.8
     - 15.5
     - 6.6
     - 56.9 / 56.1
     - 4.5
     - 1.65
   * - ff, 1.45 V, 85 C, passives low
     - 1.7 / 170
     - 0.16
     - -67.8
     - not settled (43)
     - 6.3
     - 59.2 / 68.2
     - 4.5
     - 1.72
   * - ff, 1.65 V, -20 C, passives high
     - 0.092 / 277
     - 0.027
     - -58.7
     - 16.0
     - 8.9
     - 80.2 / 71.4
     - 6.2
     - 1.05
   * - ss, 1.45 V, 85 C, passives low
     - 0.63 / 131
     - 0.084
     - -72.6
     - 15.8
     - 6.3
     - 56.2 / 56.8
     - 4.5
     - 2.05

In that run two rows missed at the crossings (both hold since the trim
amplifier, next section). At ff,
1.45 V and 85 C the wake-up with 100 mV of DC input does not settle into its 1%
band, because OTA2's output common mode sits 3.5 mV under the input's there
(probe on the operating point) and the R1 gates store it when R1 returns from the
output to the pin. The fixed loads were centred at the locked corners, and the
low supply moves the error. At ss, 1.45 V and 85 C with the passives low the
retune error is 2.05% against 2%. The 40 kHz tone of the ``retune`` testbench is
present at the release and in band, so part of it is stored on the gates. The
stretch wake-up (16 us) is also missed at the crossings fs and ff at -20 C. The
lowest phase margin is 56.1 deg (common mode, sf at 85 C), and the lowest
unity-gain frequency 4.5 MHz. The previous run at these crossings, before the
changes for a signal present at the wake-up, gave 15.2 to 15.7 us of wake-up and
at most 1.2% of retune error.

With the trim amplifier
-----------------------
After the OTAs got their trim amplifier (see the design failures, "OTA
common-mode accuracy"), the two crossings that missed were run again, now on the
drawn and extracted bank (``crossings/crossings.toml`` names it as the sign-off
does), with ``signoff sim crossings/crossings.toml wake --corner ff_hot_low`` and
``signoff sim crossings/crossings.toml retune --corner ss_hot_passives_low``.
The other crossings and benches were not run again.

.. list-table::
   :header-rows: 1

   * - Crossing
     - Testbench
     - Before (schematic bank)
     - With the trim (extracted bank)
   * - ff, 1.45 V, 85 C, passives low
     - ``wake``
     - not settled (43 us)
     - 16.9 us, release at 6.3 us
   * - ss, 1.45 V, 85 C, passives low
     - ``retune``
     - 2.05%
     - 0.56%

Both now hold. The wake-up at that crossing still misses the 16 us stretch, as
it does at ff_cold (17.0 us) and ss_cold (16.04 us). With gmin at 1e-14 in
every testbench (see the next section), the crossing gives 16.89 us with the
release at 6.28 us and the gates 10.3 to 14.2 mV off Vc 20 us after it, and
the locked corners give 16.89 us at ff_cold and 16.05 us at ss_cold.

Mismatch at ff_cold
-------------------
The ``function_mismatch`` row holds its 20 samples at tt only. At ff_cold the
resistors have about half the overdrive of tt, so every millivolt of common-mode
difference between the ends of two resistors costs about twice as much gain. The
same 20 fixed-seed samples were therefore run outside CI at ff_cold with
``signoff sim signoff/cleqf.toml filter --corner ff_cold --samples 20``, and at
tt with the same command at tt.

.. list-table::
   :header-rows: 1

   * - Run
     - Response error, least to greatest (dB)
     - Samples over 1 dB
   * - tt, before the trim (schematic bank)
     - 0.044 to 0.85
     - 0 of 20
   * - ff_cold, before the trim (schematic bank)
     - 0.088 to 1.23
     - 1 of 20
   * - tt, with the trim (extracted bank)
     - 0.030 to 0.21 (sigma 0.049)
     - 0 of 20
   * - ff_cold, with the trim (extracted bank)
     - 0.034 to 0.15 in the 7 samples that gave a value
     - none of the 7; 13 gave no value
   * - ff_cold, with the trim and gmin 1e-14 (extracted bank)
     - 0.038 to 0.245 (sigma 0.055)
     - 0 of 20

With the trim at the default gmin, 13 of the 20 samples at ff_cold gave no
value: an operating point of the fc search fell back to ngspice's transient
operating point and the search missed its target. Every macro testbench now sets
gmin to 1e-14 (see the design failures, "Operating point under mismatch at
ff_cold"), and every operating point of the 20 samples converges. Every
sample then stays under the 1 dB of the row at ff_cold too. The ``wake`` testbench with 10 samples at ff_cold
(``signoff sim signoff/cleqf.toml wake --corner ff_cold --samples 10``, extracted
bank) now converges everywhere as well. Six samples settle in 15.30 to 16.92 us,
while samples 5, 6, 7 and 8 end 0.03 to 0.70 mV outside their 1% band at 45 us.
Those four had fallen back before, so the stored error under mismatch at
ff_cold is still open for the wake-up.

Before the trim, the sample over the limit was sample 9 (240 kHz at -25.33 dB
against -24.10), and the probe decks at tt put most of the spread on
the OTAs' output common-mode error (see the design failures, "Response spread
under mismatch").

Signals present at the wake-up, over their phase
------------------------------------------------
The gates store the signal on their resistors at the release, so the ``blocker``
and ``tone_wake`` testbenches take the phase of their signal as a parameter.
CI runs all eight phases at ff_cold only, and the two worst phases of the
table below at the other corners (225 and 270 deg for the blocker, 45 and
90 deg for the tone). ``make phases`` runs both testbenches at every corner
and phase into ``build/phases/``. The table comes from one such run at commit
0ce3ce7 (2026-12-25, trimmed OTAs, extracted bank, testbench solver include,
80 runs).

.. list-table::
   :header-rows: 1

   * - Corner
     - Blocker THD, worst (phase)
     - Blocker THD, best
     - Tone HD2, worst (phase)
     - Tone HD2, best (phase)
   * - tt
     - -64.6 dBc (225 deg)
     - -65.5 dBc
     - -46.3 dBc (45 deg)
     - -58.8 dBc (180 deg)
   * - ss_cold
     - -61.7 dBc (270 deg)
     - -62.0 dBc
     - -47.7 dBc (90 deg)
     - -57.8 dBc (180 deg)
   * - ss_hot
     - -73.0 dBc (270 deg)
     - -74.7 dBc
     - -49.8 dBc (90 deg)
     - -67.3 dBc (180 deg)
   * - ff_cold
     - -54.4 dBc (180 deg)
     - -54.9 dBc
     - -40.6 dBc (45 deg)
     - -51.5 dBc (180 deg)
   * - ff_hot
     - -65.3 dBc (225 deg)
     - -67.7 dBc
     - -42.8 dBc (90 deg)
     - -59.9 dBc (180 deg)

The blocker holds its -40 dBc with at least 14 dB to spare, and its phase
moves THD by less than 3 dB. The tone misses -50 dBc at six of the eight
phases at every corner, ss_hot included (-49.8 dBc). Only 0 and 180 deg, which
put the release near a zero crossing of the output, hold. The phases that CI
runs at the other four corners give each corner's worst figure. The cause and
the cures tried are in the design failures ("A tone at the release, over its
phase"), and the row is listed in ``signoff/pending``.

The first sweep, at commit c78f576 before the trim amplifier, gave the same
picture: the tone's worst was -41.1 dBc at ff_cold (90 deg) and -47.1 dBc at
tt, and the blocker's -54.2 dBc at ff_cold (180 deg).

Lasting blocker
---------------
A full-scale 300 kHz blocker that stays on the input swings every gate about its
DC level, and the junctions and channels of the gate network rectify that swing.
The gate settles where the network's current averages to zero over a period, so
it sits below Vc when the p+ side conducts more than the opposite n+ junction, and
the resistor loses conductance. The leak's time constant is tens of milliseconds
hot and seconds cold, far longer than a macro transient can run, so the own row
``blocker_gain_shift`` holds the model of it at every corner in CI.

The model testbench simulates, at each corner and on the drawn bank, the I-V of
the R1 gate's network from -250 to 250 mV (``model_leak``), the coupling of the
four gates of one half to the bank's nets at 300 kHz (``model_couple``), and G(Vc)
of the four resistors. The currents near 45 mV are attoamps at -20 C, below what
ngspice resolves, so the junctions are fitted from their forward points at 150 and
250 mV and the channels are read off their own points. The biquad's node
transfer at 300 kHz gives the blocker at both ends of every resistor, and the
four shifted gate levels give the change of the response from 1 kHz to fc. The
table holds the worst of six Vc values spread over the range for 40 to 80 kHz,
from ``signoff sim signoff/cleqf.toml model --corner X`` (model, with the leak and
coupling simulated on the extracted bank).

.. list-table::
   :header-rows: 1

   * - Corner
     - Vc at the worst point (V)
     - R1 gate amplitude (mV)
     - R1 gate shift (mV)
     - n+ over p+ and channels at that amplitude
     - n+ over p+ junctions
     - Gain change (dB)
   * - tt
     - 1.2127 (80 kHz)
     - 54.2
     - -8.40
     - 0.30
     - 0.74
     - 0.32
   * - ss_cold
     - 1.2616 (80 kHz)
     - 54.5
     - -19.5
     - 0.04
     - 0.78
     - 0.77
   * - ss_hot
     - 1.3320 (80 kHz)
     - 54.9
     - -15.8
     - 0.07
     - 0.66
     - 0.36
   * - ff_cold
     - 1.1433 (80 kHz)
     - 53.7
     - -4.32
     - 0.57
     - 0.78
     - 0.25
   * - ff_hot
     - 1.0378 (40 kHz)
     - 52.8
     - -2.58
     - 0.65
     - 0.66
     - 0.17

The R1 gate follows 0.54 of its input end and 0.41 of the virtual ground, so it
sees 53 to 55 mV, more than the 45 mV that the reviews assumed. The other gates
see 13 mV or less, and the gain change is almost all the DC gain that R1 loses
(0.771 of the 0.772 dB at ss_cold). The shift grows with Vc because the channels
of the off pfets (the leak and the reset switch), which conduct mainly with the
gate above Vc, take over from the junctions as Vc nears the supply. At ss_cold
with Vc for 80 kHz they carry about 23 times the n+ junction's current at the R1
amplitude, and the gate shifts by 19.5 mV, which costs 0.77 dB.

The drawn charge-compensation pfet has more diffusion on the gate than the
schematic's (0.82 um2 and 7.96 um on one side against 0.20 um2 and 1.98 um), so
the drawn p+ junctions carry more. At tt the n+ to p+ junction ratio is 0.74 on
the drawn bank and 1.20 on the schematic (the same bench with ``--schematic``),
and the gain change is 0.32 against 0.29 dB. Note that ``bank_junction`` counts
the channels with the p+ junctions, so its ratios of 0.84 to 0.96 compare with
the column of n+ over p+ and channels rather than with the junctions alone.

Check against a transient
~~~~~~~~~~~~~~~~~~~~~~~~~
The model was checked once against a transistor transient at ff_hot, where the
leak is fastest. At Vc = 1.0378 V (fc = 40 kHz, the worst point of that corner)
the network's conductance at zero is 29.9 pS, and with the R1 gate's 1.475 pF
(``bank_gatecap`` at ff_hot) the time constant is 49 ms. Under the blocker the
rectifying junctions make it 33 ms.

A macro transient of 250 ms at 300 kHz is out of reach, so the circuit was R1
alone: the seven fingers of the schematic, the 12 and 7 um plates, and the four
devices on the gate as extracted from the drawn bank, with rst_b at vdd and rst
at vss. Sources drive its ends as the filter does at that Vc, the input end with
0.35 V + 100 mV sin(2 pi 300 kHz t) and the virtual-ground end with 0.645 mV at
7.8 deg ahead, from the model's node transfer. The run was
``tran 100n 300m 0 20n`` from the operating point (6.1 time constants), with
``.option interp gmin=1e-20 reltol=1e-7 vntol=1e-11 abstol=1e-15 chgtol=1e-22
method=trap``, one thread, 36 minutes. The same circuit with the gate network
replaced by 1 POhm to vc drifted by 0.0003 mV/ms, against 0.017 mV/ms of leak
drift at the start, which moves the final level by about 0.01 mV. With the
default reltol of 1e-5 that control drifted by 0.084 mV/ms, larger than the
leak's own effect, so the tight tolerances are needed.

.. list-table::
   :header-rows: 1

   * - Gate level against Vc
     - mV
   * - at the start, from the gate's nonlinear capacitance alone
     - -1.80
   * - after 30, 60, 90 and 120 ms
     - -2.161, -2.282, -2.333, -2.351
   * - transient, mean over 240 to 270 and 270 to 300 ms
     - -2.363
   * - model, sine of the transient's 54.8 mV
     - -2.724
   * - model leak with the transient's waveform, harmonics 2 to 7 included
     - -2.377

The transient settles with a time constant of about 32 ms. The model's leak and
its equilibrium agree with the transient within 0.6% once the gate's real
waveform is used. The gate carries a second harmonic of 2.0 mV (3.7%) from the
fingers' gate capacitance, which lowers the positive peak and deepens the
negative one, and the model's sine leaves it out, so at this point the model's
shift is 0.36 mV (15%) larger than the transient's. In the drawn bank the R1
gate sees 52.8 mV at this Vc, against 54.8 mV for R1 alone, because of the bank's
wiring to vss and to its neighbours. The cold corners and the whole macro were
not run as transients.
