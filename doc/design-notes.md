# Truss design notes

## Devices

The devices bench (benches/devices.sp, run by `signoff sim signoff/truss.toml devices --corner CORNER`)
biases one device of each kind at 150 and 200 mV and prints its current per um of width. The figures below
are that bench's, on single devices (W = 10 um, one finger), in nA per um, at |Vgs| = |Vds| unless marked off.

| Device | tt 150 mV | tt 200 mV | ss_cold 150 mV | ss_cold 200 mV | ff_hot 150 mV | ff_hot 200 mV |
|---|---|---|---|---|---|---|
| nfet_01v8_lvt L 0.15 | 0.037 | 0.14 | 0.0018 | 0.008 | 0.98 | 3.1 |
| nfet_01v8_lvt L 0.5 | 0.039 | 0.17 | 0.0042 | 0.021 | 0.46 | 1.6 |
| nfet_01v8_lvt L 0.35, body at the supply | 0.10 | 0.58 | 0.011 | 0.080 | 1.09 | 4.8 |
| pfet_01v8_lvt L 0.35, well at source | 6.7 | 23 | 0.072 | 0.36 | 225 | 500 |
| pfet_01v8_lvt L 0.35, well at VSS | 14 | 56 | 0.22 | 1.45 | 345 | 800 |
| pfet_01v8_lvt L 0.5 | 0.60 | 2.3 | 0.0056 | 0.028 | 35 | 89 |
| pfet_01v8_lvt L 1 | 0.12 | 0.43 | 0.0013 | 0.006 | 6.4 | 16.5 |
| pfet_01v8_lvt L 0.35, off (Vgs = 0) | 0.16 | 0.19 | 0.0008 | 0.001 | 18.7 | 22 |
| nfet_01v8_lvt L 0.5, off (Vgs = 0) | 0.0006 | 0.0006 | 0.00005 | 0.00006 | 0.011 | 0.012 |

The plan assumed that the pfet is the weak device at low voltage. On this kit it is the other way round:

- An on pfet_01v8_lvt at L = 0.35 um carries 20 to 300 times the current of an on nfet_01v8_lvt of the same
  width, and an off pfet of equal width leaks about as much as an on nfet at tt.
- The nfet pull-down therefore sets every delay, and every gate needs W_n of tens of times W_p.
- From tt to ss_cold at 200 mV the nfet loses 8 (L = 0.5 um) to 17 times (L = 0.15 um) its current, the pfet
  about 60 times.
- pfet_01v8_lvt loses about ten times its current from L = 0.35 to 0.5 um, where the model changes bin.
- Tying an nfet's body to VIN (forward body bias) gives about four times the current. It needs an isolated
  p-well in layout.

At the strobe level MN0 carries, per um at Vgs = 0.55 V and Vds = 0.19 V: 0.55 (tt), 0.11 (ss_cold) and
2.7 uA (ff_hot) at L = 0.15 um, and 1.2, 0.52 and 2.6 uA at L = 0.5 um.

## Design failures

Each entry gives what was seen, its cause and the fix. All were seen on the schematic at the corner named,
in ngspice through `signoff sim`. Entries that name a project bench (coldstart, booster, strobe, detector,
disabled) come from that bench; the others come from block testbenches used while each block was first
designed, which are not kept in the project.

### Ring oscillator

- **Plain inverter rings stuck at their DC point** at ss_cold and ff_hot. Stage gain at 150 to 200 mV was too
  low with the nfet so much weaker than the pfet. The delay cell became a Schmitt trigger on the pull-up side
  (two pfets in series with a feedback pfet) over a single nfet with forward body bias, because stacking the
  weak nfet would halve the slowest edge.
- **The ring ran at about 120 kHz unloaded and the driver could not follow**, so CK stayed static. A 5 by
  5 um MIM on each ring node sets the period.
- **The first disabled run drew 20 uA at ff_hot and 0.4 V**, through the off pfets of the driver stages that
  rest low. A header gated by DX cuts them. Its 3.5 pF gate then coupled the VIN step onto DX, which a
  30 pF MIM on DX fixed.
- **Driver nfets with their well at VIN draw about 7.7 nA per um of junction current at 0.4 V, ff_hot.** The
  driver nfets sit in their own p-well, which DX releases once the ring is disabled.
- **The DIS threshold moved from 0.3 V (ss_cold) to above 0.7 V (ff_hot)** with a short-channel leakage
  source, and never switched with a matched source in the substrate because of body effect. A matched long
  source in its own p-well works, and removing a VIN-gated pull-down on DX made the threshold independent of
  VIN.

- **The ring rested at its DC point at ff_hot 150 mV**, even with plain inverters, because the pfet
  outran the L = 0.35 um nfet by a ratio that changed 23 times over the corners. The delay cell's pfets now
  have their n-well on VSS and the pull-down is one 150 um nfet at L = 0.15 um, whose current follows the
  pfet's over the corners far better. The ring now starts from rest at 150 mV at every corner and at 100 mV
  at tt.
- **Ring nfets with their p-well at VIN drew 2.57 uA at ff_hot and 0.4 V with DIS asserted**, through the
  forward-biased junctions. Their body is now on VSS (0.97 uA).
- **The feedback pfet held the ring's high level at 0.18 V at ff_hot and 200 mV** through its leakage. It is
  now L = 1 um.
- **A small tap stage (50 um nfet) switched too high at ff_hot 150 mV.** Three full delay cells replaced it;
  the even count keeps CK high and CKB low when the ring stops.
- **Driver tapers with nfet-to-pfet width ratios of 100 to 300** let CK toggle at ff_hot 150 mV but dropped
  the booster ratio at tt to 1.53 to 1.62, and stacked pfets with feedback in every driver stage gave 1.54.
  Neither was kept, so the driver still does not follow the ring at ff_hot 150 mV (listed in signoff/pending).

### Clock booster and pump

- **Precharge too weak (ratio 1.31).** With their body at VSS the precharge nfets left the flying plates far
  below VIN, because VIN of gate drive under reverse body bias gives almost no current. Their body is tied to
  the gate and they are 1 mm wide at L = 0.15 um.
- **The two output cells latched (ratio 0.86 at tt)** with both Schmitt inputs taken from the opposite output.
  The nfet inputs now come from the opposite flying plate, which always flips with the clock.
- **P0 leaked from the flying plate while it recharged (ratio 1.50 at ff_hot)** with P0 gated by CKB. P0 is
  now gated by the opposite output, which holds it hard off.
- **A pfet precharge assist drained the plate into VIN at each edge (ratio 1.45).** It was removed.
- **Pump open-circuit voltage of 0.56 V at ff_hot, 150 mV**, with 40 um, L = 0.15 nfets and short pfets.
  Node parasitics and pfets conducting backwards while both clocks are low at each edge cost the charge.
  Nfets of 10/0.5 um and pfets of 2/1 um give 0.91 V, at the cost of 25 rather than 24 periods to the trip.

- **Booster ratio of 1.575 on one of 20 mismatch samples at tt** (1.69 nominal). CF went from 45 to 54 pF,
  twelve times the per-phase pump load, which gave 1.72 nominal and 1.605 on the weakest sample.

### Strobe generation unit and switch

- **A 6T Schmitt trigger stalled VCP below the trip.** Its feedback path drew several nA from VCP while the
  detector output moved slowly, more than the pump supplies. A long-L inverter that switches in an 8x copy of
  the sensing nfet replaced it.
- **The thyristor latch fired at power-up and STOP followed VCP**, which stopped the ring at VCP of about
  0.2 V in the first integrated cold start. CDEL on VSS could not follow VCP through a subthreshold pfet, so
  M6 turned on. CDEL now hangs from VCP.
- **A pfet across the upper detector diode leaked more than the reference at ff_hot** and moved the trip to
  0.32 V. An nfet gated by the squared output replaced it.
- **CS droop of 60 to 82 mV at tt with CS = 15 pF.** MN0's gate took about 1.2 pC at the trip and the final
  buffer pfet (16/4 um) another few hundred fC. MN0 is now L = 0.15 um, which gives the least gate charge per
  mA on this kit, the final buffer pfet is 8/2 um, and CS is 22 pF.
- **False trip at VCP = 0.45 V with a 0.4 V generator**, where VCP rises at about 35 mV/us. The sense node is
  pulled up by tens of pA and lagged VCP, so the squaring stage fired early. A small MIM from sense to VCP
  carries it along.
- **STOP released the ring after the pulse and a second strobe followed.** When the squared output fell, M5
  recharged CDEL and reset the latch. M5 is now gated by STOP, so the fired latch holds.
- **The trip moved to 1.2 V at 0.4 V** once sense was held up, because the level node lagged behind the long
  diodes. A feed-forward MIM on the level node brought it to about 0.8 V. The trip now depends on the ramp
  rate (0.61 V at 0.3 V, about 0.7 V at 0.2 V, 0.8 V at 0.4 V, all at tt).
- **Pulse of 1.3 us at a 0.8 V trip**, because the timing stack is much stronger there. CDEL went from 0.25
  to 0.5 pF.
- **The DIS hold-off nfet let VPULSE reach 300 mV** while the main converter switched SW, and 20 pulses were
  counted in the disabled bench. It is now 5/0.15 um, which holds VPULSE near 15 to 30 mV at tt and ff_hot.
  At ss_cold, where DIS is only 0.6 V, VPULSE still reaches 325 mV (listed in signoff/pending).
- **VINT of 0.48 V at 0.3 V** with MN0 at 240 um. The lower trip at that ramp rate left MN0 only 0.7 mA.
  MN0 went to 480 um (0.71 V there) and, once the trip was lowered, to 680 um, at the cost of droop
  (44 mV at 0.2 V, listed in signoff/pending).
- **Detector trip above 0.7 V on 3 of 20 mismatch samples at tt** (0.673 to 0.709 V). The sensing nfet was
  doubled to 2.52/4 um, which moved the trip to 0.668 V at tt and 0.644 to 0.683 V over the samples.
- **SW reached 2.0 V at 0.4 V, tt**, above the 1.95 V rating, because the fast VCP ramp trips near 0.8 V and
  MN0 then carries more current than the limiter was sized for. Body effect lifted the upper limiter diodes.
  Their bodies now sit at their sources (isolated p-wells), which holds SW at 1.86 V.

### Simulation

- **VINT after the strobe depended on the time step.** With trapezoidal integration and a 2 us step limit the
  same circuit gave VINT of 0.27 V, 0.79 V at 0.5 us and 1.16 V at 0.2 us, because the inductor's energy is
  handed to CINT within about 200 ns of the VPULSE fall. Gear integration alone held one case (1.251 V at
  2 us against 1.250 V at 0.1 us on the strobe bench) but still stepped across the fall in another (coldstart
  at 0.3 V: 0.28 V at 2 us against 0.49 V at 0.1 us). Every bench now uses Gear integration with reltol
  tightened to 1e-4, which gave 0.48 V there, within 2% of the 0.1 us run, at half its CPU time.
