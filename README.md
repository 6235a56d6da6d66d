# Truss

Truss (Thermoelectric Rail Up-Start Strobe) is a cold-start macro on SKY130 for a body-heat-powered
wearable chip. It starts the chip's inductive boost converter from a skin-worn thermoelectric generator of
0.1 to 0.4 V behind 5 ohm, with no battery. A ring oscillator of Schmitt-trigger delay cells runs from the
generator, a Schmitt-trigger clock booster doubles its clock, and a four-stage dual-branch charge pump
charges a storage capacitor CS to VCP. When VCP reaches the trip of a leakage-comparison detector, the strobe
generation unit (SGU) stops the oscillator and fires one pulse on the low-side switch MN0, which loads the
off-chip 82 uH inductor from the generator. When the pulse ends, the inductor's energy flows through a
diode-connected PMOS (MP1) into CINT (150 pF), which becomes VINT, the first supply of the main converter.
DIS, driven from the VINT domain, stops the oscillator once the main converter runs. The main figure is
the lowest generator voltage from which the macro starts.

```
  generator               off-core
  VG --5R--+------- 82 uH, 1 R ------------------------------------+
           | VIN                                                    | SW
  +--------+--------------------------------------------- truss ---+-----------+
  |  truss_ro --CK,CKB--> truss_booster --CK2,CKB2--> truss_pump --VCP--+      |
  |   ^   ^                                                             v      |
  |   |   +------------------------- STOP -------------------------- truss_sgu |
  |   |                                                                 |      |
  |   |                                                          VPULSE v      |
  |   +------------------------- DIS -------------------------> truss_switch --+--> VINT
  +---^------------------------------------------------------------------------+
      DIS, from the VINT domain
```

Every block is a hand-written SPICE subcircuit in circuits/ on nfet_01v8_lvt, pfet_01v8_lvt and
cap_mim_m3_1 (no block needs a resistor). Nothing is drawn yet, so every figure below is from the schematic.

## Results

Every figure is from the schematic, from `signoff run signoff/truss.toml` within `.ci/run` on a clean
clone on 2026-12-19. Rows at 0.2 to 0.4 V give
the range over those generator voltages, and "none" means that no strobe came in the run. The model and
agreement rows wait for the start-up model.

| Row | Limit | tt | ss_cold | ff_hot | Status |
|---|---|---|---|---|---|
| strobe_time_typical (0.2 V) | 3 ms or less | 2.29 ms | | | met |
| strobe_time (0.2 V) | 5 ms or less | 2.29 ms | none | none | open |
| strobe_periods (0.2 V) | 300 or fewer | 53 | none | none | open |
| vint_after_strobe (0.2, 0.3, 0.4 V) | 0.6 to 1.95 V | 1.13 to 1.43 V | none, 0.22, 1.03 V | none, 0.97, 1.04 V | open |
| vint_mismatch (0.2 V, 20 samples) | 0.6 to 1.95 V | 0.92 to 1.19 V | | | met |
| booster_ratio (0.15 V) | 1.6 or more | 1.72 | 1.74 | no clock | open |
| booster_ratio_mismatch (0.15 V, 20 samples) | 1.6 or more | 1.605 to 1.767 | | | met |
| coldstart_current (0.2 V) | 6 uA or less | 0.58 uA | | | met |
| disabled_current_typical (0.4 V) | 1 uA or less | 0.082 uA | | | met |
| disabled_current (0.4 V) | 3 uA or less | 0.082 uA | 0.011 uA | 1.41 uA | met |
| startup_ramp | 0.6 to 1.95 V | 1.13 V | none | none | open |
| vmin_model | 150 mV or less | | | | not built |
| vmin_model_100 (stretch) | 100 mV or less | | | | not built |
| model_agreement | 25% or less | | | | not built |

The project's own rows:

