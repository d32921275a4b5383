Design review
=============

The plan was reviewed before any circuit was designed, reviewed again later by
reading the plan against the specification, and a third time on the landed
schematic with review runs. Each finding below was worked through
as a concrete failing case. The table keeps the case, how bad it was, what we
changed, and the testbench or run that now covers it. Rows and figures named here
are those of ``signoff/cleqf.toml``.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 5 35 10 25 25

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - An internal common-mode reference in poly moves from 0.29 V (ff_cold) to
       0.41 V (ss_hot). The gates sit at Vc at DC, so R1 and R3 see different
       terminal means and the DC gain is off by up to 3.3 dB.
     - high
     - No internal reference. Both CMFBs compare each output with the input of
       the same polarity, so every resistor terminal sits at the input common mode.
     - ``function`` at every corner, own row ``function_cm`` (input common mode
       0.30 and 0.40 V)
   * - R2
     - pfet_01v8 has a threshold near 1.05 V, so a pair at a 0.35 V common mode
       leaves no room for its tail at 1.45 V.
     - high
     - Input and CMFB pairs are pfet_01v8_lvt.
     - ``stability`` at ss_cold and ss_hot, own row ``tail_headroom``
   * - R3
     - 40 um2 pfet_01v8 inputs give 4.8 to 5.2 mV of output offset sigma, and
       lvt devices of that size 9.3 mV.
     - high
     - lvt inputs of about 300 um2, nfet loads of at least 60 um2.
     - ``offset`` (50 fixed-seed samples at tt)
   * - R4
     - Shunting ibias to vss in power-down leaves the reference current flowing
       from the supply, at least 1000 nA.
     - high
     - ibias is off with pd. The testbenches gate the reference source with pd.
     - ``pd_current`` at every corner
   * - R5
     - OTA outputs pulled to vss in power-down draw 3.4 to 10 uA from the input
       pins through the held resistors.
     - medium
     - Nothing is pulled in power-down. The outputs are at high impedance.
     - own row ``pd_input_current``
   * - R6
     - Common-mode charge left on C1 at a 2 us release stores 13.6 mV of wrong
       overdrive and moves the 240 kHz point by 1.1 to 1.4 dB.
     - high
     - No common-mode charge is stored, and the release comes no earlier than
       4 us after pd falls.
     - ``function`` at every corner, own row ``release_time``. The ``wake``
       testbench also prints each gate minus Vc 20 us after the release.
   * - R7
     - After release a gate follows only 0.91 of a later move of its terminals,
       so the output creeps 0.8% over the leak's time constant, which the end of
       a short run cannot show.
     - high
     - The wake testbench takes its settled value from the operating point of the
       awake filter, where every gate is at Vc.
     - ``wakeup`` at every corner
   * - R8
     - A supply ramp with pd low trips the timer at 0.72 V and leaves the gates
       floating near 0.58 V, so the filter is dead for milliseconds or longer.
     - high
     - bias_ok, from a replica of an OTA tail at half current, gates the timer.
     - own row ``ramp`` (100 us and 1 ms ramps at every corner)
   * - R9
     - The leak's p+ to nwell junctions have an I-V that is not odd, so a
       full-scale 300 kHz blocker pumps the R1 gates down by 19 mV.
     - high
     - An opposite n+ junction on each gate (R15 in the third review).
     - own row ``blocker_gain_shift`` (model, at every corner), checked once
       against a transistor transient at ff_hot (``doc/crossings.rst``)
   * - R10
     - A 3 MHz OTA bandwidth costs up to 0.66 dB of the 1 dB response limit.
     - medium
     - At least 4 MHz in place and R2/R = 0.70.
     - own row ``ugf``, ``function`` at ss_hot and ff_hot
   * - R11
     - A W 0.5 / L 8 finger reaches only 69 kHz at ss_hot, and ff_cold needs only
       0.11 V of overdrive at 80 kHz.
     - medium
     - The bank is sized for 88 kHz at ss_hot (see case 2 below).
     - ``fc_reach_high`` at ss_hot, ``fc_reach_low`` at ff_hot, ``thd`` at ff_cold

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 5 35 10 25 25

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - Waking with a full-scale 300 kHz blocker on the input stores up to 45 mV
       of opposite gate error on the two R1 gates, which lasts seconds and raises
       the second harmonic to about -37 dBc.
     - high
     - R1 is fed from the outputs around the release (R12 in the third review).
     - own row ``blocker_wake_thd`` at eight phases of the blocker
   * - 2
     - At an input common mode of 0.40 V the overdrive falls by 58 mV, so fc at
       ss_hot falls to about 75 kHz.
     - high
     - The bank is sized for 88 kHz at ss_hot with the common mode at 0.40 V.
     - own row ``fc_reach_high_cm`` (0.30 and 0.40 V)
   * - 3
     - A lasting blocker lowers the wanted gain by 1.6 dB at ff_cold, since only
       the R1 gates are pumped down.
     - high
     - Two leak pfets in series with their nwell floating at the midpoint made
       the I-V odd, but the well's leakage to substrate pulled the gates up to
       149 mV below Vc. The opposite junction of R15 takes its place.
     - own row ``blocker_gain_shift`` (model, at every corner)
   * - 4
     - If the input common mode settles after the release, every floating gate
       stores the difference and fc is off until the leak recovers.
     - medium
     - The input common mode must be within 1 mV of its final value before pd
       falls. The pin table of the README states it, and the datasheet will.
     - none, a rule of use
   * - 5
     - A pfet_01v8 reset switch does not turn on with Vc near 0.8 V, so a pd
       pulse can't retune downwards.
     - high
     - The reset switch is pfet_01v8_lvt.
     - own row ``retune`` (80 to 40 kHz with a 1 us pd pulse), at every corner
       and at the crossings

