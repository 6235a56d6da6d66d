Truss cold start from a generator step

.include circuits/truss.spice

* GENERATOR AND INDUCTOR
vgen gen 0 pwl(0 0 10u 0 11u {vdd})
rgen gen vin 5
lind vin lx 82u
vil lx lxs 0 ; senses the inductor current for the step guard
rind lxs sw 1

* PERIOD GUARD
* periods holds CK's travel in thousands of periods, which edge ringing inflates about twice. A run
* with no strobe stops at 1000 of them, past the 300 periods that strobe_periods allows, so that a fast
* corner does not simulate 8 ms of a MHz ring.
bperiods 0 periods i = abs(ddt(v(xtruss.ck))) / (2 * {vdd}) / 1000
cperiods periods 0 1

* A run also stops after 80,000 time points, more than three times what a cold start with a strobe takes
* at any corner (24,300), so that a corner stuck in a slow state cannot run for hours.

* MACRO
xtruss vin 0 sw vint dis truss
rdis vint dis 1meg ; VINT-domain driver of DIS, its worst case before the strobe

* STEP GUARD
* The inductor hands its energy to CINT within about 200 ns of the pulse end, and the latch that ends
* the pulse regenerates within a step. With microsecond steps the solver stepped across both (coldstart
* at tt and 0.2 V read VINT 0.90 V, the strobe bench 1.117 V with its pulse 1.3 us short, where a 0.1 us
* step limit gives 1.05 and 1.160 V). The guard is a 20 ns lag, apart from the macro, on the inductor
* current and, while VPULSE is high, on a 1 MHz sine. Its truncation error holds the step short during
* the pulse and the transfer only.
bflag flag 0 v = 1000 * i(vil) + 0.5 * (1 + tanh((v(xtruss.vpulse) - 0.25) / 0.02)) * sin(2 * pi * 1e6 * time)
rlag flag lag 1k
clag lag 0 20p

* SOLVER
.options method=gear reltol=1e-4

* A macro with no battery starts with every node at 0 V, so the run starts there (uic) and not from
* an operating point, which ngspice would reach only through its transient fallback.

.control
set num_threads=1
stop after 80000
stop when v(periods) > 1
save v(periods) v(vin) v(sw) v(vint) v(dis) v(xtruss.ck) v(xtruss.vcp) v(xtruss.vpulse) i(vgen)
tran 100n 8m 0 2u uic
set wr_singlescale
set wr_vecnames
wrdata coldstart.dat v(vin) v(sw) v(vint) v(dis) v(xtruss.ck) v(xtruss.vcp) v(xtruss.vpulse) i(vgen)
.endc
.end