- **The ff_hot cold starts ran for more than 20 minutes each** with no strobe, simulating 8 ms of a ring near
  1.5 MHz. The coldstart and ramp benches now stop a run once CK has travelled 1000 periods' worth, past the
  300 periods that strobe_periods allows, and the booster bench once it has 60, more than the 21 it measures.
  CK's travel overstates its periods about twice (25 counted for 12 real at tt, 150 mV) because of edge ringing.
- **The booster ratio read 0.21 at tt** from levels taken just before each CK edge, because the 150 mV edges
  last about a tenth of the period and the reading fell on the edge. The ratio now takes each clock's swing as
  its 90th less its 10th percentile over the ten periods, which ignores edge spikes and slow edges alike.

- **The drive deck's period counter jumped 47 periods in one step** at tt and 0.2 V, where the solver cut its
  step 81 us into the run. It integrated abs(ddt()) of ring node R1, so the first segment ended before the
  booster was up and the pump read 0.96 nA at a held VCP of 0.55 V where the settled figure is 19 nA. The
  counter now integrates the slope of a 10 ns lag of R1, which is computed from the two node voltages.
- **Stepping the held VCP with an altered source stopped the solver** at ss_cold and 0.2 V ("Too many
  iterations without convergence"). The hold now follows a 1 us lag of the altered source.
- **ngspice reports each pause at a stop condition as a doAnalyses line.** It is usually "pause requested",
  but at ss_cold from 0.1 V a pause that fell on a step being cut reported "Too many iterations without
  convergence", and the run went on normally at resume. The block-deck runner (model/ngspice.py) took any
  doAnalyses line for a failure. It now lets through the one line that follows each stop condition met.
- **The pump's output current is not a straight line in VCP.** On the extracted blocks at tt and 0.2 V the
  pump gives 19.8 nA into 0.25 V, 19.2 nA into 0.55 V, 17.9 nA into 0.85 V and 13.0 nA into 1.05 V. The
  switches run in weak inversion and carry nearly the same charge per period until few stage drops are left.
  A line through 0.25 and 0.55 V gives an open-circuit voltage near 11 V there, and 5 V at 150 mV where the
  pump bench reads 1.02 V. The line only holds below the detector trip, and its slope rests on a current
  difference of 3 to 6%, which moves by a third between runs with segments of different length.

## Design failures at the corners

The first cut met every row at tt and missed most of them at ss_cold and ff_hot. The entries below come
from the second pass, which sized every block for the corners. Unless a project bench is named, a figure
comes from a scratch testbench of the block at the corner named, on the schematic, and that bench is not
kept in the project.

### Strobe generation unit and switch

- **The detector's trip had no threshold term to keep, so the strobe was made strong at the lowest trip
  instead.** The trip is now 3 n Vt ln(170), from an nfet pair in one isolated p-well (M1 at 2/3 VCP
  against M2, 170 times wider, at 1/3 VCP). A 1:1 pfet mirror only copies M2's current, so no pfet
  leakage is compared with an nfet leakage. The trip is about 0.55 V at every corner, and at ss_cold the
  weakest of 20 samples tripped at 0.503 V, where MN0 carries only 0.03 uA per um at L = 0.15 um. VPULSE
  is therefore bootstrapped: a 1.2 pF MIM charges to VCP while VCP rises and is stacked on VCP at the
  strobe, so VPULSE reaches about 1.7 VCP (0.95 V on that sample) and a 50 um MN0 carries 2.6 mA.
- **Short pfets out-leaked the nfets that hold their nodes at ff_hot during power-up.** With L of 0.35
  to 1 um the latch half-fired at VCP of 0.2 to 0.33 V, the SGU drew 400 nA at 0.5 V and STOP sat above
  VCP/2 (the detector bench read a trip of 0.02 V). Every pfet that is off while VCP rises is now L = 4
  or 8 um, M6 has a header gated by detb, and the STOP inverter is 1:20.
- **Off-device references fell under ngspice's gmin at ss_cold.** A Vgs = 0 nfet carries 0.03 pA per um
  there, below the 1 pS that ngspice puts across each junction. Every balanced current is now biased from
  a divider tap.
- **Leakage-driven nodes lagged fast ramps.** A 1:15 mirror gate of about 100 fF could not settle on pA
  currents and the trip came early (0.27 to 0.33 V), and a ten-device M1 stack hid its conduction behind
  gate displacement current (0.71 V at 42 mV/us). The taps are now set by 0.8 pF MIMs at every ramp rate,
  M1 is one small device and the mirror is 1:1.
- **A ramp-current tail that was too large collapsed the pair's common source** to 30 mV and tripped
  early (0.42 V at tt, 3 mV/us). The pair sits at 1/3 and 2/3 VCP with a 0.29 pF ramp MIM.
- **The trip still moves with the ramp rate.** On the detector bench's fast ramps (12 and 42 mV/us) it
  reaches 0.66 and 0.75 V at tt, 0.74 and 0.82 V at ss_cold. Three schemes were tried: no ramp current
  (0.3 V late at 42 mV/us), a ramp-current tail of 50 to 400 fF (early or late by up to 0.15 V with the
  corner) and a wide middle diode with a two-stage comparator (0.27 V late at 3 mV/us). The cold starts'
  own rates stay inside the window (vcp_strobe), with about 40 mV to spare at 0.4 V.
- **CDEL hung from VCP cost CDEL times VCP of CS charge when the latch fired.** CDEL (0.45 pF) now sits on
  VSS, which the detb header on M6 makes safe at power-up.
- **The pulse end was slow at ss_cold.** A weak latch and a slow G1 spread the VPULSE fall over about
  0.3 us, and VINT was 0.61 V from 2.7 mA. A stronger M6 and M7, a smaller CDEL and a faster G1 give
  0.90 to 1.06 V.
- **The bootstrap bled back into VCP at ff_hot** through a 0.35 um precharge pfet (VPULSE only 0.77 V).
  It is 0.42/4 um.
- **The DIS hold-off nfet fought the bootstrap's pass pfet.** A 30/0.15 um hold-off at DIS = 0.4 V
  out-pulled the pass pfet and no strobe came at ff_hot from 0.4 V. The hold-off is now 10/0.5 um,
  driven by an inverter powered from DIS whose input is VPULSE, so it is cut off during any strobe. With
  DIS at 0.6 V on ss_cold it holds VPULSE to 48 mV while SW switches (176 mV with the 5/0.15 um device).
- **The SW limiter at L = 0.15 um leaked 3.55 uA at ff_hot and 0.4 V** (disabled bench), and at 2 mm
  could not hold 1.95 V at ss_cold with 11 to 13 mA. Its diodes are 2.5 mm at L = 0.5 um and MN0 was
  halved.
- **VINT of 0.30 V from 2.41 mA at sf_cold** (strobe bench, `make crossed`). The kit's sf corner moves
  nfet_01v8_lvt's threshold down by 27 mV and pfet_01v8_lvt's magnitude up by 149 mV, with 5% more and
  10% less mobility, so sf is a fast-nfet, slow-pfet corner. The SGU ends the pulse through pfets, and
  VPULSE took about 0.9 us to fall from 0.82 to 0.5 V. MN0 stayed in saturation while SW rose and took
  most of the inductor's energy, and MP1, a slow pfet there, carried only 0.2 mA at 0.64 V. An nfet
  from VPULSE to VSS gated by SW (xoff) now turns MN0 off as soon as SW rises, which gives 0.68 V from
  2.34 mA.
- **The turn-off nfet's leakage lowered the bootstrap at sf.** There VPULSE is driven through slow pfets
  with an impedance of tens of megohms and took about 100 us to rise. With SW resting at VIN, a 0.42/1 um
  xoff cut il_ma at sf_cold from 2.41 to 2.15 mA. At 0.42/4 um it gives 2.34 mA and the same VINT, while
  0.42/8 um turned MN0 off too slowly (VINT 0.65 V).
- **xoff's gate couples SW's edges into VPULSE.** In the disabled bench at ss_cold and 0.4 V the VPULSE
  peak rose from 48 to 65 mV on the main converter's SW edges (48 mV with xoff's gate on VSS). A stack of
  a 0.42/0.5 um nfet at VPULSE over the 0.42/4 um one gave 67 mV, so it was not kept.
- **MP1 and the limiter bound VINT at sf_cold to about 0.7 V.** Once MN0 snaps off, SW rises to the
  limiter's knee (1.3 V with fast nfets at 0 C), which took 38 pC, and MP1 drops 0.77 to 0.84 V while it
  carries 0.8 to 1.6 mA. At 0.6 V, 1 mm of MP1 carries 13 uA at sf_cold, 36 uA at ss_cold and 0.26 mA
  at tt. On the strobe bench at sf_cold with the 0.42/1 um xoff, MP1 at L = 1 um gave 0.73 V but leaks
  0.51 uA at ff_hot (0.14 uA at L = 2 um) against the 0.2 uA budget, so it was not kept. A
  diode-connected nfet_01v8_lvt of 1 mm at L = 0.5 um beside MP1, body on VSS, gave 0.81 V and leaks only
  2 nA at ff_hot (VINT 1.8 V, SW 0.4 V), but it changes the rectifier that the specification names, so
  it was not added.
- **The coldstart bench can still step across the pulse end.** With its 2 us step limit the solver took
  one 0.17 us step over the end of the pulse and the whole transfer at ss_cold and 0.3 V once xoff was
  in, and read VINT 0.77 V. With a 0.1 us limit the switch with and without xoff gives the same VINT,
  1.01 V there and 1.05 V at tt and 0.2 V, where the 2 us runs read 1.01 and 0.77 V (ss_cold, without
  and with xoff) and 0.90 and 0.84 V (tt). The droop moves too (tt, 0.2 V: 7.4 mV at 2 us, 10 mV at
  0.1 us). The strobe bench has the same noise: mismatch sample 20 at tt reads 1.156 V, and 1.097 V
  with mult set on the switch's devices (below), while its il_ma moves by only 1%. The cold-start
  benches now carry a step guard (see the entry on it under the clock chain).
- **The switch's copies share one mismatch draw.** The kit scales each device's threshold sigma by
  1/sqrt(l w mult), and MN0 (m=10), MP1 (m=100), the limiter diodes (m=250) and the hold-off (m=2) are
  written without mult, so each gets the sigma of one finger: 3.2, 10, 16 and 1.4 times too large.
  With mult equal to m, the 20 strobe samples at tt gave il_ma of 5.00 to 6.08 mA (sigma 0.30 mA)
  against 5.06 to 6.20 mA (0.33 mA), and vint_v of 1.097 to 1.166 V against 1.048 to 1.174 V. The
  detector's trip sets most of the spread, so the pessimistic draw is kept.