Third review
------------

The third review read the landed schematic and made review runs on it. Its
figures are schematic, without mismatch, unless a row says otherwise. The figures
under "Covered by" come from the CI run named in the README.

.. list-table::
   :header-rows: 1
   :widths: 5 35 10 25 25

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R12
     - A gate stores the instantaneous mean of its terminals at the release. A
       full-scale 10 kHz tone present then (fc at 40 kHz) left about 30 mV on the
       R1 gates and raised HD2 from -104 to -65..-70 dBc, and a 300 kHz blocker
       gave -41.4 dBc at one phase at ff_cold, about -37 dBc at the worst.
     - high
     - For about 1 us around the release each R1 is fed from the output of its
       own polarity, which equals the input at DC and carries a blocker at about
       0.07. The window opens at a second trip level of the timer and closes
       0.2 to 0.5 us after rst_b rises. It first failed ``wakeup`` at the fast
       corners because R1 stored OTA2's output common-mode error of up to 4.4 mV,
       so the first stage's fixed loads were centred (W 0.755). Holding R1 at the
       pins' midpoint through the reset was also built. It met the blocker and
       tone rows but cost the stretch and left the DC wake-up 0.89 mV off against
       a 0.97 mV band at ff_hot, worse with larger plates, so it was dropped.
     - own rows ``blocker_wake_thd`` (eight phases, worst -54.3 dBc at
       ff_cold), ``tone_wake`` (over eight phases it misses, down to -41.1 dBc at
       ff_cold, and is listed in ``signoff/pending``),
       ``pins_after_release`` (at least 200 ns); locked ``wakeup`` (at most
       16.9 us); own row ``wakeup_mismatch`` (10 samples, at most 16.8 us)
   * - R12a
     - Opening R1 only around the release, with the input otherwise connected,
       leaves the R1 gates 23 mV from the operating point, and the joined R1 ends
       drift.
     - high
     - Not taken.
     - none
   * - R13
     - Mismatch had been run on the offset alone. The response error with 20
       samples at tt had a worst sample of 1.05 dB.
     - high
     - The spread came from each OTA's output common-mode error (5.4 mV sigma)
       and from the mismatch of the OTA's four start-up devices, whose gates sit
       on the input. Those are now W 1 / L 4, the input pair is 400 um2 a side,
       and the output offset sigma fell from 4.45 to 3.38 mV (CI, extracted bank). The common-mode
       error is now trimmed by a slow second CMFB amplifier in each OTA, which
       brought it from 5.4 to 1.1 mV sigma and the worst of 20 samples at tt to
       0.21 dB. Under mismatch at ff_cold the trim loop makes an operating point
       of the fc search fall back to a transient one in 15 of 20 samples, so that
       run is still open.
     - own rows ``function_mismatch`` (20 samples, worst 0.21 dB),
       ``ota_cm_accuracy`` (20 samples, 1.16 mV sigma),
       ``thd_mismatch`` (10 samples, worst -60.4 dBc);
       ff_cold with mismatch in ``doc/crossings.rst``; the common-mode accuracy
       is listed in ``signoff/pending``
   * - R14
     - With fc at 40 kHz the overdrive halves, and THD of 400 mVppd at 10 kHz
       was -40.2 dBc at ff_cold.
     - medium
     - R1 ran into saturation at the peaks because the gate followed only 0.45 of
       the swinging end against n/2 = 0.58. The signal-end plate of R1 and R3 is
       12 um (7 um on the virtual-ground end), with about 100 fF from the
       opposite signal into each virtual ground to cancel the plate's
       feedthrough. A larger plate stores more of a tone present at the release.
     - own row ``thd_40k`` (worst -43.2 dBc at ff_cold)
   * - R15
     - No one-sided junction leak meets 1 dB of lasting-blocker gain shift at
       ff_cold, where R1's gate sees 45 mV.
     - high
     - An off nfet_01v8 (W 0.84 / L 0.15, gate on vss) in an isolated p-well on
       vc puts an n+ junction on each gate. At Vc = 1.15 V its current at 45 mV
       is 0.84 to 0.96 of the p+ junctions' at every corner, and the gate's
       high-pass corner is 2.4 Hz at ff_hot, 10 Hz at 1.3 V, far under 1 kHz.
       Above about 1.2 V the leak's channel takes over and the ratio falls to 0.01
       to 0.13 at 1.3 V, where the overdrive is large. The kit's pw2nd diode
       was tried first and dropped, because its series resistance upset the
       transients.
     - ``bank_junction`` and ``bank_gatecap`` in ``benches/blocks/`` at the five
       corners (outside CI); own row ``blocker_gain_shift`` from the model, whose
       leak I-V and coupling are simulated on the drawn bank at each corner

