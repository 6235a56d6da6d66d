Design review
=============

The plan was reviewed before any design work by reviewers who had no part in it and worked from the
requirements and the plan alone. Each row below is a failing case they showed, with its fix and the bench
figure or row that covers it. Rows 15 to 18 come from a second reading of the plan and the specification,
and the last seven from a review of the second clock-chain pass, which worked from the plan, the design
as built and the figures measured on copies of the schematic.
Row names are those of signoff/truss.toml and its included limits.

.. list-table::
   :header-rows: 1
   :widths: 32 8 34 26

   * - Failing case
     - Severity
     - Fix
     - Covered by
   * - A leakage comparison has no hysteresis and little gain, so at 200 mV STOP halts the pump while the
       detector output sits mid-rail, VCP sags, the ring restarts and VCP parks with no clean strobe
     - serious
     - A Schmitt stage in the VCP domain squares the detector output, with hysteresis above the CS droop
       over the pulse, and drives STOP, M5, M8, M9 and the NOR
     - coldstart at every corner and generator voltage (strobe_time, vint_after_strobe, strobe_count)
   * - MN0's gate charge and the SGU load pull VCP back through the trip, STOP releases and a second strobe
       follows while DIS is low
     - serious
     - STOP is the OR of the squared detector output and the fired thyristor latch, which holds until VCP
       collapses
     - strobe_count (exactly 1, counted to the end of the 8 ms run)
   * - A flying capacitor of 4 times the pump load gives a boost ratio of 1.60 at best and 1.56 with a
       subthreshold precharge, below the row
     - serious
     - CF is at least 10 times the per-phase load (4 Cp plus plate parasitics), with Cp and CS made smaller;
       the booster bench also prints CK2 swing over VIN
     - booster_ratio, booster_ratio_mismatch, booster.ck2_over_vin
   * - The ring is far slower at ss_cold than planned, so 150 periods take 10 ms or more
     - serious
     - The pump strobes in about 25 periods, the ring is balanced for ss_cold, and a devices bench measures
       subthreshold currents at every corner first. That bench showed the nfet, not the pfet, to be the weak
       device on this kit (Design notes, Devices)
     - strobe_time and strobe_periods at ss_cold; devices bench
   * - An inductor current floor of 1.3 mA leaves VINT at 0.51 V at ss_cold, 0.2 V, because MP1 drops its
       threshold plus overdrive and CINT is 167 pF at cap high
     - serious
     - The floor is 1.6 mA at ss_cold, cap high, 150 mV, on the weakest sample
     - vint_after_strobe at ss_cold, vint_mismatch, strobe.il_ma
   * - The cold-start run ended before vint_v existed, and a leakage-timed pulse cannot hold a fixed 2 to 200 us
       window over corners
     - serious
     - The runs last 8 ms whatever the strobe time; the pulse must last 2 us or more with a CS droop under
       30 mV over the whole pulse
     - pulse_width and cs_droop at every corner
   * - MP1 sized near its threshold at ss_cold leaks 1 to 20 uA backwards at ff_hot, draining CINT before
       vint_v is read and hiding the macro's draw in the disabled bench
     - serious
     - MP1 is sized for its threshold plus 0.1 V at ss_cold with L above minimum; its reverse leakage is
       budgeted at 0.2 uA at ff_hot
     - disabled_vint_current, vint_hold
   * - No trip of 0.5 to 0.7 V comes from lvt devices of one type, and a pfet threshold moves 0.32 V over
       corners
     - serious
     - The trip is an nfet_01v8_lvt threshold at long L plus a leakage-comparison term n Vt ln(ratio), so
       MN0's overdrive at the strobe tracks it
     - detector_trip at every corner, detector_trip_mismatch over 20 samples
   * - The model applied the detector spread in the favourable direction and came out 15 to 30 mV optimistic
     - serious
     - Reachability is tested against the trip plus 3 sigma less half the ripple, VINT at the trip less
       3 sigma
     - the model's own test with a known answer (the model is not built yet and is listed in
       signoff/pending)
   * - Before the generator step VPULSE and VCP/2 are both 0 V, so a relative strobe threshold fires at once
     - minor
     - The strobe is VPULSE rising through a fixed 0.25 V
     - tests/test_measure.py (test_strobe_level_is_fixed_not_relative)
   * - A strobe bench precharged close to the trip starts some samples with the latch already fired
     - minor
     - CS is precharged to 0.45 V, below the lowest trip, from an operating point
     - strobe bench, vint_mismatch
   * - DIS is not at 0 V before the strobe, because MP1 conducts forward and VINT rests near VIN
     - minor
     - DIS has no effect at 0.4 V or less at tt, ss_cold and ff_hot (its threshold falls below 0.4 V at
       0 C with typical or fast transistors) and stops the ring at 0.6 V or more; coldstart and ramp tie
       DIS to VINT through 1 Mohm
     - coldstart and ramp benches
   * - Charging CS through the pump and booster takes about nine times the charge stored, leaving the 3 uA
       budget nothing for overheads
     - minor
     - Smaller Cp and CS, and a budget of 4 uA against the 6 uA row
     - coldstart_current
   * - The CPU estimate left out the ramp runs, the model's slow corners, the analog configurations and
       the fault reruns
     - minor
     - The estimate is about 160 CPU minutes, and the model searches four generator voltages at most
     - CI run time recorded in the README
   * - A generator that rises over seconds lets VCP follow the pump's open-circuit voltage, so on ff_hot the
       strobe fires near 60 mV and VINT stays near 0.5 V, while the latch blocks any later strobe
     - serious
     - Not fixed yet. The fix needs the latch to re-arm after each pulse, which is the later brown-out work;
       a slow-ramp bench comes with it
     - listed in signoff/pending (slow_ramp_restart)
   * - Once the main converter runs, VPULSE is held low only by a buffer supplied from a collapsed VCP, and
       each 1.8 V rise of SW couples through MN0's gate-drain capacitance
     - serious
     - An nfet gated by DIS holds VPULSE to VSS; the disabled bench switches SW from 0 V to above VINT with
       a real switch and bounds the VPULSE peak. It holds at tt and ff_hot, not yet at ss_cold, where DIS
       is only 0.6 V
     - disabled_switch_hold, disabled_no_strobe (the ss_cold miss is listed in signoff/pending)
   * - With DIS asserted only after the ring has run, a dead DIS device still passes the disabled current:
       the SGU fires, STOP halts the ring and the averaging window sees an idle macro
     - serious
     - The disabled bench asserts DIS before the generator step and counts CK edges and VPULSE pulses from
       the step on; the planted fault that removes the DIS device is aimed at those rows
     - disabled_no_clock, disabled_no_strobe, fault ring_without_dis
   * - The booster ratio averaged over both branches hides one branch below 1.6
     - serious
     - The ratio is the lower of CK2 over CK and CKB2 over CKB
     - booster_ratio, booster_ratio_mismatch; tests/test_measure.py with unequal branches in both orders