| Row | Limit | tt | ss_cold | ff_hot | Status |
|---|---|---|---|---|---|
| strobe_count (0.2, 0.3, 0.4 V) | exactly 1 | 1, 1, 1 | 0, 1, 1 | 0, 1, 1 | open |
| pulse_width | 2 us or more | 3.5 to 5.7 us | 11.7 to 25 us | 0.92 to 0.95 us | open |
| cs_droop | 30 mV or less | 32.6 to 43.7 mV | 26.8 to 29.0 mV | 86 to 116 mV | open |
| vint_hold | 0.6 V or more | 0.97 to 1.26 V | 0.22, 1.03 V | 0.49, 0.56 V | open |
| node_voltage | 1.95 V or less | 1.86 V | 1.55 V | 1.46 V | met |
| detector_trip | 0.45 to 0.7 V | 0.660 V | 0.548 V | 0.001 V | open |
| detector_trip_mismatch (20 samples) | 0.45 to 0.7 V | 0.644 to 0.680 V | | | met |
| disabled_vint_current (0.4 V) | 3 uA or less | 0.0065 uA | 0.00006 uA | 1.05 uA | met |
| disabled_no_strobe (0.4 V) | no pulse | 0 | 20 | 0 | open |
| disabled_no_clock (0.4 V) | 2 edges or fewer | 1 | 1 | 1 | met |
| disabled_switch_hold (0.4 V) | 150 mV or less | 59 mV | 336 mV | 32 mV | open |

At tt every row is met except cs_droop. The planted fault (tests/faults/ring_without_dis.patch, the DIS
gating device left out) is caught by disabled_no_clock. Each open row is listed in signoff/pending with its
reason, and doc/datasheet.md has the cold-start plot.

## Set-up

The project needs `signoff`, the sign-off command installed on the machine, with ngspice, SKY130A under
$PDK_ROOT, GNU make and Python 3 with the packages in requirements.txt (numpy, scipy, pytest). `.ci/run`
installs the Python packages into build/venv and checks that the tools are there. The two commands are:

```
make coldstart          # cold start at tt from a 200 mV generator step (VG=0.3 takes another voltage)
make test               # measurement tests, then signoff run on every configuration in signoff/
```

`make coldstart` prints the strobe time (strobe_ms), the oscillator periods to the strobe, the number of
strobes (strobe_count), the pulse width, VINT 20 us after the pulse (vint_v) and the mean generator current
(iin_ua), then the rows they are judged by. It exits non-zero when one of those rows is missed, as cs_droop is
today. VG must be a number from 0.05 to 0.5 V.

Only SIGNOFF PASS on the last line of `signoff run` is signed off. SIGNOFF OPEN means that every failure
is on the list of open items, signoff/pending, which CI prints. That list also holds every part of the
specification that is not built yet.

## Layout of the project

| Folder | Contents |
|---|---|
| circuits/ | One subcircuit a file, and truss.spice, the top level that the benches include |
| benches/ | Plain ngspice decks, and measure.py, which turns the waveforms a deck writes into figures |
| signoff/ | truss.limits.toml (the specification's rows, locked), truss.toml (cells, benches, own rows, faults) and pending |
| tests/ | Tests of the measurement code, and tests/faults/ with the planted faults |
| doc/ | datasheet.md with its plot (coldstart_tt.png, drawn by plots.py), design-notes.md (device currents and every design failure), design_review.rst |

## Run time

Measured on this 8-core machine on 2026-12-19:

| Run | Wall time | CPU time |
|---|---|---|
| `make coldstart` (one coldstart run at tt, 0.2 V) | 46 s | 47 s |
| `.ci/run` on a clean clone with an empty HOME (all corners, mismatch and the fault) | 19 min 50 s | 109 min |

Each ngspice run uses one thread. The longest runs are the cold starts at ff_hot, which stop once CK has
travelled 1000 periods or after 80,000 time points, and the booster runs, which stop after 200 ms or
150,000 time points.