Fourth review
-------------

The fourth review ran the landed macro with its drawn bank, without mismatch
unless a row says otherwise. Figures under "Failing case" are from those review
runs; figures under "Covered by" come from the CI run named in the README.

.. list-table::
   :header-rows: 1
   :widths: 5 35 10 25 25

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R16
     - ``tone_wake`` judged the tone at one phase. A 1 us pd pulse while the
       filter carried a full-scale 10 kHz tone (fc at 40 kHz) released the gates
       at another phase, and at ff_cold the R1 gates stored -15 and +10 mV, with
       HD2 at -48.0 dBc against -50 dBc.
     - high
     - Not found yet. The design failures (section "A tone at the release, over
       its phase") hold four cures: an earlier window, a later release, a
       window through the whole start-up, and C1 and C2 shorted through the
       window. The last put every resistor end at the input common mode at the
       release and met the tone wherever it gave a value (worst -76.0 dBc
       at ff_cold), but a DC input present at the release then stood on the R1
       and R3 gates as a gain error that lasts until the leak removes it
       (1.05% in one of ten ``wake`` samples at tt), and the operating points
       of the fc search at ss_cold no longer converged, so it was not kept.
     - own rows ``tone_wake`` (eight phases at ff_cold) and
       ``tone_wake_phases`` (45 and 90 deg at the other corners), listed in
       ``signoff/pending``
   * - R17
     - A receiver makes Vc with a DAC referenced to vdd, so Vc follows a 1 ms
       supply ramp (Vc = 0.8 vdd). With pd low through the ramp the bias starts
       mid-ramp and the gates are released at the Vc of that moment: 0.998 V at
       tt and 1.066 V at ss_cold, 195 and 81 us before the ramp ends. From 110 us
       after the ramp the R1 gates were still 240 and 94 mV under Vc, and the
       10 kHz gain was off by 1.05 and 0.65 dB (``ramp_ratiometric`` with
       pdlow=1, run outside CI). The review run had 2.0 and 1.3 dB at 100 us.
     - medium
     - A rule of use, not a circuit change: Vc must be final before the bias
       starts, so a Vc that follows the supply needs pd held high until the
       supply has settled. The pin table and the datasheet say so. No cheap
       supply-settled condition exists. bias_ok trips at 1.18 to 1.33 V, and a
       level detector can't tell a supply that has settled at 1.45 V from one
       still rising to 1.65 V, while a detector of a rising supply needs a timer
       as long as the ramp.
     - own row ``ramp_ratiometric`` (pd high until 50 us after a 1 ms ramp,
       every corner)
   * - R18
     - With 10 fixed-seed samples at tt, 6 wake-up samples ended outside the
       1% band (up to 2.2 mV from the settled value against a 1 mV band), and at
       ff, 1.45 V, 85 C the nominal macro ended outside it at 43 us. The R2 and
       R4 gates sat 5 to 9 mV off Vc 20 us after the release.
     - high
     - Each OTA has a slow trim amplifier that moves its CMFB's null onto the
       input common mode, so the gates no longer store the OTAs' common-mode
       errors (5.4 mV sigma before, 1.1 mV now). The R2 and R4 gate offsets are
       not a common-mode move. Signed, they are opposite in the two halves
       (tt: +7.0 and -6.6 mV on R2, +8.7 and -4.7 mV on R4 before the trim;
       +7.9, -8.5, +9.9 and -6.3 mV with it, from a copy of the ``wake``
       deck that prints each gate with its sign, run outside CI at tt on
       eabc2ca and on the trimmed OTAs; ``wake`` itself now prints them signed).
       They are the differential state of OTA1's output at the release, which
       the filter is still settling then. They cancel in the differential gain
       to first order and decay with the leak, and the trim leaves them as they
       were.
     - own rows ``ota_cm_accuracy`` (20 samples at tt, 1.11 and 1.16 mV sigma)
       and ``wakeup_mismatch`` (10 samples at tt, worst 16.8 us); the crossing
       settles in 16.9 us (crossings). With 10 samples at ff_cold, run outside
       CI, 4 samples still end up to 0.69 mV outside the band, which is listed
       in ``signoff/pending``
