# cleqf

cleqf is a hard macro for SKY130: the channel-select filter of a low-power low-IF
receiver. It is a fully differential second-order Butterworth low-pass whose corner
frequency is tuned from 40 to 80 kHz by a voltage on the `vc` pin. The filter is a
Tow-Thomas active-RC biquad, and each of its eight resistors is an nfet_01v8 in triode
with a quasi-floating gate (QFG). The gate is coupled by MIM capacitors to both ends of
the channel, so it follows their mean and the quadratic term of the triode current
cancels. A reverse-biased minimum pfet leaks the gate's DC level to Vc, and a reset
switch holds it there while the OTAs start after power-down.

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

Every figure below is from the schematic (transistors of the kit with junction areas
and estimated wire loads, no layout yet). All figures come from one
run of `.ci/run` on a clean clone (2026-12-24, `signoff run signoff/cleqf.toml`, CI took
6 minutes on 8 cores), at
the five corners of `signoff/cleqf.limits.toml`. The worst corner is named.

| Figure | Limit | tt | Worst | Status |
|---|---|---|---|---|
| fc with Vc = 0.8 V | at most 40 kHz | 0.26 kHz | 1.75 kHz (ff_hot) | met, schematic |
| fc with Vc = vdd | at least 80 kHz | 190 kHz | 103 kHz (ss_hot) | met, schematic |
| fc with Vc = vdd, input common mode 0.30 and 0.40 V | at least 80 kHz | 170 kHz | 91.2 kHz (ss_hot, 0.40 V) | met, schematic |
| response error at 10, 60 and 240 kHz, fc = 60 kHz | at most 1 dB | 0.065 dB | 0.12 dB (ff_hot) | met, schematic |
| the same, input common mode 0.30 and 0.40 V | at most 1 dB | 0.073 dB | 0.20 dB (ff_hot, 0.30 V) | met, schematic |
| THD, 400 mVppd at 10 kHz, fc = 80 kHz | at most -40 dBc (stretch -50) | -62.5 dBc | -52.2 dBc (ff_cold) | met, schematic |
| THD as above, woken under a full-scale 300 kHz blocker | at most -40 dBc | -50.0 dBc | -41.4 dBc (ff_cold) | met at one release phase, schematic |
| output noise, 100 Hz to 500 kHz, fc = 60 kHz | at most 150 uVrms | 81 uVrms | 93 uVrms (ff_hot) | met, schematic |
| active power at 1.55 V | at most 75 uW | 65.0 uW | | met, schematic |
| power-down supply current | at most 200 nA | 15.7 nA | 18.0 nA (ff_hot) | met, schematic |
| input-pin current in power-down | at most 200 nA | 0.05 nA | 0.24 nA (ff_hot) | met, schematic |
| wake-up to 1% with 100 mV DC input, fc = 80 kHz | at most 25 us (stretch 16) | 15.4 us | 15.7 us (ff_cold) | met, schematic |
| release of the gates after pd falls | at least 4 us | 7.5 us | 7.0 us (ff_hot) | met, schematic |
| output offset sigma, 50 samples | at most 5 mV | 4.45 mV | | met, schematic |
| phase margin, differential loops | at least 45 deg | 73.7 deg | 63.7 deg (ff_hot) | met, schematic |
| phase margin, common-mode loops | at least 45 deg | 67.0 deg | 62.7 deg (ff_cold) | met, schematic |
| unity-gain frequency in place | at least 4 MHz | 5.2 MHz | 4.56 MHz (ss_hot) | met, schematic |
| OTA tail headroom | at least 50 mV | 547 mV | 325 mV (ss_cold) | met, schematic |
| 10 kHz gain error after a supply ramp with pd low | at most 0.2 dB | 0.019 dB | 0.037 dB (ff_cold, 1 ms) | met, schematic |
| fc error after a 1 us pd pulse retunes 80 to 40 kHz | at most 2% | 0.39% | 0.83% (ff_hot) | met, schematic |
| model's fc against the transistors | at most 5% | 0.61% | 2.1% (ff_hot) | met, model against schematic |
| model's fc with Vc = 0.8 V / vdd | at most 40 / at least 80 kHz | 0.24 / 190 kHz | 1.56 (ff_hot) / 99 kHz (ss_hot) | met, model |

