# cleqf

cleqf is a hard macro for SKY130: the channel-select filter of a low-power low-IF
receiver. It is a fully differential second-order Butterworth low-pass whose corner
frequency is tuned from 40 to 80 kHz by a voltage on the `vc` pin. The filter is a
Tow-Thomas active-RC biquad, and each of its eight resistors is an nfet_01v8 in triode
with a quasi-floating gate (QFG). The gate is coupled by MIM capacitors to both ends of
the channel, so it follows their mean and the quadratic term of the triode current
cancels. A reverse-biased minimum pfet leaks the gate's DC level to Vc, and a reset
switch holds it there while the OTAs start after power-down. Each OTA has a fast
CMFB and a slow trim amplifier that moves the CMFB's null onto the input common
mode, so the gates do not store the OTAs' common-mode errors at the release.

```
          ibias   pd                           vc
            |      |                            |
        +---v--+ +-v----------+   rst_b   +-----v-------------------------+
        | bias | |  wake-up   |---------->| QFG resistor bank (qfg_bank)  |
        |      | |  control   |           | 8 triode nfets, 16 coupling   |
        +--+---+ +------------+           | MIMs, 8 leaks, 8 reset pfets  |
           | bias lines, pd_b, bias_ok    +--+--------+--------+-----+---+
           v                                 |R1      |R2      |R3   |R4
  inp/inn --R1--+--[OTA1 + CMFB]--+--R4--+--[OTA2 + CMFB]--+-- outp/outn
                |   C1 || R2      |      |     C2          |
                +-------R3 (crossed, from the outputs) ----+
```

## Results

Every figure below comes from one run of `.ci/run` on a clean clone of commit
d8e37df (2026-12-25) with an empty HOME, at the five corners of
`signoff/cleqf.limits.toml`. It took 18 min on 8 cores and 100 CPU minutes (user
plus sys). In every macro testbench the resistor bank is the one drawn by
`layout/qfg_bank.py` and extracted by Magic (capacitance only); the OTAs, the bias,
the wake-up control and the input switches are schematics with junction areas and
estimated wire loads, and the routes between blocks carry estimated loads. The
status column says "extracted" for figures with the extracted bank, and "model"
for the model's. The worst corner or sample is named.