- **CS droop of 33 mV at ff_hot and 0.2 V** (coldstart, drawn core). A copy of the run with a 0 V
  source in series with every VCP-side device of the SGU gave the charge that each one takes from CS.
  Most of it came before VPULSE rose:
  - The squared output fired, fell back and fired again 0.5 us later. Closing the hysteresis switch
    formed XMH's channel, which drew its electrons from sense and lifted it by 34 mV. The switch XMHS
    now sits between sense and XMH, whose channel is already formed.
  - The ten-device timer stack put about 0.29 pF of gate on det, charged from CS at the trip. The stack
    has five devices and CDEL is 2.2 pF. CDEL charges through M5 while VCP rises, so its charge comes
    from the pump and not out of the droop.
  - G1's pfet (16/1 um) put 0.14 pF on the strobe node and XBOTP (2/4 um) 70 fF on G1, both charged
    from CS. They are 8/1 and 1/2 um.

  The droop is now 16.7 mV. Of what remains, the bootstrap takes about 0.19 pC (twice VCP times the
  VPULSE load, half of which is MN0's gate), G1's rise at the pulse end 0.1 pC and STOP 0.06 pC. The
  pump also takes back about 27 nA from CS once its clock stops (88 fC over 3.2 us, the difference
  between the charge CS loses and the current that leaves the pump cell), which grows with the pulse.
- **Pulse of 1.91 us at ff_hot and 0.4 V** (coldstart, drawn core). VCP rises at about 80 mV/us there,
  and the 0.42/4 um M5 left CDEL 40 mV below VCP at the trip, so the timer started short. M5 is 1/1 um,
  and with CDEL at 2.2 pF the pulse is 2.91 us. The same lag had cut the pulse at ss_cold and 0.4 V to
  4.2 us, so the pulse at ss_cold is now far longer (126 us at 0.3 V), which the SW limiter does not
  see because MN0 saturates within the first microseconds there.
- **The larger CDEL softened the pulse end.** M7 must discharge CDEL to regenerate, and on a scratch
  bench of the SGU and switch with a current-fed CS the VPULSE fall (90 to 10%) grew from 28 to 41 ns at
  ss_cold. M7 is 12 um (32 ns). The lighter G1 pfet brought it back to 41 ns at ss_cold and 36 ns at tt,
  which costs VINT 1% on that bench. A keeper on fired (0.42/4 um, gated by the strobe) to sharpen the
  end made M6 and the keeper a path out of CS while delay fell (122 mV of droop) and was not kept.
- **VINT at tt and 0.2 V read 0.81 V on the coldstart bench, against 0.90 V before** these changes.
  The solver crossed the whole VPULSE fall in one step of 190 ns, and the pulse ended 4 us before the
  timer fired. With the step limited to 50 ns, the same run gives a 48.2 us pulse and VINT of 1.046 V.
  The difference is not a loss in the circuit, and the step guard of the cold-start benches now
  resolves the pulse end.

- **The strobe bench and coldstart disagree by 11% at tt.** The strobe bench starts CS at 0.45 V from
  an operating point and trips at VCP of 0.66 V (VINT 1.162 V), while coldstart trips at 0.533 V
  (1.048 V) at about the same ramp rate, and the detector bench's slow ramp from 0 V at 0.536 V. With
  the divider taps set to a third and two thirds of VCP at the start the strobe bench still trips at
  0.66 V, and with CS precharged to 0.3 V it trips at 0.63 V. The trip therefore depends on the
  detector's history, through nodes that settle slower than the ramp, which are not found yet. It is listed in
  signoff/pending (strobe_bench_trip), because vint_mismatch and inductor_current are judged on that
  bench at a higher trip than the cold start's.

### Start-up model block decks

- **The SGU's static draw from a DC sweep of VCP jumped by tens of pA at single points** (tt, 0.15 and
  0.225 V). The latch of STOP and fired has two DC states at every VCP, and the sweep's convergence aids
  landed in the fired one at some points and not at others. The load deck now solves each point with
  the latch held armed by .ic, releases it for 1 ms and checks that the draw has settled.
- **The SGU's charge on a 30 us ramp to 0.45 V gave 2.5 pF at tt, against 4.0 pF on a 300 us ramp.**
  CDEL follows VCP through M5 and CBOOT through the precharge pfet, and both lagged by over 0.1 V. The
  charge deck uses the 300 us ramp. At ss_cold both still lag there (CDEL by 0.27 V, CBOOT by 0.34 V),
  so the SGU's capacitance on VCP depends on the ramp rate at that corner.
- **The inductor's energy at the pulse end predicts VINT of 2.6 V at tt and 0.2 V, where 1.08 V is
  simulated.** SW reaches 1.60 V during the transfer, where the SW limiter conducts, and only 13% of
  the energy (19% at ss_cold, 9% at ff_hot) reaches CINT. VINT after a strobe is set by the limiter less
  the rectifier drop and not by the energy balance. The model therefore caps the energy balance's VINT at
  the VINT that the strongest strobe (the natural one at the nominal trip) leaves.

### Pump and layout

- **The pump's pfets at 2/1 um lost a third of each transfer at ss_cold.** With ideal two-phase clocks of
  1.7 VIN and CS of 22 pF, VCP reached 0.37 V after 50 periods at ss_cold and 0.2 V (0.54 V at tt). At
  4/0.5 um it reaches 0.54 V. 2/0.35 um reached 0.60 V but took 64 periods to the strobe at tt in the
  coldstart bench (52 at 2/1 um), because it conducts backwards on the real, slower clock edges. 4/0.5 um
  took 51, and its open-circuit voltage at ff_hot and 150 mV (1.04 V with ideal clocks) stays above the
  0.9 V budget.
- **ngspice's default gmin decided the ss_cold answer.** The drawn pump read 0.75 V at ss_cold and the
  schematic 0.83 V. Writing the schematic's nfets as two instances gave 0.752 V and one instance with m=2
  gave 0.832 V, because gmin (1e-12 S) is added across each junction of each instance and at ss_cold it
  is as large as the off currents. Every simulation now runs with gmin at 1e-15 S (signoff/truss.toml),
  which gives 1.073 V for both.
- **Magic counts met4 over each MIM plate as extra capacitance to met3**, about 0.084 fF per um2 or 4% of
  every plate (42 fF per Cp, 1.03 pF on CS, 2.4 pF on each CF). The capm plate probably shields most of
  it, so this is left in the extraction as a pessimistic load.
- **Partly overlapping licons at the tap-ring corners** (licon.1) and a 0.03 um met1 gap where booster tap
  risers met their strips were DRC errors. The ring's sides are drawn between its top and bottom, and
  each riser starts inside its strip.
- **A 4 um pump pfet put its gate riser 0.13 um from its drain riser** (met1.2). The riser sits 0.06 um
  off the gate's centre and is 0.23 um wide.
- **The pump bench never stopped** when its guard vector was not saved ("no such node" at every step).
  It is saved now.

### Ring oscillator, driver and booster

- **Rings balanced for speed at ss_cold rested at their DC point at tt and ff_hot.** With an L = 0.35 um
  nfet under forward body bias the pfet-to-nfet strength ratio moves 17 times over the corners. Every
  ring cell now pulls down with a 30/0.5 um nfet in the isolated p-well VBD, and each stack pfet sits in
  its own n-well tied to its gate, so the pfet that turns on gets forward body bias. The ring starts from
  rest at 150 mV on tt, ss_cold and ff_hot.
- **No fixed cell balance starts the ring at sf and fs.** There the pfet-to-nfet ratio spreads about
  20,000 times, and the first cut did not start there either (listed in signoff/pending).
- **The ring is still slow at ss_cold.** 3.42 kHz at 200 mV on the schematic against about 15 kHz.
  Single rings of every cell type, width, length and 3 or 5 stages gave at best 5 to 7 kHz bare with a
  start at ff_hot and 3.4 kHz loaded. A multipath ring with pfet followers from two stages back centred
  the DC point but still rested there at tt and ff_hot. A fast three-stage ring (26 kHz bare at ss_cold)
  with a leakage-ratio corner sensor selected correctly at every corner, but its merge logic failed at
  ff_hot and 150 mV.
- **A 0.42 um pfet leaks about 115 nA per um at ff_hot and 150 mV**, four times a 10 um device, so every
  VIN-gated stage there needs W_n of 20 to 40 times W_p or a stacked pull-up with feedback.
- **The first cut's driver gave no CK from a 20 kHz input at ss_cold**, nor from the new ring at tt and
  150 mV. Each driver stage now has its pull-down gate lifted by a MIM from a VIN precharge to about
  1.8 VIN as its input rises. The bootstrapped gates did not precharge at start-up until diode pfets were
  added, and minimum L = 0.35 um diodes drained the small stages, so those use L = 1 um. A bootstrapped
  first stage fed from the taps left CK stuck on some mismatch samples, so the first stage is a stacked
  pull-up with a feedback pfet. The final stage's pull-up is gated by the lagging phase, so CK and CKB are
  never high together.
- **The driver still does not follow the ring at ff_hot and 150 mV.** Bootstrapped pull-ups with their
  n-well at VSS leaked too much there, stacked pull-ups with feedback in every stage reached the final
  stage but left ck2_over_vin at 1.17 at ss_cold, and L = 0.5 um pull-ups in the first stages were too
  weak at ss_cold (listed in signoff/pending).
- **The driver does not follow the ring at tt from 0.1 V either.** The extracted ring runs at 5.75 kHz
  there (ring bench), but CK stays between 84 and 88 mV through the booster bench's whole 200 ms, so the
  booster and pump get no clock and the macro does not start at tt from 100 mV. The datasheet sweep
  (`make sweep`) shows it at the booster bench. No fix was tried yet.
- **The 30 pF hold MIM on DX took about 30 pC from VINT when DIS rose** (coldstart at tt, 0.2 V:
  29.4 pC, VINT down 0.17 V). It is 2 pF, and a small pfet pulls DX down while DIS is open. The input now
  takes 2.5 to 3.2 pC (coldstart, dis_charge_pc). A 100 um DX pull-down broke the DIS threshold at
  ss_cold (31 CK edges with DIS at 0.6 V), and holding CKB low with DX fought the final pull-up's
  leakage (5.4 uA at ff_hot), so neither was kept.
- **The 1 mm precharge pair at L = 0.15 um left plate A 70 mV below VIN** with ideal 20 kHz clocks at
  ss_cold (ratio 1.49). It is 3 mm at L = 0.35 um, with 90 pF flying capacitors. Start-up diodes from
  VIN to the plates raised the tt ratio but made a static path through the output cells (4.8 to 12 uA at
  ff_hot and 0.4 V with DIS asserted), so they were removed.
- **One booster mismatch sample at tt gave no figure with the first-cut SGU**, because STOP rose at VCP
  of about 0.23 V and stopped the ring. The rebuilt SGU holds STOP low at low VCP.

- **One booster mismatch sample read 1.455 on the drawn core** (tt, 150 mV, sample 5), below 1.6, while
  the other 19 read 1.74 to 1.82. The circuit was not at fault. Before the generator step VIN is 0 V, so the
  measurement's hysteresis band, which follows VIN, was empty, and the solver's noise on CK counted as nine
  edges. The ten measured periods then began at the ring's first period, while CF was still charging.
  Edges now count from the end of the generator's edge, and the sample reads 1.790 (20 samples from 1.768
  to 1.823, from the same run's waveforms measured again).
