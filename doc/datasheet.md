# Truss datasheet

Truss starts the chip's inductive boost converter from a skin-worn thermoelectric generator with no battery.
A ring oscillator of Schmitt-trigger cells, a Schmitt-trigger clock booster and a four-stage dual-branch
charge pump run from the generator and charge CS to VCP. When VCP reaches the detector's trip, the strobe
generation unit (SGU) stops the oscillator and fires one bootstrapped pulse on the low-side switch MN0,
which loads the off-chip 82 uH inductor. At the pulse end the inductor empties through MP1 into CINT,
which becomes VINT, the first supply of the main converter. Its main figure is the lowest generator
voltage from which it starts, which comes from the start-up model because cold-start transients at 0.1 to
0.15 V are too slow for CI.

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

The macro needs no synthesised logic. The SGU's strobe logic is transistor-level in the VCP domain at
about 0.55 V, below where the kit's standard cells are characterised, so there is no OpenROAD flow.

## Pins

| Pin | Direction | Description |
|---|---|---|
| VIN | supply | Generator, 0.1 to 0.4 V behind 5 ohm |
| VSS | supply | Generator return and substrate |
| SW | inout | Inductor node, MN0 drain and MP1 source |
| VINT | output | CINT (150 pF at tt), the main converter's first supply |
| DIS | input | VINT-domain disable. No effect at 0.4 V or less at tt, ss_cold and ff_hot. The threshold is a leakage ratio of nfets, so it follows temperature and the nfet corner, and at 0 C with typical or fast transistors it falls below 0.4 V. Stops the oscillator and holds VPULSE low at 0.6 V or more. A weak pull-down holds it low when open |

## Operating conditions

| Condition | Value |
|---|---|
| Generator voltage | 0.1 to 0.4 V, behind 5 ohm. The macro starts from its minimum start voltage below; from lower voltages it waits (at tt from 0.1 V the ring runs but CK does not follow) |
| Inductor | 82 uH, 1 ohm, between the generator and SW, off the macro |
| Temperature | 0 to 70 C |
| Corners | tt at 27 C; ss_cold at 0 C with res and cap high; ff_hot at 70 C with res and cap low |

## Electrical characteristics

Min, typical and max are taken over the three corners, and the corner of each extreme is named. The
source says where a figure comes from:

