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
script (layout/truss_layout.py) that reads their sizes from the schematics, pass Magic's DRC and netgen's
LVS, and are simulated from their extracted netlists (capacitance only). The oscillator is folded into
rows of about 400 um, with the ring cells placed together. The SGU and the switch stay schematic. The macro needs no synthesised logic,
because the strobe logic is transistor-level in the VCP domain at about 0.55 V, so there is no OpenROAD
flow.

## Results

The figures below are from `signoff run` on each configuration within `.ci/run` on a clean clone on
2026-12-20 at commit c35315c, on the drawn core: the oscillator, booster and pump extracted by Magic
(capacitance only, each MOSFET's fingers joined by `make extract`), the SGU and switch schematic. The
schematic column is from `signoff sim signoff/truss.toml BENCH --schematic` on the same schematics, and
names its corner. Those runs simulate the drawn blocks' schematics, which carry no estimated wire loads
since the blocks were drawn. Rows at 0.2 to 0.4 V give the range over those generator voltages, and
"none" means that no strobe came in the run. The model column is the start-up model
(model/truss_model.py) in the same CI run: its `model` bench simulates the blocks at each corner on the
same netlists and prints the minimum start voltage and the time to strobe at 200 mV, and its
`agreement` bench compares that time, to the nominal trip, with a coldstart transient at tt.

| Row | Limit | tt | ss_cold | ff_hot | Model (tt, ss_cold, ff_hot) | Schematic | Status |
|---|---|---|---|---|---|---|---|
| strobe_time_typical (0.2 V) | 3 ms or less | 0.94 ms | | | 1.04 ms (to the trip plus 3 sigma) | 0.78 ms (tt) | met |
| strobe_time (0.2 V) | 5 ms or less | 0.94 ms | none | 0.20 ms | 1.04, 19.3, 0.22 ms | | open |
| strobe_periods (0.2 V) | 300 or fewer | 55 | none | 105 | | 57 (tt) | open |
| vint_after_strobe (0.2, 0.3, 0.4 V) | 0.6 to 1.95 V | 1.05 to 1.25 V | none, 1.00, 1.15 V | 1.11 to 1.23 V | | 1.04 to 1.25 V (tt) | open |
| vint_mismatch (0.2 V, 20 samples) | 0.6 to 1.95 V | 1.118 to 1.184 V on the strobe bench, whose CS starts precharged to 0.45 V and trips higher than a cold start, so a cold start under mismatch gives a lower VINT | | | 0.87 V (tt, VINT at the trip less 3 sigma) | | met |
| booster_ratio (0.15 V) | 1.6 or more | 1.79 | 1.85 | no clock | | 1.74, 1.84, no clock | open |
| booster_ratio_mismatch (0.15 V, 20 samples) | 1.6 or more | 1.735 to 1.817 | | | | | met |
| coldstart_current (0.2 V) | 6 uA or less | 0.91 uA | | | | 1.01 uA (tt) | met |
| disabled_current_typical (0.4 V) | 1 uA or less | 0.101 uA | | | | | met |
| disabled_current (0.4 V) | 3 uA or less | 0.101 uA | 0.009 uA | 1.48 uA | | | met |
| startup_ramp | 0.6 to 1.95 V | 1.05 V | none | none | | | open |
| vmin_model | 150 mV or less | | | | 129, above 300, 188 mV | | open |
| vmin_model_100 (stretch) | 100 mV or less | | | | 129 mV (tt) | | missed, stretch |
| model_agreement (0.2 V) | 25% or less | | | | 4.5% (tt, 0.898 against 0.940 ms) | | met |

The project's own rows, in signoff/truss.toml:

| Row | Limit | tt | ss_cold | ff_hot | Status |
|---|---|---|---|---|---|
| driver_swing (0.15, 0.2 V) | 0.9 or more | 0.55, 0.58 | 0.75, 0.82 | no clock, 0.58 | open |
| driver_edge (0.15, 0.2 V) | 0.1 or less | 1, 1 | 1, 1 | no clock, 1 | open |
| driver_swing_typical, driver_edge_typical (0.1 V) | as above | no clock | | | open |
| strobe_count (0.2, 0.3, 0.4 V) | exactly 1 | 1, 1, 1 | 0, 1, 1 | 1, 1, 1 | open |
| pulse_width | 2 us or more | 10.2 to 46 us | none, 153, 38.5 us | 4.67, 3.68, 2.47 us | open |
| cs_droop | 30 mV or less | 0.8 to 9.6 mV | none, 5.9, 5.1 mV | 16.6, 5.4, 5.2 mV | open |
| vint_hold | 0.6 V or more | 1.03 to 1.24 V | none, 1.00, 1.13 V | 1.02, 1.10, 1.14 V | open |
| dis_charge | 6 pC or less | 2.96 to 3.38 pC | none, 2.95, 3.34 pC | 2.56 to 2.80 pC | open |
| model_strobe_time (0.2 V, model) | 5 ms or less | 1.04 ms | 19.3 ms | 0.22 ms | open |
| vcp_strobe | 0.45 to 0.7 V | 0.529, 0.588, 0.684 V | none, 0.533, 0.635 V | 0.611, 0.612, 0.670 V | open |
| node_voltage | 1.95 V or less | 1.77 V | 1.79 V | 1.61 V | met |
| inductor_current (0.2 V) | 1.6 mA or more | 6.03 mA | none | 4.77 mA | open |
| inductor_current_mismatch (20 samples) | 1.6 mA or more | 4.77 to 6.50 mA | | | met |
| detector_trip | 0.45 to 0.7 V | 0.536 V | 0.514 V | 0.580 V | met |
| detector_trip_mismatch (20 samples) | 0.45 to 0.7 V | 0.473 to 0.586 V | | | met |
| disabled_vint_current (0.4 V) | 3 uA or less | 0.001 uA | 0.000001 uA | 0.171 uA | met |
| disabled_no_strobe (0.4 V) | no pulse | 0 | 0 | 0 | met |
| disabled_no_clock (0.4 V) | 2 edges or fewer | 0 | 0 | 0 | met |
| disabled_switch_hold (0.4 V) | 150 mV or less | 7 mV | 65 mV | 5 mV | met |

The driver rows read CK and CKB over the first ten CK periods after the generator step on the booster
bench (benches/measure.py): the lowest swing over VIN, and the slowest 10 to 90% edge as a share of its
period, where an edge that does not complete within its period reads 1.

Each drawn block also has its own configuration of kind analog, with its rows on that block alone and
its neighbours schematic as drive and load. The figures are extracted, from the same CI run:

| Configuration | DRC | LVS | Row | tt | ss_cold | ff_hot | Area |
|---|---|---|---|---|---|---|---|
| signoff/truss_ro.toml | clean | match | ring_frequency at 200 mV, 15 kHz or more | 63.7 kHz | 2.84 kHz | 558 kHz | 98,003 um2 |
| | | | driver_swing at 150 mV, 0.9 or more | 0.49 | no value (10 CK periods in the run) | no clock | |
| signoff/truss_booster.toml | clean | match | booster_ratio at 150 mV, 1.6 or more | 1.750 | 1.843 | no clock | 203,860 um2 |
| signoff/truss_pump.toml | clean | match | pump_voc at 150 mV, 0.9 V or more | 1.014 V | 0.989 V | no clock | 55,117 um2 |

At tt every locked row on transistors is met, and the model starts from 129 mV. The corners are not
closed. At ss_cold the oscillator runs at 2.84 kHz from 200 mV (3.42 kHz on the schematic) against about
15 kHz for the present pump, so no strobe comes from a 200 mV generator within 8 ms, and the model finds
the strobe at the detector's trip less 3 sigma too weak for 0.6 V on VINT at any voltage up to 300 mV.
The CK driver gives no clock at 150 mV with fast transistors, at 0 and 27 C as well as at ff_hot, so the
booster and a start from 150 mV fail at all three. Of these only ff_hot is among the corners that CI
runs, and there the model starts only from 188 mV. Two attempts at a driver whose gates swing beyond its
rails are recorded in the design notes, neither clocking at ff_hot, and the pump of Cp 4 pF that the
ss_cold strobe needs waits for that driver and for a detector that holds its trip on the faster ramps (a
slope limiter tried for it was not kept). Each open row is listed in signoff/pending with its reason, its
best figure and the attempts made. The planted faults (the DIS gating device left out of the ring, and a
missing contact on the booster's feedback gate) are caught by disabled_no_clock and by LVS. Half the pump
capacitance is not caught: the model's time to strobe stays inside the 5 ms row at tt and ff_hot and the
row already fails at ss_cold, and it is listed as a miss.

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
| layout/ | truss_layout.py (draws the oscillator, booster and pump from their schematics), merge_fingers.py (joins the extracted fingers), render.py (layout pictures), extract.toml (Magic's extraction for `make extract`) |
| signoff/ | truss.limits.toml (the specification's rows, locked), truss.toml (cells, benches, own rows, faults), one analog configuration for each drawn block, and pending |
| sweeps/ | crossed.toml, the crossed corners for `make crossed` |
| model/ | The start-up model (truss_model.py), its block decks and their drivers (drive.py for the ring, booster and pump, strobe.py for the SGU and switch, cells.py for the capacitors), the ngspice runner, and run_model.py, the command of the `model` and `agreement` benches |
| tests/ | Tests of the measurement, model, layout netlist reader and finger-merge code, and tests/faults/ with the planted faults |
| doc/ | datasheet.md with its plots, design-notes.md (device currents and every design failure), design_review.rst |

## Run time

Measured on this 8-core machine on 2026-12-20:

| Run | Wall time | CPU time |
|---|---|---|
| `make coldstart` (`make extract`, then one coldstart run at tt, 0.2 V, on the drawn core) | 2 min 23 s | 2 min 38 s |
| `.ci/run` on a clean clone with an empty HOME (all four configurations, corners, mismatch and faults), at commit c35315c | 27 min 40 s | 142.0 min (user 8,456 s, system 65 s), 5.1 busy cores |
| `make modelsweep` (the start-up model at the three corners, 3 jobs), at commit 512358a | 4 min 0 s | 7 min 18 s |

Of the CI run, signoff/truss.toml took about 21 minutes (spec 843 s, faults 377 s), and the three
analog configurations about 3 minutes each (spec 120 s for the booster, 101 s for the pump, 111 s for the
oscillator). The whole run meets the 30-minute aim. A clean-clone run of the same benches at commit
37c09d9, on the machine while other simulations ran, took 36 min 18 s and 193.3 CPU minutes. The longest
single runs, by their folders' times with eight runs side by side, were:

| Run | Wall time | What it simulates |
|---|---|---|
| coldstart at ff_hot, 0.4 V | 7.2 min | the cold start, which strobes at 8 us and then ends at its 80,000-point limit at 2.37 of its 8 ms, the solver keeping short steps after the strobe |
| disabled at ss_cold and at tt, 0.4 V | 4.2 and 3.9 min | DIS asserted from the start, with the main converter switching SW from 1.6 ms |
| model at ss_cold | 2.5 min | block decks at four generator voltages, then the model |
| agreement at tt | 2.1 min | its coldstart transient |

One run is therefore over the 5 minutes that the plan allows one run. The pump bench now stops on a
settling test counted in CK periods instead of simulating 100 ms (its configuration took 9 minutes
before, under 3 now), and the booster bench stops once the ring has run 300 periods ahead of a CK that
does not follow (about 10 minutes before at ff_hot and 150 mV, 100 s of CPU now). The booster bench
also runs at 0.2 V on every corner and at 0.1 V at tt for the driver rows, and the ring bench at 150 mV
for the oscillator's driver row. Each ngspice run uses one thread. Magic extracts the oscillator as several hundred MOSFET fingers,
and a cold start on the raw netlist took more than ten times as long as on the schematic, so
`make extract` joins each MOSFET's parallel fingers into one device of m fingers before simulation. The
cold-start benches carry a step guard that holds the step short during the strobe pulse and the
inductor's transfer, which resolves VINT within 0.6% of a 0.1 us step limit.