- **Booster mismatch runs simulated 200 ms each.** The strobe comes within the run at 150 mV, and DIS then
  stops the ring, so the period guard never fired. The booster bench now stops once VPULSE rises.
- **The pump bench ran 22 minutes at ff_hot** in the CI run, to its 300,000-point stop, because CK does
  not follow the ring there and its settling guard needs 500 CK periods. It now also stops once the ring
  has travelled 2000 periods more than ten times CK's travel, which ended that run after 8 ms.

- **The cold-start benches still stepped across the pulse end.** Gear integration with reltol of 1e-4
  did not hold the step through the inductor's transfer into CINT nor through the latch that ends the
  pulse. With the 2 us step limit coldstart at tt and 0.2 V read VINT 0.90 V and the strobe bench 1.117 V
  (pulse 7.1 us), where a 0.1 us limit gives 1.054 and 1.160 V (pulse 8.4 us) at twice the CPU time. The
  coldstart, ramp and strobe benches now carry a step guard, a 20 ns lag apart from the macro on the
  inductor current plus a 1 MHz sine while VPULSE is high. With the current lag alone coldstart read
  1.047 V at tt, 0.2 V, 1.012 V at ss_cold, 0.3 V and 1.194 V at ff_hot, 0.4 V, within 0.6% of the 0.1 us
  runs, but the strobe bench still read 1.117 V. With the sine added the strobe bench reads 1.160 V with
  as many time points as the unguarded run, and coldstart at tt, 0.2 V again 1.047 V. Its pulse there
  still reads 30.3 us against 29.0 us at 0.1 us.

- **Lifted-gate driver, first attempts.** The figures in this entry and the four below come from a
  scratch copy of the booster testbench with probes on the driver nodes, an ammeter on the VIN pin of
  truss_ro and 3 pF of CF bottom plate on CK and CKB, with the booster at CF 300 pF (precharge pair at
  m=600) and the pump at Cp 4 pF. Each was run as
  `signoff sim <scratch configuration> boost --corner CORNER --at vdd=VDD --schematic --samples 0` at
  the corner and generator voltage named. The driver tried in them lifts each gate node from a MIM plate
  (VIN to about 2 VIN) through a pfet switch and grounds it through an nfet, so that every pull-up gate
  sits near 1.75 VIN while off and every pull-down gate rests at 0 V. None gave a clock at every corner,
  so the committed driver is still the bootstrapped one.
- **With the coming load, CK looks like about 70 pF at ss_cold and 200 mV, not 20 to 25 pF.** A 1 mm
  pull-up (L = 0.35 um) with its gate at 0 V raised CK in 37 to 39 us (10 to 90%), 0.13 of the 284 us
  period. Plate A carries the 6 mm precharge pair, and the charge that CK2 takes into the pump's plates
  flows through CF, so every CK rise pays for both. Not fixed yet. The final pull-up needs about twice
  the width, or its gate taken below VSS while on.
- **Plates precharged only by cross-coupled nfets stayed near 0 V at ss_cold.** Those nfets see only VIN
  on their gates until the plates are lifted, and the lift needs the precharge. After 1.5 ms (five ring
  periods) at 200 mV the lowest plate levels were 0.01 to 0.1 V. A pfet from VIN, gated by the plate's own
  lifted node, precharges the plates before the ring starts and turns off once that node follows the
  plate.
- **That precharge pfet conducted backwards when T0 and T1 drove the plates directly.** T0 rises while
  T1 is still high, for about 40 us at ss_cold and 200 mV, so the lifted node, steered by T1, was still
  at 0 V while the plate rose. The tap then drove the plate through the pfet into VIN and T0 stopped
  swinging. Pass cells that hold each plate clock low until the other tap has fallen (a 2 um pfet from
  T0 gated by T1, an nfet gated by T1) did not work either. The precharge pfet holds the plate's top
  at VIN, so the cell drives the whole plate, and the clock stayed near VIN with a 6 or 20 um nfet and
  swung only to 0.05 V with a 40 um one.
- **Non-overlapping plate clocks from a cross-coupled pair of Schmitt NOR cells worked at ss_cold only.**
  With three lifted stages behind them CK swung from 0.002 to 0.214 V at ss_cold and 200 mV, CK and CKB
  rose in 36 to 39 us (see the load entry above) and fell in 9 to 11 us. At 150 mV the booster read
  1.65, with CK's low level at 0.27 VIN. At ff_hot and 150 mV the taps swing only from 0.075 to 0.142 V,
  so the NOR pull-ups, whose gates sit at T0 and T1, leak, and the NOR outputs stayed between 0.126
  and 0.147 V and between 0.025 and 0.054 V. No stage was lifted and CK and CKB rested at VIN. At tt and
  100 mV the NOR outputs swung only from 0.067 to 0.097 V and from 0.011 to 0.041 V, with the same
  result. These cells have gates that swing only from 0 to VIN, which this driver must avoid, so the
  first lifted stage needs plate clocks that come from the taps without such a cell.

Driver node voltages at ff_hot and 150 mV, today's bootstrapped driver (scratch booster testbench as
above, `signoff sim <scratch configuration> boost --corner ff_hot --at vdd=0.15 --schematic
--samples 0`, lowest and highest level over the last six ring periods of 3.15 us). Stage 2 fails
first. G2 starts from 0.116 V (0.77 VIN) and reaches only 0.209 V (1.39 VIN), so X3 never falls below
0.115 V and every later stage rests near VIN. No lifted-gate driver gave a clock at this corner yet,
so there is no second column.

| Stage | Node | Low (V) | High (V) | Node | Low (V) | High (V) |
|---|---|---|---|---|---|---|
| Taps | T0 | 0.067 | 0.144 | T1 | 0.013 | 0.142 |
| 1 | M1 | 0.058 | 0.139 | | | |
| 1 | G1 | 0.122 | 0.199 | GB1 | 0.130 | 0.169 |
| 1 | X2 | 0.012 | 0.139 | XB2 | 0.033 | 0.127 |
| 2 | G2 | 0.116 | 0.209 | GB2 | 0.127 | 0.193 |
| 2 | X3 | 0.115 | 0.149 | XB3 | 0.133 | 0.149 |
| 3 | G3 | 0.137 | 0.165 | GB3 | 0.143 | 0.155 |
| 3 | X4 | 0.131 | 0.144 | XB4 | 0.135 | 0.141 |
| 4 | G4 | 0.144 | 0.155 | GB4 | 0.148 | 0.153 |
| 4 | X5 | 0.145 | 0.147 | XB5 | 0.145 | 0.146 |
| 5 | G5 | 0.149 | 0.151 | GB5 | 0.150 | 0.150 |
| 5 | CKM | 0.145 | 0.145 | CKBM | 0.145 | 0.145 |
| 5 | CK | 0.142 | 0.143 | CKB | 0.142 | 0.143 |
| Well | VBD | 0.149 | 0.150 | | | |

With the same load at tt and 200 mV, truss_ro takes 18.7 pC per ring period from VIN (1.45 uA at a
12.9 us period, the six periods before the run stopped at 0.51 ms, same scratch testbench,
`--corner tt --at vdd=0.2`). That charge includes what CK and CKB carry into the booster. There is no
figure for a lifted-gate driver yet.

- **Lifted-rail driver, second attempts.** These runs use today's load (CF 90 pF with the precharge pair
  at m=300, Cp 1 pF), with 0.82 pF of CF bottom plate and 20 fF of wire on CK and CKB, in the same
  scratch copy of the booster testbench, run as
  `signoff sim <scratch configuration> boost2 --corner CORNER --at vdd=VDD --schematic --samples 0` at
  ff_hot 150 mV, ss_cold 200 mV and tt 100 mV. The driver tried in them has a latch on a lifted rail VH
  whose two nodes X2 and XB2 are kicked by MIMs from T0 and T1 (stage 1), three inverters on VH
  (stages 2 to 4) and a final stage of a 1 mm pfet from VIN and a 0.3 to 0.5 mm nfet to VSS, both gated
  from stage 4. VH carries a reservoir MIM of 1 to 10 pF, a diode-connected pfet from VPD, a small
  cross-coupled doubler and a second one with 5 pF plates on CK and CKB. No run gave a CK edge at any of
  the three corners, so the committed driver is unchanged. The entries below are in the order met.
- **Plates and kicks on the taps spoil their swing at ff_hot.** With 200 fF doubler plates and 100 fF
  kick MIMs on each tap, T0 swung from 0.094 to 0.140 V and T1 from 0.037 to 0.107 V at ff_hot and
  150 mV, and both latch nodes stayed under 0.03 V. Stronger tap pull-downs (60 and 120 um) with only
  50 fF of kick gave 0.031 to 0.123 V and 0.021 to 0.146 V, so T0 lost at the top what it gained at the
  bottom. The tap cells were left as they are, and the taps carry only the kick MIMs (50 to 100 fF).
- **A diode-connected pfet charges the VH reservoir far too slowly at ss_cold.** Through a 2 um diode a
  10 pF reservoir reached 0.023 V at 0.1 ms, 0.090 V at 1 ms and 0.131 V at 10 ms at 200 mV. The diode
  carries only a fraction of a nA within 0.1 V of VIN there. Not fixed. VH needs a switched precharge,
  and a diode from VPD leaks back from VH once VH passes VIN at ff_hot (up to 26 nA per um at L = 0.35 um,
  table below).
- **The set nfet of X2 fought its own kick.** Its gate was T1, which stays high for about 40 us after T0
  rises at ss_cold and 200 mV, so X2 never rose above 0.044 V. X2 is now held low only by a weak
  cross-coupled nfet (0.42/4 um) and only XB2 has a set nfet, gated by T0, which falls before T1 rises.
  The latch then toggled from about -0.013 to 0.17 V on both nodes at ss_cold.
- **A doubler whose plates are switched from VH adds no charge to VH.** The plate driver draws from VH
  the same charge that the flying node returns, so the plates must be switched from VIN. Switching them
  from a VIN inverter gated by stage 2 deadlocked at ff_hot, because stage 2 does not switch until VH is
  up, and the flying nodes stayed flat at VH. The small doubler was then clocked by a copy of today's
  bootstrapped stage 1 on the taps (outputs P and PB, lifted gates GQ and GQB).
- **Its flying nodes were not precharged at ss_cold.** With cross-coupled precharge nfets alone the node
  HS swung only from -0.007 to 0.161 V at 200 mV and VH stayed at 0.118 to 0.137 V. Precharge nfets
  gated from GQ and GQB, beside the cross-coupled ones and 2 um diodes, gave HS from 0.12 to 0.28 V and
  VH at 0.24 to 0.25 V (1.2 VIN).
- **VH inverters at L = 0.35 um leak as much as they drive at ff_hot.** With VH at 1.75 VIN an off pfet
  leaks 26 nA per um there, against 16 nA per um for the on nfet (table below). The chain's own leakage
  would then take about 20 nA per um of pfet width from VH, far beyond what a doubler of a few hundred
  fF gives. At L = 0.5 um the pfet leaks 2.3 nA per um and still carries 2.4 nA per um at ss_cold, so the
  VH inverters need pfets at L = 0.5 um or longer, about as wide as their nfets, and not W_n of three
  times W_p.
