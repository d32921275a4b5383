Crossings
=========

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

Two rows miss at the crossings, and both stand in ``signoff/pending``. At ff,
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

Mismatch at ff_cold
-------------------
The ``function_mismatch`` row holds its 20 samples at tt only. At ff_cold the
resistors have about half the overdrive of tt, so every millivolt of common-mode
difference between the ends of two resistors costs about twice as much gain. The
same 20 fixed-seed samples were therefore run once at ff_cold outside CI, with
``signoff sim signoff/cleqf.toml filter --corner ff_cold --samples 20``
(schematic, after the change of the OTA's start-up devices). The tt figures come
from the same command at tt, whose values the sign-off run repeats.

.. list-table::
   :header-rows: 1

   * - Corner
     - Response error, least to greatest (dB)
     - Sigma (dB)
     - Samples over 1 dB
   * - tt
     - 0.044 to 0.85
     - 0.20
     - 0 of 20
   * - ff_cold
     - 0.088 to 1.23
     - 0.30
     - 1 of 20

The sample over the limit is sample 9, whose gain at 240 kHz is -25.33 dB against
-24.10 and at 10 kHz -0.64 dB. At tt the probe decks put most of the spread on
the OTAs' output common-mode error, which is still open (see the design failures,
"Response spread under mismatch" and "OTA common-mode accuracy"). The ff_cold
samples were not probed.
