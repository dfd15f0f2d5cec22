# dorq_tank_lna

dorq_tank_lna is a 2.4 GHz receive LNA for a low-power transceiver on SKY130, from one 1.8 V supply (1.71 to 1.89 V). Each half of the pseudo-differential input is an inductively degenerated common-source nfet_01v8 with a cascode. Both cascodes drain into one centre-tapped tank coil tied to vdd, which a 4-bit binary bank tunes over the band. An NMOS cross-coupled pair across the tank cancels part of its loss in selective mode, with its tail current set by a 4-bit binary DAC. In wide mode the tail is off and the tank has the coil's own Q. The output drives the gates of a mixer switching pair.

```
 bench             off-chip      pads   dorq_tank_lna
 100 ohm  balun    Lg, Q 30       |
 port ----)||(---- LLL ---------- rf_p --> dorq_input_pair --+-- out_p --+-- mixer switching
                   LLL ---------- rf_n -->  M1 + cascode    +-- out_n --+   pair (bench load)
                                            | Ls, Q 8       |
 iref --> dorq_bias --gate bias (res_high_po)--+        tank coil, Q 8, centre tap to vdd
 (PTAT)      |                                           dorq_cap_bank   <-- bank[3:0]
             |                                           dorq_cross_pair
             +--DAC reference (long-channel diode)--> dorq_tail_dac ---+ tail
                                                          <-- q[3:0], mode
```

## Results

Schematic figures from `signoff run signoff/dorq_tank_lna.toml`, as `.ci/run` (through `make test`) ran it on a clean clone of this design, on the xschem netlists with their estimated wire loads. No block is drawn yet, so none of these comes from an extracted layout, and the model is not built. In selective mode the codes are the trim's: the bank code whose wide-mode tank centre lies nearest 2.4 GHz, then the lowest Q code that reaches 2.5 times the wide-mode Q without a negative tank resistance.

| Figure | Limit | tt | ss_cold | ss_hot | ff_cold |
|---|---|---|---|---|---|
| Gain at 2.4 GHz, wide (dB) | at least 10 | 18.4 | 17.8 | 18.3 | 19.9 |
| Gain at 2.4 GHz, selective (dB) | | 25.8 | 25.4 | 25.5 | 27.7 |
| Tone gain, wide and selective (dB) | at least 10 | 18.4, 25.7 | 17.7, 25.2 | 18.3, 25.4 | 19.9, 27.4 |
| Noise figure, selective (dB) | at most 5 | 2.22 | 2.06 | 2.61 | 1.60 |
| S11, wide and selective (dB) | at most -8 | -17.8, -18.0 | -16.1, -16.4 | -18.6, -18.8 | -23.0, -18.1 |
| Lowest bank centre (GHz) | at most 2.3 | 2.157 | 2.049 | 2.051 | 2.272 |
| Highest bank centre (GHz) | at least 2.6 | 2.738 | 2.628 | 2.631 | 2.852 |
| Largest adjacent step (MHz) | at most 60 | 55.7 | 56.2 | 56.3 | 55.0 |
| Loaded Q ratio, selective over wide | at least 2 | 2.52 | 2.50 | 2.35 | 2.53 |
| Kick decay at q 15, codes 0 and 15 | at most 0.1 | 1.5e-5 | 2.2e-5 | 5.0e-6 | 6.8e-5 |
| Kick decay, 24 mismatch samples, codes 0 and 15 | at most 0.1 | 3.0e-6 to 1.7e-5 | | | 3.3e-6 to 8.4e-5 |
| Supply power at q 15 (mW) | at most 18 at tt | 10.5 | | | |
| r at q 15 and 2.4 GHz | | 0.62 | 0.64 | 0.58 | 0.67 |
| Trimmed bank code, Q code | | 8, 14 | 5, 13 | 5, 15 | 11, 12 |
| DAC full scale at q 15 (mA) | | 1.94 | 1.49 | 2.27 | 1.52 |
| DAC steps, least and most (LSB) | | 0.991, 1.009 | 0.992, 1.008 | 0.984, 1.015 | 0.994, 1.006 |
| Supply current with iref at zero (uA) | | 7.1 | 6.4 | 6.0 | 8.8 |
| Tail current with the mode pin open (pA) | | 57 | 34 | 489 | 41 |