That run ends with SIGNOFF PASS for `signoff/cleqf.toml`, which judges the schematic.
The drawn bank, its extraction and the datasheet are not built yet, and
`signoff/pending` lists them with the review cases that are still open. The offset
has the least margin (4.45 against 5 mV).

The tuning curve is steep: at tt fc goes from 40 to 80 kHz as Vc goes from about
1.09 to 1.21 V. Runs at process and supply crossings outside CI are kept in
`doc/crossings.rst`, the design failures in `doc/failures.rst` and the review
table in `doc/design_review.rst`.

## Pins

| Pin | Direction | Level | Notes |
|---|---|---|---|
| vdd, vss | supply | 1.45 to 1.65 V | one supply |
| inp, inn | input | common mode 0.35 V (0.30 to 0.40 V) | 400 mVppd differential full scale. The common mode must be within 1 mV of its final value before pd falls. For about 1 us around the release of the gates (1.1 to 1.7 us before it until 0.2 to 0.5 us after), R1 is fed from the outputs and the pins see no load. A DC input is stored correctly, a 300 kHz blocker present at the wake-up reaches the gates at about 0.07 of its amplitude, and an in-band tone present at the release leaves its HD2 under -55 dBc. |
| outp, outn | output | common mode equal to the input's | drives 2 pF per side, no resistive load |
| vc | input | 0.8 V to vdd | tuning voltage, from a DAC of up to 10 kOhm, valid before pd falls, draws leakage only |
| pd | input | CMOS, active high | power-down, held high while vdd ramps, wake-up runs on its falling edge |
| ibias | input | 1 uA into the pin | reference current, off while pd is high |

A change of Vc while the filter runs reaches the gates only through the leak, with a
time constant of tens of ms hot and far longer cold (``bank_junction``). A pd pulse of at least 1 us applies
a new Vc at once.

## Layout of the repository

| Folder | Contents |
|---|---|
| cells/ | one block a file: `qfg_bank`, `ota`, `bias`, `wake`, `insel`, and the top `cleqf` |
| benches/ | ngspice testbenches of the whole macro, and block testbenches in `benches/blocks/` |
| model/ | the numpy and scipy model of fc(Vc), with parameters from block simulations, and its command testbench |
| tables/ | gm/ID and inverter delay decks, and `build.py`, which builds the tables from the kit's models |
| crossings/ | configuration of the crossing runs, `make crossings` |
| signoff/ | sign-off configuration, the copy of the locked limits, and `pending` |
| tests/ | pytest for the project's own measurement code, `cases/`, `fixtures/`, `faults/` |
| doc/ | design review table, design failures |

## Running

The project needs `signoff`, the sign-off command installed on this machine, together
with ngspice, Magic, netgen, KLayout and the sky130A PDK under `$PDK_ROOT`. Only a run
whose last line reads SIGNOFF PASS is signed off. The configuration `signoff/cleqf.toml`
judges the schematic, and its run passes. The parts that no configuration judges yet
(the drawn bank with its own configuration of kind analog, the datasheet) and the
review cases that are still open stand in `signoff/pending`, with their reasons.

Two commands do all the set-up on a fresh machine:

```
make sim     # builds the tables, then runs the filter testbench at tt and prints its figures
make test    # builds the Python environment and runs the tests
```

`make signoff` runs `signoff run` on every configuration in `signoff/`, and `.ci/run`
does the whole of CI (build, sign-off, pending list, tests). A single testbench at one
corner runs with `signoff sim signoff/cleqf.toml BENCH --corner tt`.