- **The small doubler cannot carry the final stage's gate charge.** With the latch and stage 2 switching
  fully at ss_cold and 200 mV, VH fell to 0.16 to 0.17 V, X5 stayed between 0.118 and 0.124 V and XB5
  between 0.023 and 0.032 V, so CK and CKB never switched and the CK doubler never started. The final
  gates (1 mm pfet and 0.5 mm nfet) are about 1.4 pF and take about 0.24 pC from VH every phase, while
  200 fF plates kicked by 0.17 V return about 20 fC. At ff_hot P swung from 0.044 to 0.138 V but HS
  only from 0.140 to 0.159 V, and VH stayed at 0.143 to 0.145 V, below VIN. At tt and 100 mV P swung
  only from 0.039 to 0.094 V and VH stayed at 0.092 to 0.095 V. Not fixed. The doubler that feeds VH before CK runs needs
  plates of a few pF, so its plate buffer is a driver stage of about a tenth of the final one and must
  itself hold its swing at ff_hot, which today's bootstrapped stage 1 does not.
- **With pfets of L = 1 um on VH the chain held clean levels at ff_hot, but the latch stopped.** At
  150 mV X4 sat at 0.144 to 0.149 V, XB4 at 0.016 to 0.020 V and X5 at 0.005 V, so the VH stages no
  longer fought their own leakage. But X2 stayed between 0.110 and 0.159 V and XB2 between -0.014 and
  0.086 V. The taps swing about 0.07 V there, so each kick moves a latch node by about 0.05 V, short of
  the latch's trip, and with a set nfet on XB2 alone nothing flips it. VH stayed at 0.148 to 0.150 V.
  HS swung only from 0.142 to 0.162 V. By the table below its 2 um diodes can leak up to about 50 nA
  back into VPD once the node passes VIN, against about 12 nA that 200 fF plates kicked by 0.09 V carry
  at the 3.1 us period.
- **A set nfet on both latch nodes and long diodes did not help either.** With the T1-gated set nfet
  back on X2, X2 swung only from -0.049 to 0.112 V at ss_cold and 200 mV, because it fights the kick
  again for the T1 lag. With the diodes of VH and the flying nodes at L = 1 um, VH fell to 0.102 to
  0.106 V at ff_hot and 150 mV.

