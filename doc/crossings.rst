Crossings
=========

The locked corners pair slow with cold and low supply, and fast with high supply.
The specification's ranges allow other pairs, so the macro testbenches were run once
outside CI at five crossings, with ``make crossings`` (configuration
``crossings/crossings.toml``, schematic, run on 2026-12-24 after the OTA's load-bias
change). Every figure is from that run.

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
     - 0.017 / 152
     - 0.14
     - -59.4
     - 15.7
     - 7.8
     - 83.0 / 75.7
     - 6.0
     - 1.2
   * - sf, 1.45 V, 85 C, passives low
     - 2.2 / 162
     - 0.11
     - -68.8
     - 15.2
     - 6.6
     - 60.3 / 59.1
     - 4.7
     - 0.33
   * - ff, 1.45 V, 85 C, passives low
     - 1.8 / 170
     - 0.18
     - -60.0
     - 15.5
     - 6.3
     - 62.8 / 70.9
     - 4.5
     - 1.0
   * - ff, 1.65 V, -20 C, passives high
     - 0.096 / 275
     - 0.08
     - -55.8
     - 15.5
     - 8.9
     - 84.4 / 74.0
     - 6.4
     - 0.30
   * - ss, 1.45 V, 85 C, passives low
     - 0.67 / 131
     - 0.08
     - -70.6
     - 15.2
     - 6.3
     - 59.4 / 59.8
     - 4.6
     - 0.16

Every locked row and every own row that these testbenches print holds at the
crossings. The lowest phase margin is 59.1 deg (common mode, sf at 85 C), and the
lowest unity-gain frequency 4.5 MHz (ff at 1.45 V and 85 C). The first run at these
crossings, before the OTA's load bias was made faster, gave a response error of
0.87 dB and a retune error of 10.9% at ff, 1.45 V and 85 C (see the design failures).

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
