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
cap_mim_m3_1 (no block needs a resistor). The oscillator, booster and pump are drawn by one klayout.db
script (layout/truss_layout.py), pass Magic's DRC and netgen's LVS, and are simulated from their extracted
netlists (capacitance only). The SGU and the switch stay schematic. The macro needs no synthesised logic,
because the strobe logic is transistor-level in the VCP domain at about 0.55 V, so there is no OpenROAD
flow.

## Results

The figures below are from `signoff run signoff/truss.toml` within `.ci/run` on a clean clone on
2026-12-20 at commit e83183e, on the drawn core: the oscillator, booster and pump extracted by Magic (capacitance only, each
MOSFET's fingers joined by `make extract`), the SGU and switch schematic. The schematic column is from
`signoff sim signoff/truss.toml BENCH --schematic` on the same design on the same day, and names its
corner. Those runs simulate the drawn blocks' schematics, which carry no estimated wire loads since the
blocks were drawn. Rows at 0.2 to 0.4 V give the range over those generator voltages, and "none" means
that no strobe came in the run. The model column is the start-up model (model/truss_model.py) in the same
CI run: its `model` bench simulates the blocks at each corner on the same netlists and prints the
minimum start voltage and the time to strobe at 200 mV, and its `agreement` bench compares that time,
to the nominal trip, with a coldstart transient at tt.

| Row | Limit | tt | ss_cold | ff_hot | Model (tt, ss_cold, ff_hot) | Schematic | Status |
|---|---|---|---|---|---|---|---|
| strobe_time_typical (0.2 V) | 3 ms or less | 0.95 ms | | | 1.09 ms (to the trip plus 3 sigma) | 0.78 ms (tt) | met |
| strobe_time (0.2 V) | 5 ms or less | 0.95 ms | none | 0.20 ms | 1.09, 19.7, 0.22 ms | | open |
| strobe_periods (0.2 V) | 300 or fewer | 52 | none | 98 | | 57 (tt) | open |
| vint_after_strobe (0.2, 0.3, 0.4 V) | 0.6 to 1.95 V | 1.05 to 1.23 V | none, 1.02, 1.14 V | 1.11 to 1.24 V | | 1.04 to 1.25 V (tt) | open |
| vint_mismatch (0.2 V, 20 samples) | 0.6 to 1.95 V | 1.111 to 1.182 V | | | | | met |
| booster_ratio (0.15 V) | 1.6 or more | 1.79 | 1.86 | no clock | | 1.74, 1.84, no clock | open |
| booster_ratio_mismatch (0.15 V, 20 samples) | 1.6 or more | 1.768 to 1.823 | | | | | met |
| coldstart_current (0.2 V) | 6 uA or less | 0.88 uA | | | | 1.01 uA (tt) | met |
| disabled_current_typical (0.4 V) | 1 uA or less | 0.101 uA | | | | | met |
| disabled_current (0.4 V) | 3 uA or less | 0.101 uA | 0.009 uA | 1.48 uA | | | met |
| startup_ramp | 0.6 to 1.95 V | 1.05 V | none | none | | | open |
| vmin_model | 150 mV or less | | | | 129, above 300, 188 mV | | open |
| vmin_model_100 (stretch) | 100 mV or less | | | | 129 mV (tt) | | missed, stretch |
| model_agreement (0.2 V) | 25% or less | | | | 1.8% (tt, 0.935 against 0.952 ms) | | met |

The project's own rows, in signoff/truss.toml:

| Row | Limit | tt | ss_cold | ff_hot | Status |
|---|---|---|---|---|---|
| strobe_count (0.2, 0.3, 0.4 V) | exactly 1 | 1, 1, 1 | 0, 1, 1 | 1, 1, 1 | open |
| pulse_width | 2 us or more | 12.3 to 47 us | none, 126, 41 us | 4.6, 4.0, 2.92 us | open |
| cs_droop | 30 mV or less | 7.2 to 7.9 mV | none, 3.7, 4.0 mV | 16.8, 13.6, 12.0 mV | open |
| vint_hold | 0.6 V or more | 1.03 to 1.23 V | none, 1.02, 1.12 V | 1.02 to 1.15 V | open |
| dis_charge | 6 pC or less | 3.0 to 3.3 pC | none, 3.0, 3.3 pC | 2.5 to 2.8 pC | open |
| model_strobe_time (0.2 V, model) | 5 ms or less | 1.09 ms | 19.7 ms | 0.22 ms | open |
| vcp_strobe | 0.45 to 0.7 V | 0.533, 0.586, 0.679 V | none, 0.536, 0.630 V | 0.612, 0.617, 0.664 V | open |
| node_voltage | 1.95 V or less | 1.76 V | 1.79 V | 1.62 V | met |
| inductor_current (0.2 V) | 1.6 mA or more | 5.98 mA | none | 4.77 mA | open |
| inductor_current_mismatch (20 samples) | 1.6 mA or more | 4.72 to 6.42 mA | | | met |
| detector_trip | 0.45 to 0.7 V | 0.536 V | 0.514 V | 0.580 V | met |
| detector_trip_mismatch (20 samples) | 0.45 to 0.7 V | 0.473 to 0.586 V | | | met |
| disabled_vint_current (0.4 V) | 3 uA or less | 0.001 uA | 0.000001 uA | 0.171 uA | met |
| disabled_no_strobe (0.4 V) | no pulse | 0 | 0 | 0 | met |
| disabled_no_clock (0.4 V) | 2 edges or fewer | 0 | 0 | 0 | met |
| disabled_switch_hold (0.4 V) | 150 mV or less | 7 mV | 65 mV | 5 mV | met |

Each drawn block also has its own configuration of kind analog, with one row on that block alone and its
neighbours schematic as drive and load. The figures are extracted, from the same CI run:

| Configuration | DRC | LVS | Row | tt | ss_cold | ff_hot | Area |
|---|---|---|---|---|---|---|---|
| signoff/truss_ro.toml | clean | match | ring_frequency at 200 mV, 15 kHz or more | 58.8 kHz | 2.66 kHz | 516 kHz | 101,076 um2 |
| signoff/truss_booster.toml | clean | match | booster_ratio at 150 mV, 1.6 or more | 1.749 | 1.843 | no clock | 203,859 um2 |
| signoff/truss_pump.toml | clean | match | pump_voc at 150 mV, 0.9 V or more | 1.017 V | 0.990 V | no clock | 55,117 um2 |

At tt every locked row on transistors is met, and the model starts from 129 mV. The corners are not
closed. At ss_cold the oscillator runs at 2.66 kHz from 200 mV (3.42 kHz on the schematic) against about
15 kHz, so no strobe comes from a 200 mV generator within 8 ms, and the model finds the strobe at the
detector's trip less 3 sigma too weak for 0.6 V on VINT at any voltage up to 300 mV. At ff_hot the CK
driver does not follow the ring at 150 mV, so the model starts only from 188 mV. Each open row is listed
in signoff/pending with its reason, its best figure and the attempts made. The planted faults (the DIS
gating device left out of the ring, and a missing contact on the booster's feedback gate) are caught by
disabled_no_clock and by LVS. Half the pump capacitance is not caught: it moves the model's time to
strobe from 1.09 to 1.76 ms at tt, inside the 5 ms row, and is listed as a miss.

## Set-up

The project needs `signoff`, the sign-off command installed on the machine, with ngspice, Magic, netgen,
SKY130A under $PDK_ROOT, GNU make and Python 3. The Makefile builds build/venv with the packages in
requirements.txt (numpy, scipy, pytest, matplotlib and klayout) on first use and puts it first on PATH,
then draws the GDS and extracts it. The two commands are:

```
make coldstart          # cold start at tt from a 200 mV generator step (VG=0.3 takes another voltage)
make test               # measurement tests, then signoff run on every configuration in signoff/
```

`make coldstart` prints the strobe time (strobe_ms), the oscillator periods to the strobe, the number of
strobes (strobe_count), VCP at the strobe, the pulse width, the CS droop, VINT 20 us and 100 us after the
pulse (vint_v, vint_hold_v), the mean generator current (iin_ua) and the charge that DIS takes from VINT
(dis_charge_pc), then the rows they are judged by. VG must be a number from 0.05 to 0.5 V. `.ci/run`
installs make and ngspice if they are missing, checks the other tools and runs `make test`.
`make crossed` runs each block's shortest bench at the crossed corners of sweeps/crossed.toml, outside CI.
`make sweep` (coldstart and booster over the generator voltage) and `make modelsweep` (the start-up model
at the three corners) write doc/sweep.csv and doc/model.csv, outside CI, and `make plots` draws the
datasheet's curves from them.

Only SIGNOFF PASS on the last line of `signoff run` is signed off. SIGNOFF OPEN means that every failure
is on the list of open items, signoff/pending, which CI prints. That list also holds every part of the
specification that is not built yet.

## Layout of the project

| Folder | Contents |
|---|---|
| circuits/ | One subcircuit a file, and truss.spice, the top level that the benches include |
| benches/ | Plain ngspice decks, and measure.py, which turns the waveforms a deck writes into figures |
| layout/ | truss_layout.py (draws the oscillator, booster and pump), merge_fingers.py (joins the extracted fingers), render.py (layout pictures), extract.toml (Magic's extraction for `make extract`) |
| signoff/ | truss.limits.toml (the specification's rows, locked), truss.toml (cells, benches, own rows, faults), one analog configuration for each drawn block, and pending |
| sweeps/ | crossed.toml, the crossed corners for `make crossed` |
| model/ | The start-up model (truss_model.py), its block decks and their drivers (drive.py for the ring, booster and pump, strobe.py for the SGU and switch, cells.py for the capacitors), the ngspice runner, and run_model.py, the command of the `model` and `agreement` benches |
| tests/ | Tests of the measurement, model and finger-merge code, and tests/faults/ with the planted faults |
| doc/ | datasheet.md with its plots, design-notes.md (device currents and every design failure), design_review.rst |

## Run time

Measured on this 8-core machine on 2026-12-20:

| Run | Wall time | CPU time |
|---|---|---|
| `make coldstart` (one coldstart run at tt, 0.2 V, on the drawn core, after `make extract`) | 2 min 36 s | 2 min 40 s |
| `.ci/run` on a clean clone with an empty HOME (all four configurations, corners, mismatch and faults), at commit e83183e | 38 min 12 s | 156.9 min (user 9,350 s, system 67 s) |
| `make modelsweep` (the start-up model at the three corners, 3 jobs) | 4 min 0 s | 7 min 18 s |

Of the CI run, signoff/truss.toml took about 21 minutes (spec 912 s, faults 348 s), and the pump's
configuration about 9 minutes (spec 542 s), most of it the run at tt, which simulates 100 ms for a settled
VCP. The model bench took 75 s at tt, 136 s at ss_cold and 64 s at ff_hot, and the agreement bench 113 s,
most of it its coldstart transient. The whole run is over the 30-minute aim. The
pump bench stops once the ring has run 2000 periods ahead of CK, which ends the ff_hot run, where CK does
not follow, after 8 ms of simulated time (the CI run before that stop took 52 min 42 s, 22 minutes of it in
that one run). Each ngspice run uses one thread. Magic extracts the oscillator as 796 MOSFET fingers and
the booster as 652, and a cold start on those netlists took more than ten times as long as on the
schematic, so `make extract` joins each MOSFET's parallel fingers into one device of m fingers before
simulation. The cold-start benches carry a step guard that holds the step short during the strobe pulse
and the inductor's transfer, which resolves VINT within 0.6% of a 0.1 us step limit.
