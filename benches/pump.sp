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
* periods holds CK's travel in thousands of periods. early and late follow VCP as seen at CK's
* edges, each a low-pass of 25 and 50 periods in CK's own time, so that a slow corner and a fast one
* settle by the same count of periods and the ripple between edges is not sampled. Their difference is
* 25 periods of VCP's slope. A run stops once CK has travelled 100 periods and that difference is under
* 0.5 mV, which leaves VCP within about 2 mV of its settled value where the pump settles in 100 periods.
bperiods 0 periods i = abs(ddt(v(ck))) / (2 * {vdd}) / 1000
cperiods periods 0 1
bearly 0 early i = (v(vcp) - v(early)) * abs(ddt(v(ck))) / (2 * {vdd}) / 25
cearly early 0 1
blate 0 late i = (v(vcp) - v(late)) * abs(ddt(v(ck))) / (2 * {vdd}) / 50
clate late 0 1
bsettled settled 0 v = u(v(periods) - 0.1) * u(0.5e-3 - abs(v(early) - v(late)))

* rings holds the ring's travel in thousands of periods. A run also stops once the ring has travelled
* 2000 periods more than ten times CK's travel, which happens only where the driver does not follow, so
* that such a corner does not run to the point limit with no clock. A clock that follows the ring
* travels as far as the ring, so it never meets this.
brings 0 rings i = abs(ddt(v(xring.r1))) / (2 * {vdd}) / 1000
crings rings 0 1
bnoclock noclock 0 v = v(rings) - 10 * v(periods)

* ngspice puts its gmin (1e-12 S by default) across every junction, and at ss_cold that leaks as much as
* the pump's off devices. An extracted netlist with one device a finger then read 0.75 V where the
* schematic read 0.83 V, and both read 1.07 V with gmin at 1e-15 S.
.options gmin=1e-15

* A run also stops after 300,000 time points, so that a corner stuck in a slow state cannot run for
* hours. A run that ends unsettled prints no voc_v, so that its row fails rather than reads low.

.control
set num_threads=1
stop after 300000
stop when v(settled) > 0.5
stop when v(noclock) > 2
save v(vcp) v(periods) v(early) v(late) v(settled) v(noclock)
tran 200n 4 0 20u
let last = length(time) - 1
let run_ms = 1000 * time[last]
let run_periods = 1000 * v(periods)[last]
let drift_mv = 1000 * (v(early)[last] - v(late)[last])
print run_ms run_periods drift_mv
rusage time accept
let voc = v(early)[last]
if v(settled)[last] > 0.5
  echo voc_v = $&voc
end
.endc
.end