| Figure | Limit | tt | Worst | Status |
|---|---|---|---|---|
| fc with Vc = 0.8 V | at most 40 kHz | 0.24 kHz | 1.57 kHz (ff_hot) | met, extracted |
| the same, input common mode 0.30 and 0.40 V | at most 40 kHz | 1.07 kHz (0.30 V) | 4.71 kHz (ff_hot, 0.30 V) | met, extracted |
| fc with Vc = vdd | at least 80 kHz | 191 kHz | 103 kHz (ss_hot) | met, extracted |
| the same, input common mode 0.30 and 0.40 V | at least 80 kHz | 171 kHz (0.40 V) | 91.0 kHz (ss_hot, 0.40 V) | met, extracted |
| response error at 10, 60 and 240 kHz, fc = 60 kHz | at most 1 dB | 0.027 dB | 0.064 dB (ff_hot) | met, extracted |
| the same, input common mode 0.30 and 0.40 V | at most 1 dB | 0.100 dB (0.40 V) | 0.100 dB (tt, 0.40 V) | met, extracted |
| the same, 20 fixed-seed mismatch samples at tt | at most 1 dB each | | 0.24 dB (sample 12) | met, extracted |
| THD, 400 mVppd at 10 kHz, fc = 80 kHz | at most -40 dBc (stretch -50) | -65.9 dBc | -55.0 dBc (ff_cold) | met with the stretch, extracted |
| the same, fc = 40 kHz | at most -40 dBc | -55.6 dBc | -43.1 dBc (ff_cold) | met, extracted |
| the same, fc = 80 kHz, 10 fixed-seed mismatch samples at tt | at most -40 dBc each | | -61.5 dBc (sample 8) | met, extracted |
| THD as above, woken under a full-scale 300 kHz blocker, eight release phases at ff_cold, 225 and 270 deg elsewhere | at most -40 dBc | -64.6 dBc | -54.4 dBc (ff_cold, 180 deg) | met, extracted |
| HD2 of a full-scale 10 kHz tone present at the release, fc = 40 kHz, eight phases at ff_cold, 45 and 90 deg elsewhere | at most -50 dBc | -46.3 dBc (45 deg) | -40.6 dBc (ff_cold, 45 deg) | **not met**, listed in `signoff/pending`, extracted |
| third-order product at 10 kHz of 100 mVpk tones at 170 and 330 kHz, fc = 60 kHz, input-referred | at most -45 dBc | -66.7 dBc | -50.7 dBc (ff_cold) | met, extracted |
| PSRR against the passband gain, 1 to 300 kHz, 10 fixed-seed samples at tt | at least 50 dB each | | 53.8 dB (sample 6, 60 kHz) | met, extracted |
| CMRR, the same | at least 50 dB each | | 53.7 dB (sample 6, 60 kHz) | met, extracted |
| output noise, 100 Hz to 500 kHz, fc = 60 kHz | at most 150 uVrms | 81.7 uVrms | 93.0 uVrms (ff_hot) | met, extracted |
| active power at 1.55 V | at most 75 uW | 69.6 uW | | met, extracted |
| power-down supply current | at most 200 nA | 15.6 nA | 20.1 nA (ff_hot) | met, extracted |
| input-pin current in power-down | at most 200 nA | 0.015 nA | 0.22 nA (ff_hot) | met, extracted |
| wake-up to 1% with 100 mV DC input, fc = 80 kHz | at most 25 us (stretch 16) | 15.9 us | 16.9 us (ff_cold) | met, stretch missed at ff_cold, extracted |
| the same, 10 fixed-seed mismatch samples at tt | at most 25 us each (stretch 16) | | 16.8 us (sample 7) | met, stretch missed in 3 samples, extracted |
| release of the gates after pd falls | at least 4 us | 7.5 us | 7.0 us (ff_hot) | met, extracted |
| pins reconnected after the release | at least 50 ns | 336 ns | 199 ns (ff_cold) | met, extracted |
| each OTA's output common mode against the input's, sigma of 20 samples at tt | at most 1.5 mV | | 1.11 mV (OTA1), 1.16 mV (OTA2) | met, extracted |
| output offset sigma, 50 samples | at most 5 mV | 3.43 mV | | met, extracted |
| phase margin, differential loops | at least 45 deg | 66.3 deg | 56.5 deg (ff_hot) | met, extracted |
| phase margin, common-mode loops | at least 45 deg | 60.4 deg | 56.2 deg (ff_cold) | met, extracted |
| unity-gain frequency in place | at least 4 MHz | 4.67 MHz | 4.04 MHz (ss_hot) | met, extracted |
| OTA tail headroom | at least 50 mV | 558 mV | 336 mV (ss_cold) | met, extracted |
| 10 kHz gain error after a supply ramp with pd low, 100 us and 1 ms | at most 0.2 dB | 0.028 dB | 0.039 dB (ff_cold, 1 ms) | met, extracted |
| the same after a 1 ms ramp with Vc = 0.8 vdd, pd high until 50 us after it | at most 0.2 dB | 0.040 dB | 0.070 dB (ff_cold) | met, extracted |
| fc error after a 1 us pd pulse retunes 80 to 40 kHz | at most 2% | 0.59% | 0.76% (ss_cold) | met, extracted |
| model's fc against the transistors | at most 5% | 0.86% | 1.21% (ff_cold) | met, model against extracted |
| model's fc with Vc = 0.8 V / vdd | at most 40 / at least 80 kHz | 0.24 / 191 kHz | 1.56 (ff_hot) / 99 kHz (ss_hot) | met, model |
| passband gain change under a lasting full-scale 300 kHz blocker, worst Vc for 40 to 80 kHz | at most 1 dB | 0.32 dB | 0.77 dB (ss_cold) | met, model with the leak and coupling of the extracted bank |
| model's THD at fc = 80 / 40 kHz (transistors above) | | -66.8 / -56.4 dBc | -55.4 / -43.7 dBc (ff_cold) | printed, model |
| model's output noise (transistors above) | | 84.3 uVrms | 96.1 uVrms (ff_hot) | printed, model |
| model's output offset sigma (transistors above) | | 3.05 mV | | printed, model |