Driver node voltages at ff_hot and 150 mV for the lifted-rail attempt with L = 1 um pfets on VH (the
scratch booster testbench with today's load, `signoff sim <scratch configuration> boost2 --corner ff_hot
--at vdd=0.15 --schematic --samples 0`, lowest and highest level over the last six ring periods of
3.14 us). CK never switched, so this is the state of a failed driver, not a working one. truss_ro took
0.53 uA from VIN in that state.

| Stage | Node | Low (V) | High (V) | Node | Low (V) | High (V) |
|---|---|---|---|---|---|---|
| Taps | T0 | 0.075 | 0.142 | T1 | 0.016 | 0.140 |
| Tap buffer | P | 0.046 | 0.138 | PB | 0.063 | 0.121 |
| Tap buffer | GQ | 0.125 | 0.196 | | | |
| Small doubler | HS | 0.142 | 0.162 | HSB | 0.146 | 0.154 |
| CK doubler | HL | 0.149 | 0.149 | HLB | 0.149 | 0.149 |
| Rail | VH | 0.148 | 0.150 | VPD | 0.150 | 0.150 |
| 1 (latch) | X2 | 0.110 | 0.159 | XB2 | -0.014 | 0.086 |
| 2 | X3 | 0.008 | 0.079 | XB3 | 0.139 | 0.149 |
| 3 | X4 | 0.144 | 0.149 | XB4 | 0.016 | 0.020 |
| 4 | X5 | 0.005 | 0.005 | XB5 | 0.147 | 0.148 |
| 5 | CK | 0.150 | 0.150 | CKB | 0.149 | 0.149 |

Device currents on the lifted rail (schematic, single devices W = 10 um, VH = 1.75 VIN, drain at the
other rail, nA per um), from a scratch operating-point testbench run as
`signoff sim <scratch configuration> leakvh --corner CORNER --at vdd=VDD --schematic --samples 0`:

| Device | ff_hot 150 mV | tt 150 mV | ss_cold 200 mV |
|---|---|---|---|
| pfet L 0.35 off, gate at VH | 26 | 0.22 | 0.0014 |
| pfet L 0.5 off, gate at VH | 2.3 | 0.014 | 0.00009 |
| pfet L 1 off, gate at VH | 0.32 | 0.0023 | 0.00002 |
| pfet L 0.35 on, gate at 0 | 1130 | 89 | 24 |
| pfet L 0.5 on, gate at 0 | 247 | 10 | 2.4 |
| pfet L 1 on, gate at 0 | 48 | 1.9 | 0.47 |
| nfet L 0.35 on, gate at VH, body at VSS | 7.5 | 0.92 | 2.0 |
| nfet L 0.35 on, gate at VH, body at VIN | 16 | 2.3 | 7.2 |
| nfet L 0.35 off, gate at 0, body at VIN | 0.033 | 0.0018 | 0.0002 |

No lifted-rail driver gave a clock, so there is no charge per period at tt and 200 mV for one.

### Oscillator layout

- **The drawing named each ring cell's inner node after the cell**, which shorted R2 to the cell's inner
  node in LVS. Inner nodes are XR1 and so on.
- **N-well spacing, latch-up tap distance and met2 notches** failed DRC: group spacing was taken from the
  tap rather than the well edge, long groups had one tap, and via pads stood out of 0.3 um tracks.
  Devices are split with a tap every 12 um, the 72 um VBD well has an n-tap at both ends, and tracks are
  0.38 um wide.
- **The driver was dead at ss_cold after extraction.** Long parallel tracks put about 100 fF on the
  bootstrapped gates G2 and G3, against MIMs of 50 and 160 fF, so the bootstrap collapsed. Each stage is
  now drawn as a cluster, which cuts G2 to 30 fF.
- **The extracted ring runs about 22% slower than the schematic** at every corner (2.65 against
  3.42 kHz at ss_cold, ring bench), because each ring node carries 31 to 45 fF of wiring against about
  130 fF of gate. The oscillator is a 1041 by 97 um strip, and folding it would win part of that back.
- **A cold start on Magic's extraction took over ten times as long as on the schematic.** The
  oscillator extracts as 796 MOSFET fingers and the booster as 652, and at tt one cold start passed
  0.32 ms of its 0.9 ms in 3.6 CPU minutes. `make extract` joins each MOSFET's parallel fingers into one
  device of m fingers (layout/merge_fingers.py), which took the same run to 72 s. Joining them into one
  wide device failed, because the kit's model bins stop far below a driver's width ("could not find a
  valid modelname"). Note that m copies share one mismatch draw.

The oscillator is now drawn from its schematic. The script reads circuits/truss_ro.spice, groups the
devices by their capital headings (the ring's sections form one cluster, every other commented group
of devices is a cluster of its own) and by channel-connected cells within a cluster. Each cluster has
its nfets in a lower strip and its pfets, small substrate nfets and MIMs in a mirrored upper strip,
with a met2 channel between them, and each cell starts at the same x in both strips. Clusters are laid
in rows about 330 um wide, and nets that span rows rise on met3 left of the rows. The booster and pump
keep their drawings and take every size from their schematics. Wiring figures below are the summed
coupling capacitance of each net in Magic's extraction before the finger merge
(build/extracted/truss_ro.spice, `make extract`). Entries below that name sizes other than the committed
ones come from test copies of the schematics, which are not committed.

- **The first folded drawing left the ring nodes at 31 to 48 fF**, no better than the strip. Every net
  that leaves a row ran through the ring's channel to the rows' spine, the row's channel was as tall as
  its busiest cluster, and the ring's nfets drifted up to 45 um from their pfets because a tap between
  parts discarded the alignment. The ring now shares its row only with the first driver stage, cells
  are aligned across the channel after every tap, and the tracks with more upper pins lie nearest the
  upper strip. With today's schematic R0 to R4 carry 24 to 35 fF, T0 43 fF and T1 36 fF (34 to 48,
  59 and 43 fF on the strip), and without the ring's timing MIMs R0 to R4 carry 21 to 32 fF. That is
  still above the 20 fF aimed at, because each cell is 13 to 17 um wide in its upper strip and the
  interleaved ring spans about three cells on every node. The extracted ring now runs at 2.84 kHz at
  ss_cold and 200 mV, against 2.66 kHz on the strip and 3.42 kHz on the schematic, and CK rises in
  54 us against 75 us (`signoff sim signoff/truss_ro.toml ring --corner ss_cold --at vdd=0.2
  --samples 0`).
- **A pump with 45 um Cp plates failed DRC (via3.2, 672 places).** The middle dummy column overlapped
  the Cp columns, which sat 13 um from the axis whatever the plate. They now sit at least half a plate
  and a gap from it.
- **The same pump failed LVS, with CS's bottom plates off VSS.** The met4 strap from the Cp array's
  dummies to CS's first row landed beyond CS. It now lands on a dummy of both arrays, away from the
  VCP entry.
- **Pump switches of 20/0.5 um and 8/0.5 um shorted VIN to VCP**, because the pfet stood taller than
  the nfet's fingers and reached the source line. The nfet's finger count now keeps each finger 0.4 um
  taller than the pfet, and a pfet too wide for that stops the script.
- **A precharge pair of m = 900 failed LVS.** Its 45 pocket rows reach below the flying capacitors,
  and the VIN wire started at y = -2 um, so the lower rows lost VIN. The wire now starts at the lowest
  row.
- **Flying capacitors of m = 110 and 170 shorted CK and CKB to VSS.** The units' bottom-plate sheet
  covered their bounding box, which took in the dummies that finish a short last row. Each row of
  units now has its own sheet, joined to the next over the columns that both fill.
- **A top-plate via on the last track broke capm.11 and capm.2b_a** (1.34 um from capm) once the track
  margin went from 1.6 to 1.0 um, on a test schematic with a lifted rail. Rows with MIMs keep 1.6 um.
- **The booster failed latch-up DRC once its output cells were four times wider** (the 4 pF study's
  sizes) (LU.2 in 96 places
  and LU.3 in 6, `signoff run signoff/truss_booster.toml --only drc,lvs`). Each Schmitt cell had a
  p-tap at either end of the run of xn1 and xn0 and one n-tap at the inner end of its pfets, so most
  of the 40 fingers of xn0 and xn1 (32 um each) and the far pfet fingers lay 15 um or more from a tap.
  The cells are now drawn as the oscillator's well groups, in the same order from the axis, with a tap
  every 12 um. The same check is now clean in DRC and LVS with CF of m = 190, the pair at m = 1140 and
  the wider cells, and also with the earlier m = 50, m = 300 and narrower cells. The taps widen each
  cell from 91 to 107 um, which moves the trunks and flying capacitors outwards. That check gives
  truss_booster.area_um2 of 8.598e5 um2, where the drawing before the change had a bounding box of
  8.191e5 um2 (2.039e5 um2 at the earlier sizes, unchanged). In the drawing, FA's pins span 81 um
  instead of 69 um and GA's 16 um instead of 15 um. `make gds extract` took 70 s of wall-clock time
  for the three blocks on the shared machine.

## Start-up model

The model (model/truss_model.py) runs on block figures that its bench simulates at the corner. It
charges CS with the pump's current line less the SGU's draw until VCP reaches the trip plus 3 sigma
less half the ripple, and takes VINT from the energy balance at the strobe fired at the trip less
3 sigma. The figures below are from `signoff sim signoff/truss.toml model --corner tt,ss_cold,ff_hot`
and `signoff sim signoff/truss.toml agreement --corner tt` on the extracted ring, booster and pump, with
the SGU and switch schematic.

- **The pump is transfer-limited, not the ideal N / (f Cp).** Its current falls only 3% from 0.25 to
  0.6 V of VCP at tt and 0.2 V, so the line through those two points has an intercept of 11.5 V and a
  slope of 571 Mohm, 8.2 times N / (f Cp) (about 0.5 is ideal for a pump that delivers on both phases).
  We kept the line, which is what CS sees below the trip, and report its intercept as the line's Voc. The
  pump's true open-circuit voltage (1.02 V at 150 mV) is the pump bench's.
- **The first model read the start 23% early at tt** (0.73 ms to the nominal trip against 0.95 ms for
  coldstart). It started the pump with its ladder charged and the ring running. Two terms were missing:
  the ring's start, 96 us from the step to the first full CK edge at tt, and the ladder's own charge. The
  flying node of stage k sits on average (k - 1/2)/N of the way from VIN to VCP, so the ladder takes N Cp
  (3.9 pF) more on VCP beside CS. With both the model reads 0.935 ms, 1.8% from coldstart. That gap was
  found on the very coldstart run that the agreement bench compares with, so at tt and 200 mV the
  agreement is not an independent check. At ff_hot, which played no part, the model gives 0.199 ms to the
  nominal trip against 0.20 ms for coldstart.
- **Halving Cp is not caught by any model row.** The time to strobe grows from 1.09 to 1.76 ms at tt
  and from 0.22 to 0.38 ms at ff_hot, well inside 5 ms, because the pump is transfer-limited and moves
  more than half its charge with half the plate. At ss_cold the row already fails. vmin_mv does not move
  at tt, where the start is set by VINT at the weakest strobe. The fault stays in, listed as a miss.
- **The weakest strobe at ss_cold leaves VINT at 0.08 V.** The untrimmed trip spread is 40 mV there (12
  seeds), so the strobe level is 0.393 V, VPULSE reaches about 0.73 V and MN0 carries 0.33 mA, against
  1.44 mA for 0.6 V on 169 pF with a 0.74 V rectifier drop. The strobe and trip were sized at tt, where the
  same weakest strobe gives 1.66 mA and 0.87 V. vmin_model fails at ss_cold for that reason, not for the
  ring. Most of the spread comes from the detector's tail devices, and the three attempts on it are under
  "Weakest strobe at ss_cold" below.
- **ff_hot gives 188 mV**, between 175 mV, where CK does not follow the ring, and 200 mV. It is the
  driver fault already listed, seen through the model.

## Crossed corners

`make -j6 crossed` on 2026-12-20 ran each block's shortest bench once at the crossings of
sweeps/crossed.toml (sf and fs at 0 and 70 C, ss at 0 C with res and cap low, ff at 70 C with res and
cap high) and at ff_hot from a 0.1 V generator, on the drawn oscillator, booster and pump (extracted,
fingers joined) with the SGU and switch schematic. The logs are build/crossed/*.log. Every miss is
recorded here and listed in signoff/pending (crossed_sf_fs_start, crossed_detector_sf_hot,
crossed_strobe_sf).

| Bench | sf_cold | sf_hot | fs_cold | fs_hot | ss_cold_rclow | ff_hot_rchigh | ff_hot, 0.1 V |
|---|---|---|---|---|---|---|---|
| ring, 150 mV (ring_khz) | no start | no start | no start | no start | 0.71 kHz | ring runs, no CK | no start |
| booster, 150 mV (ratio) | no clock | no clock | no clock | no clock | 1.82 | no clock | no clock |
| pump, 150 mV (voc_v) | no clock (0.02 V) | no clock (0.15 V) | no clock (0.04 V) | no clock (0.15 V) | 0.97 V | not recorded | not recorded |
| detector (trip_v) | 0.468 V | 0.334 V, below the window | 0.528 V | 0.697 V | 0.531 V | 0.583 V | |
| strobe, 200 mV (il_ma, vint_v) | 2.41 mA, 0.30 V | 0.57 mA, 0.13 V | no strobe in 3 ms | no strobe in 3 ms | no strobe in 3 ms | 4.73 mA, 1.08 V | |
| disabled, 0.4 V (iin_ua, ck_edges, vpulse_peak_mv) | 0.042, 1, 29 | 1.18, 1, 3.6 | 0.24, 0, 48 | 0.92, 0, 3.8 (vint_ua 0.62) | 0.0085, 0, 48 | 1.48, 0, 3.2 | |

After the sweep the SGU and switch changed (entries above), and three crossed runs were repeated on the
merged design with `signoff sim sweeps/crossed.toml BENCH --corner CORNER --samples 0 --at vdd=0.2`.
The strobe bench gives 2.37 mA and VINT 0.64 V at sf_cold and 0.60 mA and 0.12 V at sf_hot, and the
detector trips at 0.327 V at sf_hot and 0.696 V at fs_hot. The rest of the table was not rerun.

- **Two pump runs were not recorded.** At ff_hot with res and cap high and at ff_hot from 0.1 V the pump
  bench was still running toward its 300,000-point stop when these notes were written. The ring bench
  shows no CK at either, so the pump gets no clock there.
- **The ring does not start at sf or fs.** The pfet-to-nfet strength ratio moves about 20,000 times
  between them, and no cell balance was found that starts at both (the first cut did not start there
  either). At ff_hot with res and cap high, and at ff_hot from 0.1 V, the CK driver does not follow.
- **The detector trips at 0.334 V at sf_hot.** On this kit the sf parameters move the threshold of
  nfet_01v8_lvt by -27 mV and that of pfet_01v8_lvt by 149 mV the slow way, so the pfet is the weak
  device at sf. The 0.42/8 um mirror diode cannot carry M2's current there, the mirror node falls to
  within 5 to 40 mV of the pair, and M1 wins at every VCP. The detector is tripped from power-up, and
  0.334 V is only where the squaring stages begin to work. Two fixes were tried on the detector bench:
  - Mirror pfets at L = 4 um: 0.607 V at sf_hot, but 0.758 V at fs_hot (0.697 V at L = 8 um), where
    the diode's drain sits too close to VCP and the copy runs high.
  - A pfet differential stage that compares sense with the mirror node in place of the first inverter,
    so that the two mirror pfets, and M1 and M2, have equal drain voltages at the decision: 0.600 V at
    sf_hot, 0.613 V at fs_hot, 0.521 V at tt (0.460 to 0.566 V over 20 samples), 0.488 V at ss_cold and
    0.573 V at ff_hot. Its tail current flows through the pulse, and the droop rose to 49 mV at ff_hot
    on the scratch bench, so it was not kept. A tail gated by STOP, with a latch to hold the stage's
    output through the pulse, is the next step.
- **The strobe was weak at sf.** sf is the kit's slow-pfet corner. At sf_cold the pulse ended slowly and
  MN0 absorbed the inductor's energy, and the turn-off nfet (xoff) has since taken VINT from 0.30 to
  0.64 V (2.37 mA). At sf_hot the strobe comes at VCP of 0.37 V, below the detector's window, and the
  bootstrap lifts VPULSE only to 0.63 V, so MN0 reaches 0.60 mA and VINT 0.12 V. That needs the trip
  mended. At fs and ss_cold_rclow the strobe bench's ring cannot lift CS from 0.45 V
  to the trip within its 3 ms.

## Weakest strobe at ss_cold

The start-up model fires the weakest strobe at the detector trip less three sigma of its untrimmed
spread (the trip bench's slow ramp, 12 fixed seeds). At ss_cold and 200 mV the first SGU tripped at
0.514 V with a sigma of 40.5 mV, so the weakest strobe came at 0.393 V. The bootstrap lifted VPULSE to
0.73 V, MN0 carried 0.33 mA at the pulse end and VINT reached 0.08 V. VINT of 0.6 V needs about
1.44 mA into the 169 pF CINT. Figures below are from
`signoff sim signoff/truss.toml model --corner ss_cold --samples 0` (schematic SGU and switch, drawn
ring, booster and pump) and from the detector bench on the schematic.

We first found where the spread comes from. The kit draws only a threshold shift per instance, scaled
by 1/sqrt(l w mult), and an instance written with m keeps one draw. On the trip bench at ss_cold with
the same seeds, giving a group of devices a large mult (which removes its draw and nothing else) gave:

| Draws removed | Trip sigma |
|---|---|
| none | 40.5 mV |
| tail, ramp diode and ramp copy (all 0.42/0.5) | 18.1 mV |
| M1, M2, MH, MHS, mirror and divider | 32.3 mV |
| both groups | 0.8 mV |
| squaring, stop, latch and gate drive | 40.4 mV |

The tail group matters because the trip on a ramp is partly a lag, and the lag depends on the tail
current. The 0.42/0.5 tail devices have the largest threshold spread in the SGU (12 mV each).

- **Tail trio at 16 times the area and M2 as 17 instances (not kept).** xtail, xramp and xtailramp at
  1.68/2 (same W/L), and M2 as 17 instances of 4.2/4. Trip 0.511 V, sigma 26.7 mV, weakest strobe at
  0.431 V, VPULSE 0.80 V, 0.91 mA and VINT 0.33 V at 200 mV. The detector trips at 0.530, 0.511 and
  0.580 V (tt, ss_cold, ff_hot), with the fast-ramp copies at or below their former values. Still far
  short of 0.6 V, because the pair and mirror spread remains.
- **Pair at four times the area (not kept).** On top of the above, M1 and MH at 0.84/8, MHS at 0.84/2,
  M2 as 17 instances of 8.4/8, and the divider MIMs at 3.2 pF to stay ten times the gate load. Trip
  0.621 V, sigma 18.8 mV, weakest strobe at 0.565 V, VPULSE 1.05 V, 4.14 mA and VINT 1.15 V at 200 mV
  (vmin 135 mV). The slow trip rose because the larger pair lags the ramp, and on fast ramps it lags far
  more. The detector's fast copies trip at 0.797 and 0.895 V at tt and 0.694 and 0.804 V at ff_hot
  (0.613, 0.693, 0.607 and 0.622 V before), so the strobe of a cold start from 0.4 V would come above
  the 0.7 V window. The ramp copy into the tail is the lever. At tt on the detector bench, four times
  the ramp copy (xtailramp 6.72/2) brings the fast trips to 0.572 and 0.653 V but the slow trip to
  0.490 V (0.452 V at ss_cold), four times xcramp gives 0.594 and 0.679 V with 0.496 V, and four times
  the static tail changes nothing.
- **Pair at four times the area with twice the ramp copy (not kept).** As above, with xtailramp at
  3.36/2. Trip 0.504 V, sigma 12.3 mV, weakest strobe at 0.467 V, VPULSE 0.86 V, 1.63 mA and VINT
  0.72 V at 200 mV (vmin 155 mV, strobe 13.9 ms at 200 mV). The detector trips at 0.512, 0.504 and
  0.588 V (tt, ss_cold, ff_hot), 0.478 to 0.548 V over 20 samples at tt, and its fast copies at 0.655 and 0.750 V at tt and 0.586 and 0.680 V
  at ff_hot. The cold start at ff_hot from 0.4 V strobes at 0.749 V (0.664 V before), outside the 0.45
  to 0.7 V window, with a pulse of 2.18 us (2.92 us before). At tt from 0.4 V it strobes at 0.727 V
  (0.679 V before). From 0.2 V every row holds, at ff_hot (0.612 V, 4.8 us, 17.6 mV of droop, VINT
  1.11 V) and at tt (0.511 V, 60.6 us, 7.2 mV, VINT 1.01 V).

None of the three attempts was kept. The spread is now understood, but on this detector a smaller
spread and a fast response pull against each other. Larger pair devices lag the ramp, a larger ramp copy
removes the lag on fast ramps and lowers the slow trip at ss_cold by about as much as the smaller sigma
gains. Note also that the trip bench's ramp (0.3 V/ms) is about ten times the ss_cold cold start's
ramp from 200 mV, so any trip that is partly lag reads higher there than in the cold start. The next
step is a ramp copy that follows the rate more steeply than in proportion (so the slow trip keeps its
value while fast ramps are caught up), together with an MN0 of about 80 um and CBOOT scaled with it,
benched first at ff_hot from 0.4 V, where both the pulse width and the strobe level are closest to
their limits.

## Clock chain, second pass

We sized a pump with Cp of 4 pF and a booster scaled with it (CF of 342 pF, a precharge pair of
11.4 mm, output cells four times wider) on copies of the schematic. These sizes are not in the
committed schematics yet. With the present clock driver the larger booster reads only 1.31 at tt and
150 mV, so they wait for a driver that swings beyond its rails (see "Ring oscillator, driver and
booster" for the attempts at it). Unless a project bench is named, a figure below comes from one of
three scratch testbenches on the schematic, run through `signoff sim` at the corner and generator
voltage named and not kept in the project.

- The clean-clock pump bench drives the pump alone from the generator behind 5 ohm, with two-phase
  clocks of 1.75 VIN behind 100 ohm whose edges take 1 us (5% of the period above 50 kHz). One copy
  charges CS from 0 V, and others hold VCP at 0.53, 0.64 and 0.9 V, at the clock frequency and at one
  eighth of it.
- The clean-clock booster bench loads the booster with the pump and drives CK and CKB from sources of
  VIN behind 100 ohm, whose edges take a tenth of the period, with no dead time.
- The free-ring bench runs the oscillator, booster and pump with STOP and DIS low and no SGU, so the
  ring runs on at 0.3 and 0.4 V, where the ring bench stops at the strobe.

### Clock booster and pump

We take the share of a transfer completed in the half period as the charge per period into the held
VCP over the charge at a clock eight times slower. The pump's switches run in weak inversion, where a
transfer slows as it closes and never ends cleanly, so that share stays near 0.7 for every switch size
and for Cp of 1, 2 and 4 pF alike. The final pump (nfets 40/0.5 um, pfets two 4/0.5 um fingers) gives:

| Corner | Generator | Clock | Periods to 0.53 V | Periods to 0.64 V | Share at 0.53 V | Share at 0.64 V |
|---|---|---|---|---|---|---|
| ss_cold | 200 mV | 5 kHz | 6.5 | 9.4 | 0.71 | 0.71 |
| ss_cold | 200 mV | 3.53 kHz (ring) | 6.0 | 8.6 | 0.73 | 0.73 |
| tt | 200 mV | 60 kHz | 5.8 | 8.6 | 0.72 | 0.74 |
| tt | 200 mV | 77.4 kHz (ring) | 6.1 | 8.9 | 0.70 | 0.72 |
| ff_hot | 150 mV | 318 kHz (ring), 0.1 us dead time | 14.6 | 20.1 | 0.65 | 0.88 |

With VCP held at 0.9 V the pump still delivers charge at 150 mV on every corner (0.49, 0.44 and 0.26 pC
per period at ss_cold, tt and ff_hot at the ring's frequency), so its clean-clock open-circuit voltage
stays above the 0.9 V row.

- **The pump's switches set little of the ss_cold time.** At ss_cold, 200 mV and 5 kHz the 4 pF pump
  with the old switches (10/0.5 and 4/0.5 um) took 7.1 periods to 0.53 V. Nfets of 20 or 40 um gave
  7.1 and 7.5, pfets of 16/0.5 um 6.5 and 4/0.35 um 6.0. With the same switches Cp of 1, 2 and 4 pF
  took 22.0, 12.1 and 7.1 periods and moved 0.35, 0.65 and 1.16 pC a period at 0.53 V, close to in
  proportion to Cp.
- **Short or wide pfets conduct backwards at ff_hot.** At ff_hot, 150 mV and 200 kHz with a 0.1 us
  dead time, the time to 0.53 V grew from 18.0 periods (4/0.5 um) to 25.1 (4/0.35 um), 25.5 (16/0.5 um)
  and 42 (16/0.35 um). The pfets stay at L = 0.5 um. At tt and 60 kHz the 4/0.35 um pfet was also
  slower (8.1 against 7.1 periods).
- **A pfet of w = 8 um falls in a weaker model bin.** With 10 um nfets it gave the same 7.1 periods
  as 4 um, while a second 4 um finger took the pump with 40 um nfets from 7.5 to 6.5 periods. The
  pfets are written as two 4 um fingers.
- **The ff_hot transfer is nfet-limited.** At ff_hot, 150 mV and 363 kHz the time to 0.53 V went from
  25.2 periods with 10 um nfets to 17.6, 14.1 and 12.6 with 20, 40 and 80 um. 80 um cut the charge
  into a held 0.9 V by a quarter, so the nfets are 40 um.
- **The booster's output cells could not drive the 4 pF pump (ratio 0.61 at tt, 150 mV).** With CF
  and the precharge pair scaled and the cells unchanged, CK2 swung only 0.47 VIN (booster bench, tt,
  150 mV, without the ring's timing MIMs). The pfets and nfets of both cells are four times wider.
- **The present CK driver cannot drive 342 pF flying capacitors.** `signoff sim signoff/truss.toml
  booster --corner tt,ss_cold --at vdd=0.15 --schematic --samples 0` reads 1.309 at tt and 1.409 at
  ss_cold. With a scratch copy of the driver whose stage 5 is six times and stage 4 three times wider
  (not kept), it reads 1.725 at tt and 1.777 at ss_cold. At tt the CK edges then take about 15% of
  the period and overlap CKB's, plate A rests at 0.75 VIN while B reaches only 1.54 VIN, and the
  pair's gate drive (B less A, 0.12 V) cannot lift A to VIN. With clean clocks A rests at 0.92 VIN.
  Wider copies of the driver did worse (stage 5 and 4 at ten and five times: 1.404), as did a doubled
  precharge pair (1.332 against 1.525) and CF at forty times the load (1.335).
- **booster_ratio_mismatch fails with the present driver.** With the wider scratch driver, the 20
  samples of `signoff sim signoff/truss.toml booster --corner tt --at vdd=0.15 --schematic --samples 20`
  read 1.160 to 1.741 without the ring's timing MIMs (11 below 1.6) and 1.527 to 1.783 with them (one
  below 1.6, sample 9). Without the MIMs the ring ran at 31.3 kHz on the lowest sample (14) and at
  24.4 kHz on the highest (5). The booster with clean clocks reads 1.830 to 1.842 over 20 fixed-seed
  samples at tt, 150 mV and 29 kHz, so the spread comes from the driver and the ring. CF stays at
  twenty times its load, because no lower ratio was shown to hold.

| Booster with clean clocks | Clock | Ratio |
|---|---|---|
| tt, 150 mV, CF 171, 252 and 342 pF, precharge pair scaled with CF | 29 kHz | 1.774, 1.815, 1.838 |
| tt, 150 mV, 20 samples, CF 342 pF | 29 kHz | 1.830 to 1.842 |
| ss_cold, 150 mV | 1.09 kHz | 1.868 |
| ss_cold, 200 mV | 4.28 kHz | 1.858 |
| ff_hot, 150 mV | 363 kHz | 1.670 (1.690 with output cells six times today's) |

### Ring oscillator

The ring keeps its five timing MIMs, because the booster does not hold booster_ratio_mismatch without
them on the present driver (above). `signoff sim signoff/truss_ro.toml ring --corner CORNER --at
vdd=0.15,0.2 --schematic --samples 0` with the 4 pF pump and the larger booster reads:

| Ring | tt | ss_cold | ff_hot |
|---|---|---|---|
| ring_khz at 150 mV, with the timing MIMs | 24.7 | 0.894 | 318 |
| ring_khz at 200 mV, with the timing MIMs | 77.3 | 3.52 | 667 |
| ring_khz at 150 mV, without them, before the pump and booster changed | 29.4 | 1.09 | 363 |
| ring_khz at 200 mV, without them, before the pump and booster changed | 91.1 | 4.28 | 759 |

The ring starts from rest at 150 mV at all three corners with and without the MIMs. At ss_cold the
present driver no longer lifts CK to 90% of VIN into the new CF, so the bench prints no CK edge times
there, and at ff_hot and 150 mV CK does not follow the ring, as before.

### VCP slope at the trip

The slope is the clean-clock pump's ramp from 0.55 to 0.68 V (130 mV over its time) at the free ring's
frequency for each corner and generator voltage (schematic, ring with its timing MIMs):

| Corner | 0.2 V | 0.3 V | 0.4 V |
|---|---|---|---|
| tt | 77.4 kHz, 2.9 mV/us | 472 kHz, 41 mV/us | 1436 kHz, 186 mV/us |
| ss_cold | 3.53 kHz, 0.15 mV/us | 40.0 kHz, 3.0 mV/us | 268 kHz, 34 mV/us |
| ff_hot | 668 kHz, 22 mV/us | 2044 kHz, 172 mV/us | 3955 kHz, 513 mV/us |

Above about 1 MHz VCP crosses 0.55 to 0.68 V in one or two periods, so the figure is the mean slope of
a staircase. A copy of the detector bench with its fast ramps at about 180 and 514 mV/us (the
committed bench keeps 12 and 42 mV/us until the pump grows) reads, through `signoff sim
signoff/truss.toml detector --corner CORNER --schematic --samples 0`:

| Corner | trip_v | trip_fast1_v (180 mV/us) | trip_fast2_v (514 mV/us) |
|---|---|---|---|
| tt | 0.536 V | 0.815 V | 0.847 V |
| ss_cold | 0.514 V | 0.867 V | 0.869 V |
| ff_hot | 0.581 V | 0.731 V | 0.822 V |

- **The trip rises above 0.68 V on the 4 pF pump's ramps.** Every fast trip is 0.73 to 0.87 V, so cold
  starts from 0.3 and 0.4 V would strobe above the 0.7 V window unless the slope near the trip is
  limited. The slope limiter below, tried on a copy of the SGU, held them on the detector bench but
  failed elsewhere, so it is not in the committed SGU.

### Slope limiter

The detector lags fast ramps because its mirror copies M2's drain displacement current. A probe copy
of the SGU on a 180 mV/us ramp at tt (current-fed scratch testbench, below) showed M2 drawing 2.06 nA
at VCP of 0.539 V, where its channel carries about 0.03 nA and M1 0.02 nA, so M1 only wins about 0.2 V
later. The pair runs at pA near the trip for the SGU's draw budget, so it cannot be made fast enough,
and we tried to limit the slope instead. The limiter was built on a copy of the SGU with the 4 pF pump
and the larger booster, and is not kept, for the failures listed at the end of this section.

XCLIM (0.45 pF) copies the ramp current onto LIM against XLEAK (110 um at L = 0.5 um, gate on tap1).
Below a threshold slope XLEAK holds LIM near VSS. Above it LIM rises and XSHUNT (60 um at L = 0.15 um)
takes what the pump gives beyond that slope, so the detector sees a limited ramp. XLIMOFF empties LIM
once STOP rises. The threshold follows XLEAK's current over the corners. On the 180 mV/us copy of the
scratch testbench VCP rises from 0.45 V to the trip at 15 mV/us at ss_cold, 14 at tt and 61 at ff_hot.

The scratch testbench holds copies of the SGU alone, each on 22 pF fed from a 3 V source through the
resistance that gives the named slope at 0.6 V (the slow copy of 0.15 mV/us runs to 4.2 ms), and is run
through `signoff sim` at the corner named on the schematic. It is not kept in the project. A copy of
the detector bench fed its fast copies the same way, with the current cut off once STOP rises, so that
a limiter on VCP can act on them (the committed bench keeps its voltage ramps).

| Run | tt | ss_cold | ff_hot |
|---|---|---|---|
| detector bench, trip_v | 0.515 V | 0.516 V | 0.576 V |
| detector bench, trip_fast1_v (180 mV/us) | 0.594 V | 0.625 V | 0.653 V |
| detector bench, trip_fast2_v (514 mV/us) | 0.622 V | 0.664 V | 0.674 V |
| scratch, time to the trip at 0.15 mV/us, against the SGU without the limiter | +0.7% | +4.0% | |

The slow start could not be checked on the whole macro. `signoff sim signoff/truss.toml coldstart
--corner ss_cold --at vdd=0.2 --schematic --samples 0` with the limiter leaves VCP at 17 mV after the
8 ms run, where the limiter cannot conduct, because today's CK driver does not clock the new booster
there (Ring oscillator, above).

The detector bench figures come from that copy, through `signoff sim signoff/truss.toml detector
--corner CORNER --schematic --samples 0`. Without the limiter the same bench reads 0.779 and 0.867 V for the fast
copies at tt, and the scratch testbench 0.831 and 0.941 V at ss_cold and 0.708 and 0.813 V at ff_hot.

Cold starts with the limiter, from `signoff sim signoff/truss.toml coldstart --corner CORNER --at
vdd=VDD --schematic --samples 0` (schematic pump and booster, today's CK driver):

| Corner, generator | vcp_strobe_v | pulse_us | droop_mv | vmax_v | strobe_count | vint_v |
|---|---|---|---|---|---|---|
| tt, 0.3 V | 0.575 | 14.8 | 17.7 | 1.71 | 1 | 1.17 |
| tt, 0.4 V | 0.589 | 11.4 | 29.7 | 1.75 | 1 | 1.22 |
| ff_hot, 0.3 V | 0.656 | 1.82 | 15.2 | 1.54 | 2 | 1.12 |
| ff_hot, 0.4 V | 0.574 | 3.81 | 52.4 | 1.59 | 1 | 1.21 |

Without the limiter the same runs read vcp_strobe_v of 0.783 V (tt, 0.4 V), 0.703 V (ff_hot, 0.3 V)
and 0.802 V (ff_hot, 0.4 V, with a pulse of 1.23 us and 20.0 mV of droop). At ff_hot from 0.3 V two
strobes of 1.78 us came without the limiter as well.

- **A compensating capacitance on sense moved the slow trip.** To cancel the mirrored displacement,
  5 to 20 fF from sense to VSS were added (scratch testbench). At tt 5 fF took the fast trips to 0.643
  and 0.766 V, but at ss_cold the slow trip fell to 0.454 V, at ff_hot the fast trips did not move, and
  10 fF tripped at 0.29 V at tt, because sense then lags VCP while the pair's currents are still pA. A
  dummy of M2's drain on sense did the same. Neither was kept.
- **A leak gated by tap1 follows VCP, so the limiter slowed the slow start at low VCP.** With a 30 um
  leak the current-fed ramp of 0.15 mV/us at ss_cold reached the trip 6.5% late, most of it between 0.25
  and 0.35 V, where tap1 is low. Its threshold also spreads widely over the corners: it held the
  3 mV/us copy to 0.23 mV/us at ss_cold, but let the 180 mV/us copy reach 84 mV/us at ff_hot. The leak
  is 110 um, which leaves 4.0% at ss_cold. A leak gated by tap2 was worse (13%).
- **A shunt at L = 0.5 um regulated too late at ff_hot.** Its gate load on LIM kept LIM from rising within
  the fast ramp, and the 514 mV/us copy tripped at 0.722 V (30 um) or 0.710 V (60 um at L = 0.25 um). At
  L = 0.15 um the gate is lighter and the trip is 0.677 V.
- **The shunt drained CS after the trip.** Without XLIMOFF, LIM stayed high once the ring stopped, and
  the cold start at tt from 0.4 V read a droop of 205 mV, a pulse of 128 us and VINT of 0.25 V
  (ff_hot, 0.4 V: 71 mV). XLIMOFF pulls LIM to VSS once STOP rises (29.7 mV and 11.4 us at tt).
- **No strobe at ss_cold from 0.4 V.** `signoff sim signoff/truss.toml coldstart --corner ss_cold --at
  vdd=0.4 --schematic --samples 0` with the limiter: VCP reached 0.44 V after 0.1 ms, fell back to
  0.36 to 0.38 V and stayed there until the period guard ended the run at 2.31 ms (strobe_count 0,
  vmax_v 0.463). The pump charges CS in one burst per clock edge, and the limiter responds to the
  slope within each burst rather than to the mean slope, which would explain the stall but was not
  confirmed (LIM was not saved). The limiter is not fit to keep until this is solved.
- **CS droop of 52 mV at ff_hot from 0.4 V.** CK stops about 2.3 us before the strobe, but VCP still
  rises in steps of 30 to 40 mV every 0.1 to 0.15 us for another microsecond, and the shunt pulls each
  step back, so VCP saws between 0.575 and 0.618 V. The droop figure counts the highest VCP of the 5 us before the pulse, so the sawtooth
  counts in full (the pulse itself loses 8 mV). It is not fixed.
- **The 60 um shunt at L = 0.15 um leaks at ff_hot.** With VCP held at 0.45 V for 5 ms (scratch
  testbench), the SGU drew 8.30 nA at ff_hot against 2.96 nA without the limiter (5.34 nA in XSHUNT),
  above 1% of the pump's 0.48 uA there (22 pF at 22 mV/us, ff_hot from 0.2 V). At ss_cold it drew
  14.6 pA against 11.8 pA (0.44% of 3.3 nA from 200 mV) and at tt 170 pA against 74 pA.
- **The fast trips spread above the window over mismatch.** `signoff sim signoff/truss.toml detector
  --corner tt --schematic --samples 20 -j 2` reads trip_v of 0.458 to 0.565 V (sigma 30.1 mV, against
  0.473 to 0.586 V before), trip_fast1_v of 0.567 to 0.723 V and trip_fast2_v of 0.607 to 0.733 V. The
  limiter's threshold rests on XLEAK's current, so it carries that device's threshold spread.
- **The slow trip at tt fell by 21 mV** on the detector bench (0.536 to 0.515 V), while ss_cold and
  ff_hot moved by 2 and 5 mV. Its cause was not looked into.

### Charge per period

The free ring's testbench at tt and 200 mV feeds the oscillator (ring and driver), the booster and the
pump from VIN through separate 0 V sources. The charge from each is taken from the ring's third rising
edge until VCP reaches 0.53 V and divided by the ring periods in that time. The run uses the wider
scratch driver, because the present one leaves VCP at 0.21 V after 25 periods.

| Block | Charge per period | Current at 77.6 kHz |
|---|---|---|
| Oscillator (ring and driver) | 37.5 pC | 2.91 uA |
| Booster | 7.2 pC | 0.56 uA |
| Pump (its VIN pin) | 0.54 pC | 0.04 uA |
| Total | 45.3 pC | 3.51 uA |

VCP took 26.1 periods to 0.53 V in that run, against 6.1 with clean clocks. At the extracted ring's
58.8 kHz (CI run of 2026-12-20, ring bench, tt, 200 mV) the same charge is 2.66 uA, inside the 4.5 uA
budget without the SGU. With the present driver the three blocks took 20.1, 6.5 and 0.23 pC per period
over the ring's 5th to 25th periods.

### Run time

- **The pump bench simulated 100 ms at tt** to settle VCP, which took most of its configuration's nine
  minutes in CI. It now stops once CK has travelled 100 periods and two low-pass copies of VCP, of 25
  and 50 periods in CK's own time, differ by less than 0.5 mV. On the schematic at tt and 150 mV
  (`signoff sim signoff/truss_pump.toml pump --corner tt --at vdd=0.15 --schematic --samples 0`) the run
  ends at 20 ms after 187 s of analysis and reads 1.0261 V, against 1.0276 V from the 100 ms run of the
  former bench. The 1.5 mV is the rest of the settling, as the criterion allows.
- **The booster bench ran about ten minutes at ff_hot and 150 mV**, where CK does not follow, until the
  ring had travelled 2000 periods. It now stops once the ring has travelled 300 periods more than ten
  times CK's travel, which took 100 s of CPU on the extracted core
  (`signoff sim signoff/truss.toml booster --corner ff_hot --at vdd=0.15 --samples 0`). The 20 mismatch
  samples at tt and 150 mV are unchanged by it (1.735 to 1.817 on the extracted core with the folded
  oscillator).
- **The ring bench's CK edge measures failed where CK does not reach 90% of VIN** (ss_cold, 150 mV), and
  signoff then took every figure of the run as missing, ring_khz included. CK's swing and edges are now
  read by benches/measure.py over the first ten CK periods (ck_swing, ck_edge), as on the booster bench,
  and the deck keeps only the ring frequency.