Review of the corner plan
-------------------------

Once the first cut had run at every corner, the plan's section on the corners was reviewed by one
reviewer who had no part in it, working from the specification, the locked rows, the first-cut netlists
and the design notes. Each row is a failing case shown there.

.. list-table::
   :header-rows: 1
   :widths: 32 8 34 26

   * - Failing case
     - Severity
     - Fix
     - Covered by
   * - At ss_cold and 200 mV the first cut's CK driver needs about 76 us to lift its load, against a
       33 us half period at 15 kHz, and a driver sized to follow spends the tt current
     - serious
     - Each driver stage's pull-down gate is bootstrapped by a MIM to about 1.8 VIN, and the tt current is
       budgeted as charge per period times the tt frequency (0.88 uA from the step to the strobe). Not
       closed: the CK rise at ss_cold is 53 us against a tenth of the period (29 us), the ring reaches only
       3.4 kHz there, and the driver does not follow at ff_hot and 150 mV (listed in signoff/pending)
     - coldstart_current at tt, booster_ratio at ff_hot, strobe_time at ss_cold, ring bench (ck_rise_us,
       ck_fall_us)
   * - A target spread of 100 undoes the cell balance that lets the ring start at 150 mV
     - serious
     - The cell balance is chosen for a start from rest at 150 mV on every corner first and for speed
       second, with no spread target. The ring starts at tt, ss_cold and ff_hot, but not at sf or fs,
       where no balance was found (listed in signoff/pending)
     - booster_ratio at 150 mV on every corner (its ring must start), `make crossed`
   * - A leakage-matched trip carries no threshold term and is lowest at ss_cold, where MN0 then needs
       tens of mm
     - serious
     - The trip is 3 n Vt ln(170) from an nfet pair on a MIM divider, with no pfet leakage against an
       nfet leakage, and the strobe is made strong at the lowest trip by bootstrapping VPULSE to about
       1.7 VCP, so a 50 um MN0 carries 2.6 mA at ss_cold on the weakest sample
     - detector_trip, detector_trip_mismatch, vcp_strobe, inductor_current, inductor_current_mismatch,
       vint_after_strobe and vint_mismatch
   * - A 30 mV droop, CS of 22 pF and 1.6 mA at ss_cold cannot hold together while MN0's gate is charged
       from CS
     - serious
     - The bootstrap needs a 50 um MN0, whose gate takes about 0.3 pC, and CDEL sits on VSS, so CS stays
       at 22 pF with a droop of 6 to 27 mV
     - cs_droop, pulse_width, inductor_current, vint_after_strobe at every corner, coldstart_current at tt
   * - MN0 with its body tied to its gate drains CS through its source junction at ff_hot
     - serious
     - MN0's body is on VSS, and no forward body bias is used
     - cs_droop and pulse_width at ff_hot, disabled_switch_hold
   * - The run-time count assumed that CI keeps all 8 cores busy
     - minor
     - CI's wall and CPU time are measured after each change to the benches and recorded in the README
     - README, Run time
   * - The extracted oscillator could hold thousands of devices
     - minor
     - The drawn blocks use multi-finger devices with fingers of up to 10 um. Magic still extracts the
       oscillator as 796 fingers, so `make extract` joins each MOSFET's parallel fingers into one device
       of m fingers before simulation, and the CPU times are recorded
     - README, Run time
   * - A drawn block loses its estimated wire loads, so it is bare where another block's analog
       configuration uses it as a schematic neighbour
     - minor
     - The pump bench puts the booster's CF bottom plates back on CK and CKB, and each analog
       configuration's row judges its own drawn block, with the neighbours as drive and load
     - pump_voc, booster_ratio and ring_frequency in the analog configurations
   * - CF at ten times the per-phase load cannot hold the booster ratio once the ring loses its timing
       MIMs (1.64 nominal at twenty times, and k/(k+1) costs another 4.5% at ten times)
     - serious
     - CF is sized by booster_ratio_mismatch at tt and 150 mV with the ring and Cp that are kept, at
       twenty times the load unless the samples show less. For the 4 pF pump that is 342 pF, which
       reads 1.830 to 1.842 over 20 samples with clean clocks but 1.31 with the present driver, so CF,
       Cp and the ring's MIMs stay as they are until the driver is replaced (Design notes, Clock chain,
       second pass)
     - booster_ratio_mismatch (20 samples, extracted booster) and booster_ratio at every corner
   * - A faster pump lifts the trip out of its window on cold starts from 0.4 V, because the detector
       lags VCP slopes of tens of mV/us
     - serious
     - The VCP slope at the trip is computed for every cold start from 0.2 to 0.4 V with the 4 pF pump
       (up to 513 mV/us at ff_hot, 0.4 V), and the detector's trip at those slopes is 0.73 to 0.87 V.
       Cp is not raised until the trip holds there. The committed pump keeps Cp of 1 pF, whose
       fastest cold start trips at 0.679 V
     - vcp_strobe and pulse_width at 0.4 V on every corner, detector bench fast ramps
   * - A lift of 0.15 V above VIN cannot come from a doubler at 150 mV, and the stage that switches the
       doubler's plates is the failed kind
     - serious
     - The driver's rules take the lift as what a loaded doubler gives (about 1.75 VIN), with the nfets
       sized against the pfet leakage there, and budget the plate stage first. Two lifted-gate
       attempts are recorded, neither clocks at ff_hot and 150 mV, so the bootstrapped driver stays
       and its rows are open
     - driver_swing and driver_edge on the booster bench at ss_cold (150 and 200 mV), ff_hot
       (150 mV) and tt (100 mV), driver_swing in the oscillator's configuration, booster_ratio at
       ff_hot and 150 mV extracted
   * - The ss_cold strobe budget left out the start and the model's higher trip
     - serious
     - The budget runs from the generator step, with 0.5 ms to the first full CK2 edge, and the pump's
       transfers are shown with clean clocks up to the trip plus 3 sigma (9.4 periods to 0.64 V at
       ss_cold, 200 mV and 5 kHz with Cp of 4 pF). Not built yet, because Cp waits for the driver
     - strobe_time and strobe_periods at ss_cold, model_strobe_time at ss_cold
   * - MN0 sized for the weakest strobe breaks the droop and overloads the limiter at the strong end
     - serious
     - MN0's width is to be bounded by the droop at ff_hot and by SW at ss_cold and tt from 0.4 V at the
       trip plus 3 sigma, and the weakest strobe closed inside that bound by a smaller trip spread.
       Not built yet
     - cs_droop at ff_hot, node_voltage at every corner from 0.4 V, vmin_model at ss_cold
   * - The weakest strobe at sf and 0 C misses the 0.66 V budget, because the limiter's knee falls to
       1.3 V while MP1 drops 0.77 to 0.84 V
     - minor
     - sf_cold joins the weakest-strobe budget in `make crossed`, with the limiter's knee held above
       0.66 V plus MP1's drop. Not built yet
     - `make crossed`, strobe bench at sf_cold at the weakest trip
   * - The CI budget assumed 5.5 busy cores, and the pump's tt run took most of its configuration's
       nine minutes
     - minor
     - The pump bench stops on a settling test counted in CK periods, the booster bench stops once the
       ring runs 300 periods ahead of a CK that does not follow, and the measured CI time and its
       longest runs are recorded
     - README, Run time