The bank alone (`signoff/qfg_bank.toml`, same run): DRC clean in KLayout and Magic,
LVS matched by netgen, 553 fF of extracted wiring, an area of 5702 um2, and the
gate coupling ratio 0.958 (ss_cold) to 0.971 against at least 0.953.

That run ends with SIGNOFF PASS for `signoff/qfg_bank.toml` and SIGNOFF OPEN for
`signoff/cleqf.toml`: 37 of its 39 spec items and both planted faults pass, and
the two that fail are the tone present at the release (`tone_wake` and
`tone_wake_phases`), which stand in `signoff/pending`. The gates store whatever
signal is on their resistors at the release, and four cures have been tried
(design failures, "A tone at the release, over its phase"). The pending list also
holds the wake-up under mismatch at ff_cold, run outside CI, where 4 of 10 samples
end just outside the 1% band. The wake-up stretch of 16 us, met before the OTAs
got their trim amplifier, is now missed at ff_cold (16.9 us) and ss_cold; it gates
nothing. The thinnest margins in CI are the unity-gain frequency at ss_hot
(4.04 against 4 MHz) and the rejection rows (53.7 against 50 dB). The model's
figures beside the transistors' are in the datasheet (`doc/datasheet.rst`).

The tuning curve is steep: at tt fc goes from 40 to 80 kHz as Vc goes from about
1.09 to 1.21 V. Runs at process and supply crossings outside CI are kept in
`doc/crossings.rst`, the design failures in `doc/failures.rst` and the review
table in `doc/design_review.rst`. The drawn bank is shown in `doc/qfg_bank.png`.

## Pins

| Pin | Direction | Level | Notes |
|---|---|---|---|
| vdd, vss | supply | 1.45 to 1.65 V | one supply |
| inp, inn | input | common mode 0.35 V (0.30 to 0.40 V) | 400 mVppd differential full scale. The common mode must be within 1 mV of its final value before pd falls. For about 1 us around the release of the gates (1.1 to 1.7 us before it until 0.2 to 0.5 us after), R1 is fed from the outputs and the pins see no load. A DC input is stored correctly, a 300 kHz blocker present at the wake-up reaches the gates at about 0.07 of its amplitude, and a full-scale 10 kHz tone present at the release is stored on every gate as it stands then, which leaves its HD2 between -51.5 and -40.6 dBc at ff_cold (fc = 40 kHz), depending on its phase. |
| outp, outn | output | common mode equal to the input's | drives 2 pF per side, no resistive load |
| vc | input | 0.8 V to vdd | tuning voltage, from a DAC of up to 10 kOhm, final before pd falls, draws leakage only. A Vc that follows the supply (a DAC referenced to vdd) needs pd held high until vdd has settled, because the gates take the Vc of the moment when they are released. |
| pd | input | CMOS, active high | power-down, held high while vdd ramps, wake-up runs on its falling edge. A ramp with pd low also ends in a working filter, but only with a Vc that is final before the bias starts. |
| ibias | input | 1 uA into the pin | reference current, off while pd is high |

A change of Vc while the filter runs reaches the gates only through the leak, with a
time constant of tens of ms hot and far longer cold (``bank_junction``). A pd pulse of at least 1 us applies
a new Vc at once.

## Views