- extracted: ngspice on the drawn oscillator, booster and pump as Magic extracts them (capacitance only),
  with the SGU and switch schematic, in the clean-clone CI run of 2026-12-20 at commit c35315c (`signoff run
  signoff/truss.toml` and the blocks' own configurations, recorded in the README);
- model: the start-up model on block figures that its bench simulates on the same netlists, in the same
  CI run (`model` and `agreement` benches);
- schematic: `signoff sim signoff/truss.toml BENCH --corner tt --schematic` of 2026-12-20.

"none" means that no strobe came in the run, and "no clock" that the CK driver did not follow the ring.

| Parameter | Conditions | Min | Typ (tt) | Max | Unit | Source |
|---|---|---|---|---|---|---|
| Minimum start voltage | strobe at the trip plus 3 sigma less half the ripple, VINT at the trip less 3 sigma of 0.6 V or more | 129 (tt) | 129 | above 300 (ss_cold) | mV | model |
| Time to strobe | 200 mV step | 0.20 (ff_hot) | 0.94 | none in 8 ms (ss_cold) | ms | extracted |
| Time to strobe | 200 mV, to the trip plus 3 sigma less half the ripple | 0.22 (ff_hot) | 1.04 | 19.3 (ss_cold) | ms | model |
| Time to strobe | 200 mV step | | 0.78 | | ms | schematic |
| Model against transistors | 200 mV, nominal trip | | 4.5 | | % | model and extracted |
| Oscillator periods to strobe | 200 mV step | 55 (tt) | 55 | 105 (ff_hot), none (ss_cold) | periods | extracted |
| VINT after the strobe | 0.2 to 0.4 V | 1.00 (ss_cold, 0.3 V) | 1.05 to 1.25 | 1.25 (tt, 0.4 V) | V | extracted |
| VINT after the strobe, 20 samples | 200 mV, strobe bench with CS precharged to 0.45 V, which trips higher than a cold start, so a cold start under mismatch gives a lower VINT | 1.118 | | 1.184 | V | extracted, tt |
| VINT after the strobe at the trip less 3 sigma | 200 mV | | 0.87 | | V | model |
| Mean generator current to the strobe | 200 mV | | 0.91 | | uA | extracted |
| Generator current, DIS asserted | 0.4 V | 0.009 (ss_cold) | 0.101 | 1.48 (ff_hot) | uA | extracted |
| VINT current, DIS asserted | 0.4 V | 0.000001 (ss_cold) | 0.001 | 0.171 (ff_hot) | uA | extracted |
| Ring frequency | 200 mV | 2.84 (ss_cold) | 63.7 | 558 (ff_hot) | kHz | extracted |
| CK swing over VIN, first ten periods | 150 mV, into the booster | 0.55 (tt) | 0.55 | 0.75 (ss_cold), no clock at ff_hot | | extracted |
| Booster ratio | 150 mV | 1.79 (tt) | 1.79 | 1.85 (ss_cold); no clock at ff_hot, nor with fast transistors at 0 and 27 C | | extracted |
| Pump open-circuit voltage | 150 mV, CS only | 0.989 (ss_cold) | 1.014 | no clock at ff_hot | V | extracted |
| Detector trip | slow VCP ramp | 0.514 (ss_cold) | 0.536 | 0.580 (ff_hot) | V | extracted |
| Detector trip spread, untrimmed (1 sigma, 12 seeds) | slow VCP ramp | 26.6 (ff_hot) | 32.2 | 40.5 (ss_cold) | mV | model |
| Pulse width | 0.2 to 0.4 V | 2.47 (ff_hot, 0.4 V) | 10.2 to 46 | 153 (ss_cold, 0.3 V) | us | extracted |
| CS droop over the pulse | 0.2 to 0.4 V | 0.8 (tt, 0.3 V) | 0.8 to 9.6 | 16.6 (ff_hot, 0.2 V) | mV | extracted |
| Inductor current at the pulse end | 200 mV, strobe bench | 4.77 (ff_hot) | 6.03 | none (ss_cold) | mA | extracted |
| Highest of VCP, SW and VINT | cold start | 1.61 (ff_hot) | 1.77 | 1.79 (ss_cold) | V | extracted |

## Start-up model

The model (model/truss_model.py) charges CS from the pump and takes the strobe's energy into CINT:

- CS dV/dt = (Voc - V)/Rout - Iload(V), from 0 V at the ring's first CK edge until VCP reaches the trip
  plus 3 sigma of the untrimmed detector spread, less half the ripple on VCP. The capacitance on VCP
  holds CS, its wiring, the SGU's and N Cp for the pump's ladder. Voc and Rout are the line through the pump's current into
  VCP held at 0.25 and 0.6 V, and Rout is reported with its correction over N / (f Cp).
- L I^2/2 = CINT V^2/2 + (Vd - VIN) CINT V, with I and MP1's drop Vd from the switch driven at the VPULSE
  that the SGU makes at the trip less 3 sigma. VINT goes no higher than the strongest strobe leaves it,
  because the SW limiter takes the rest.
- A start is good when the strobe comes and VINT is 0.6 V or more. The search tries 200, 150 and 100 mV
  and one more voltage, and interpolates the margin between the pair that brackets the start.

Its parameters at 200 mV, from the model bench in the same CI run:

| Parameter | tt | ss_cold | ff_hot | Unit |
|---|---|---|---|---|
| Ring frequency | 63.6 | 2.87 | 555 | kHz |
| Booster ratio (peak-to-peak) | 1.97 | 2.08 | 1.92 | |
| Cp (each of 8) | 0.98 | 1.10 | 0.87 | pF |
| Capacitance on VCP (CS, wiring, SGU, ladder N Cp) | 30.8 | 31.9 | 27.6 | pF |
| Ring start, step to the first CK edge | 0.105 | 1.37 | 0.015 | ms |
| Pump line: Voc, Rout | 11.4 V, 533 Mohm | 2.58 V, 1994 Mohm | 6.5 V, 67 Mohm | |
| Rout over N / (f Cp) | 8.3 | 1.6 | 8.0 | |
| Ripple on VCP | 4.0 | 3.6 | 4.1 | mV |
| SGU draw at 0.4 V | 0.05 | 0.003 | 2.6 | nA |
| Detector trip, spread | 0.536, 32 mV | 0.514, 40 mV | 0.583, 27 mV | V |
| VPULSE and inductor current at the trip less 3 sigma | 0.81 V, 1.66 mA | 0.73 V, 0.33 mA | 0.90 V, 3.34 mA | |
| VINT at the trip less 3 sigma | 0.87 | 0.08 | 1.13 | V |

The pump's switches run in weak inversion and deliver nearly the same charge each period up to a VCP
far above the trip, so the line's intercept is several volts. It describes what CS sees below the trip,
not the open-circuit voltage, which the pump bench gives.

## Curves

![Cold start at tt](coldstart_tt.png)

The cold start at tt from a 200 mV step, extracted. VCP climbs until the detector trips near 0.53 V and
the ring stops. The bootstrapped VPULSE fires one pulse of about 46 us, and VINT is 1.05 V 20 us after the
pulse ends. The plot is drawn by doc/plots.py (`make coldstart`, then `make plots`).

![Time to strobe and VINT against generator voltage](strobe_vs_vin.png)

![Booster ratio against generator voltage](booster_vs_vin.png)

These two are drawn by doc/plots.py (`make plots`) from doc/sweep.csv, which `make sweep` (doc/sweep.py)
collects from coldstart and booster runs on the extracted core at the three corners. The sweep runs
outside CI, and the CSV records its date and commit. The sweep in the CSV (commit c010fe3, the folded
oscillator) ran the make target's commands with its six bench and corner groups side by side, which
changes nothing in the runs. At tt from 150 mV the strobe comes at 5.68 ms, and at ss_cold the first
strobe comes from 250 mV (3.52 ms).

![Minimum start voltage per corner](vmin_corners.png)

The model's minimum start voltage per corner, from doc/model.csv (`make modelsweep`, model/collect.py), beside the reference design's Table 4
("An integrated cold-start circuit with a Schmitt-trigger clock booster for thermoelectric energy
harvesting", Section 7, Table 4). The reference figures are nominal simulations with no mismatch, while
ours take 3 sigma of the untrimmed detector spread against the start.

## Blocks

| Cell | Contents | Main sizes |
|---|---|---|
| truss_ro (drawn) | Five Schmitt-trigger ring cells with 30/0.5 um pull-downs in an isolated p-well, one gated by STOP, two tap cells, five bootstrapped driver stages, a DX-gated supply header and the DIS threshold circuit | final stage 460 um pfet, 1380 um nfet, 60 um MIM per phase |
| truss_booster (drawn) | Two flying capacitors, a cross-coupled precharge pair with gate-tied bodies and two Schmitt output cells whose feedback devices cut the reverse leakage path | CF 90 pF each, precharge 3 mm at L 0.35 um |
| truss_pump (drawn) | Four cross-coupled dual-branch stages with gate-tied nfet bodies, and CS | Cp 1 pF, nfets 10/0.5 um, pfets 4/0.5 um, CS 22 pF |
| truss_sgu | Capacitive-divider detector with an nfet comparison pair (trip 3 n Vt ln 170), squaring stage with hysteresis, thyristor-latch delay, NOR strobe and a bootstrapped VPULSE driver, all from VCP | CDEL 2.2 pF, CBOOT 1.2 pF |
| truss_switch | MN0, MP1 with a switched well, three-diode SW limiter, DIS hold-off on VPULSE gated by an inverter from DIS, a turn-off nfet that pulls VPULSE down once SW rises, CINT | MN0 50 um, MP1 1000/2 um, CINT 150 pF |

## Layout

The pictures are drawn by layout/render.py (`make pictures`) from the GDS that layout/truss_layout.py
writes.

| Block | Area | Picture |
|---|---|---|
| truss_ro | 400 x 245 um | ![truss_ro](truss_ro.png) |
| truss_booster | 530 x 384 um | ![truss_booster](truss_booster.png) |
| truss_pump | 55,117 um2 | ![truss_pump](truss_pump.png) |

## Open items

Every row not met is listed with its reason in signoff/pending. The corners are not closed: at ss_cold
the oscillator is too slow for a strobe within 5 ms from 200 mV and the weakest strobe is too weak for
0.6 V, and the CK driver gives no clock at 150 mV with fast transistors, at 0 and 27 C as well as at
ff_hot. Only ff_hot of these is among the corners that CI runs. The CK driver's gates swing only
from 0 to VIN, so CK and CKB reach 0.55 to 0.82 of VIN in the first ten periods where it runs (driver
rows on the booster bench). A pump of Cp 4 pF, which the ss_cold strobe needs, waits for a driver whose
gates swing beyond its rails and for a detector that holds its trip on the faster VCP ramps it brings.
