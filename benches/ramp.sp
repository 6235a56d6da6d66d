Truss start from a generator that rises over 2 ms

.include circuits/truss.spice

* GENERATOR AND INDUCTOR
vgen gen 0 pwl(0 0 2m {vdd})
rgen gen vin 5
lind vin lx 82u
rind lx sw 1

* PERIOD GUARD
* periods holds CK's travel in thousands of periods at the full generator voltage. A run with no
* strobe stops at 1000 of them, so that a fast corner does not simulate 10 ms of a MHz ring.
bperiods 0 periods i = abs(ddt(v(xtruss.ck))) / (2 * {vdd}) / 1000
cperiods periods 0 1

* A run also stops after 80,000 time points, more than three times what a cold start with a strobe takes
* at any corner (24,300), so that a corner stuck in a slow state cannot run for hours.

* MACRO
xtruss vin 0 sw vint dis truss
rdis vint dis 1meg

* The inductor hands its energy to CINT within about 200 ns of the VPULSE fall. With the default
* tolerances and microsecond steps the solver can step across that transfer and lose most of it
* (VINT 0.28 V where a 0.1 us step limit gives 0.49 V), so the tolerance is tightened tenfold.
.options method=gear reltol=1e-4

* A macro with no battery starts with every node at 0 V, so the run starts there (uic) and not from
* an operating point, which ngspice would reach only through its transient fallback.

.control
set num_threads=1
stop after 80000
stop when v(periods) > 1
save v(periods) v(vin) v(sw) v(vint) v(dis) v(xtruss.ck) v(xtruss.vcp) v(xtruss.vpulse) i(vgen)
tran 100n 10m 0 2u uic
set wr_singlescale
set wr_vecnames
wrdata ramp.dat v(vin) v(sw) v(vint) v(dis) v(xtruss.ck) v(xtruss.vcp) v(xtruss.vpulse) i(vgen)
.endc
.end