| View | Path | Notes |
|---|---|---|
| schematic | `cells/*.spice` | hand-written SPICE, one block a file, top `cells/cleqf.spice` |
| layout | `layout/qfg_bank.py` | gdstk script of the resistor bank, writes `build/gds/qfg_bank.gds` (`make layout`) |
| extracted netlist | `build/signoff/qfg_bank/netlists/qfg_bank.spice` | written by `signoff run signoff/qfg_bank.toml` (Magic, capacitance only), never committed |
| model | `model/cleqf_model.py` | numpy and scipy, parameters from block testbenches at each corner (`model/bench.py`) |
| testbenches | `benches/*.sp`, `benches/blocks/*.sp` | ngspice decks of the macro and of single blocks |
| datasheet | [`doc/datasheet.rst`](doc/datasheet.rst) | generated from a CI run's figures by `datasheet/generate.py` |

Only the resistor bank is drawn. The OTAs, the bias, the wake-up control and the
input switches are schematics, and the routes between blocks carry estimated
loads. The macro has no logic beyond the transistor-level gates of the wake-up
control (a NOR and inverters, part of its analog timing), so there is no RTL, no
OpenROAD flow and no logic fault. Those gates act in every macro testbench as
transistors.

## Layout of the repository

| Folder | Contents |
|---|---|
| cells/ | one block a file: `qfg_bank`, `ota`, `bias`, `wake`, `insel`, and the top `cleqf` |
| layout/ | `qfg_bank.py`, the gdstk script that draws the bank into `build/gds/qfg_bank.gds`, and `plot.py`, which draws its PNG |
| benches/ | ngspice testbenches of the whole macro, and block testbenches in `benches/blocks/` |
| model/ | the numpy and scipy model of fc(Vc), distortion, noise, offset and the lasting-blocker gain shift, with parameters from block simulations at each corner, and its command testbench |
| datasheet/ | the datasheet's generator, its template, and the curve decks with their configuration (`make datasheet`) |
| tables/ | gm/ID and inverter delay decks, and `build.py`, which builds the tables from the kit's models |
| crossings/ | configuration of the crossing runs, `make crossings` |
| signoff/ | sign-off configurations (`cleqf.toml`, the macro; `qfg_bank.toml`, the drawn bank alone), the copy of the locked limits, and `pending` |
| tests/ | pytest for the project's own measurement code, `cases/`, `fixtures/`, `faults/` |
| doc/ | datasheet (generated), design review table, design failures, crossings, the plot of the drawn bank |

## Running

The project needs `signoff`, the sign-off command installed on this machine, together
with ngspice, Magic, netgen, KLayout and the sky130A PDK under `$PDK_ROOT`. Only a run
whose last line reads SIGNOFF PASS is signed off. The configuration `signoff/cleqf.toml`
judges the macro with the extracted bank, and `signoff/qfg_bank.toml` judges the drawn
bank alone (DRC, LVS, extraction and its coupling row). The cases that are still
open stand in `signoff/pending`, with their reasons.

Two commands do all the set-up on a fresh machine:

```
make sim     # builds the tables and draws the bank, then runs the filter testbench at tt and prints its figures
make test    # builds the Python environment and runs the tests
```

`make signoff` runs `signoff run` on every configuration in `signoff/`, and `.ci/run`
does the whole of CI (build, sign-off, pending list, tests). A single testbench at one
corner runs with `signoff sim signoff/cleqf.toml BENCH --corner tt`.

`make phases` runs the `blocker` and `tone_wake` testbenches at all eight phases of
their signal at every corner, two runs at a time (about 45 CPU minutes), into
`build/phases/`. CI runs the eight phases at ff_cold only, so this is the check
after any change to the wake-up control, the input switches or the bank's plates.

`make datasheet RUN=FOLDER NAME="COMMIT (DATE)"` runs the datasheet's curve decks on
the current netlists and writes `doc/datasheet.rst` and its plots from the build
folder of a finished CI run (`build/signoff` after `make signoff`).
