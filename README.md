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
  generator                 off-core
  VG --5R--+------ 82 uH, 1 R -----------------------------------+
           | VIN                                                 | SW
  +--------+------------------------------------------- truss --+--------------------+
  |  truss_ro --CK,CKB--> truss_booster --CK2,CKB2--> truss_pump --VCP--> truss_sgu  |
  |    ^  ^                                                               |   |      |
  |    |  +------------------------- STOP -------------------------------+   VPULSE |
  |    |                                                                      v      |
  |    +---------------------------- DIS ------------------------------- truss_switch --> VINT
  +----------------------------------------------------------------------------------+
```

Every block is a hand-written SPICE subcircuit in circuits/ on nfet_01v8_lvt, pfet_01v8_lvt,
cap_mim_m3_1 and the kit's poly resistors. Nothing is drawn yet, so every figure below is from the
schematic.

## Results

RESULTS_TABLE

## Set-up

The project needs `signoff`, the sign-off command installed on the machine, with ngspice, SKY130A under
$PDK_ROOT, GNU make and Python 3 with the packages in requirements.txt (numpy, scipy, pytest). `.ci/run`
installs the Python packages into build/venv and checks that the tools are there. The two commands are:

```
make coldstart          # cold start at tt from a 200 mV generator step (VG=0.3 takes another voltage)
make test               # measurement tests, then signoff run on every configuration in signoff/
```

`make coldstart` prints the strobe time (strobe_ms), the oscillator periods to the strobe, the number of
strobes, the pulse width, VINT after the pulse and the mean generator current. VG must be a number from 0.05
to 0.5 V.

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
| doc/ | design-notes.md (device currents and every design failure), design_review.rst |

## Run time

RUN_TIME
