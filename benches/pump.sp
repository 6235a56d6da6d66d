Truss charge pump open-circuit voltage, driven by the macro's own ring and booster

.include circuits/truss_ro.spice
.include circuits/truss_booster.spice
.include circuits/truss_pump.spice

* GENERATOR
vgen gen 0 pwl(0 0 10u 0 11u {vdd})
rgen gen vin 5

* RING, BOOSTER AND PUMP
* STOP and DIS rest low, so the ring runs. CS inside the pump is the only load on VCP.
xring vin 0 0 0 ck ckb truss_ro
xbooster vin 0 ck ckb ck2 ckb2 truss_booster
xpump vin 0 ck2 ckb2 vcp truss_pump

* ESTIMATED WIRE LOADS
* The booster's schematic lost its plate parasitics when it was drawn, so the bench puts back the one
* that loads the ring: each flying capacitor's bottom plate on CK or CKB.
cwck ck 0 20f
cwckb ckb 0 20f
cwck2 ck2 0 20f
cwckb2 ckb2 0 20f
cbpck ck 0 820f
cbpckb ckb 0 820f

* RUN LENGTH
* periods holds CK's travel in thousands of periods. A run stops once it has both 500 periods and
* 100 ms: VCP settles within about 250 periods at ss_cold (4 ms each), while at ff_hot, where CK
* hardly moves, VCP creeps up through leakage with a time constant of some 20 ms.
bperiods 0 periods i = abs(ddt(v(ck))) / (2 * {vdd}) / 1000
cperiods periods 0 1
bguard guard 0 v = min(v(periods) / 0.5, time / 0.1)

* rings holds the ring's travel in thousands of periods. A run also stops once the ring has travelled
* 2000 periods more than ten times CK's travel, which happens only where the driver does not follow
* (ff_hot), so that such a corner does not run to the point limit with no clock. A clock that follows
* the ring travels as far as the ring, so it never meets this.
brings 0 rings i = abs(ddt(v(xring.r1))) / (2 * {vdd}) / 1000
crings rings 0 1
bnoclock noclock 0 v = v(rings) - 10 * v(periods)

* ngspice puts its gmin (1e-12 S by default) across every junction, and at ss_cold that leaks as much as
* the pump's off devices. An extracted netlist with one device a finger then read 0.75 V where the
* schematic read 0.83 V, and both read 1.07 V with gmin at 1e-15 S.
.options gmin=1e-15

* A run also stops after 300,000 time points, more than twice what the longest corner takes
* (ss_cold, about 100,000), so that a corner stuck in a slow state cannot run for hours.

.control
set num_threads=1
stop after 300000
stop when v(guard) > 1
stop when v(noclock) > 2
save v(vcp) v(periods) v(guard) v(noclock)
tran 200n 4 0 20u
let t_end = time[length(time) - 1]
let t_early = 0.6 * t_end
let t_late = 0.8 * t_end
meas tran vcp_early avg v(vcp) from=$&t_early to=$&t_late
meas tran vcp_late avg v(vcp) from=$&t_late to=$&t_end
let run_ms = 1000 * t_end
let run_periods = 1000 * v(periods)[length(time) - 1]
let drift_mv = 1000 * (vcp_late - vcp_early)
print run_ms run_periods drift_mv
rusage time accept

* VCP counts as settled once its mean over the last fifth of the run is within 4 mV of that over the
* fifth before. At tt the mean over 10 ms still wanders by about 2 mV with the time steps that fall on
* the ripple, so shorter windows would read a settled VCP as moving. A run that ends unsettled prints
* no voc_v, so that its row fails rather than reads low.
if abs(drift_mv) < 4
  echo voc_v = $&vcp_late
end
.endc
.end