The noise figure comes from `.noise`, whose MOS models leave out induced gate noise, so it is optimistic. The model's agreement row and the IIP3 stretch row are not measured yet. `signoff/pending` lists them with every other open item, and CI prints it.

Main curves at typical (`make plots`, from the `ac` bench's trim sweeps, schematic):

![Tank impedance over the bank codes](doc/tank_bank_codes.png)

![Tank impedance over the Q codes at the trimmed bank code](doc/tank_q_codes.png)

## Ports

| Pin | Direction | Function |
|---|---|---|
| rf_p, rf_n | input | gate pads, reached through the off-chip gate coils, at the DC gate bias |
| out_p, out_n | output | tank nodes, DC at vdd, drive the gates of the mixer switching pair |
| iref | input | reference current sunk by the IP, 50 uA at 27 C and proportional to absolute temperature |
| bank0 to bank3 | input | capacitor bank code, 1.8 V CMOS, code 15 is the lowest centre |
| q0 to q3 | input | Q code, tail current of the cross-coupled pair, 230 uA a step at 27 C |
| mode | input | 0 wide (tail off), 1 selective, an open pin is pulled down to wide |
| vdd, vss | supply | 1.8 V, ground |

With iref at zero the circuit is idle. The source coils (1.1 nH, Q 8) and the tank coil (2.0 nH differential, Q 8) are lumped models in `spice/coils.spice`, outside the drawn core. The gate coils (10 nH, Q 30) belong to the board and sit in the test fixture.

## Layout of the sources

| Path | Contents |
|---|---|
| `xschem/` | the five leaf cells and their symbols. The input pair, the cross pair and the bias are drawn by hand. The bank and the DAC are regular arrays, typed out by `xschem/dorq_cap_bank.py` and `xschem/dorq_tail_dac.py` (`make schematics`) |
| `layout/` | one Magic script for each drawn cell (input pair, cross pair, DAC, bank), run by `make layout` into `build/layout/` |
| `spice/dorq_tank_lna.spice` | the top level, hand-written: leaves, coils, pad estimates, supply decoupling, wire loads between blocks |
| `spice/coils.spice` | two-loss coil models |
| `benches/` | the test fixture, the benches that sign-off runs, the cells' own benches in `benches/cells/`, the two-tone and the crossing runs |
| `measure/` | the Python measurement package: raw files, gain, S11, noise figure, tank centre and Q, kick decay, tone fits, IIP3 and the channel trim |
| `signoff/` | the sign-off configuration of the whole amplifier, the locked limits, one configuration for each drawn cell, the corners of the crossing table (`signoff/crossings/`) and the list of open items |
| `tests/` | the measurement package's tests, their inputs in `tests/cases/`, and the planted faults in `tests/faults/` |
| `doc/` | design notes, the review table, the two-tone and crossing records, and the plots |

## Tools

The project needs ngspice 45, xschem with the kit's xschemrc, Magic, netgen and KLayout with the kit's set-up, the SKY130 kit under `$PDK_ROOT`, Python 3 with numpy, scipy and scikit-rf, and `signoff`, the sign-off command. It runs every bench over the corners and mismatch samples, checks DRC and LVS of each drawn cell, simulates the extracted netlists, plants the faults of `tests/faults/` and holds each figure to the specification. The last line of `signoff run` is its verdict, and only SIGNOFF PASS is signed off. While `signoff/pending` lists open items the run ends with SIGNOFF OPEN.

Set-up, once on a new machine (installs the apt packages and a Python environment in `.venv`):

    make setup

Tests (pytest on the measurement package, then `signoff run` on every configuration in `signoff/`):

    make test

`make` alone runs the main benches at typical and prints their table. Three targets run outside the sign-off and write records into `doc/`: `make two-tone` (the transistor two-tone at typical, several minutes on the extracted netlists), `make crossings` (each block's shortest benches at the crossings of the specification's ranges) and `make plots` (the tank curves and a picture of each layout).

## Cost

Each ngspice run pays about 0.16 s to load the kit's models. One bench at one corner takes 0.7 s (`coils`) to 13.3 s (`tone`) on one core, as listed in the design notes. The whole `signoff run`, with its 48 mismatch samples of `kick`, took 8.7 CPU minutes, and 77 s on 8 cores. A whole `.ci/run` on a clean clone, set-up included, took 109 s on this 8-core machine.
