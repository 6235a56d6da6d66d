Truss strobe from a precharged storage capacitor

.include circuits/truss.spice

* GENERATOR AND INDUCTOR
vgen gen 0 pwl(0 0 10u 0 11u {vdd})
rgen gen vin 5
lind vin lx 82u
vil lx lxs 0 ; senses the inductor current for the step guard
rind lxs sw 1

* MACRO
xtruss vin 0 sw vint dis truss
rdis vint dis 1meg

* CS starts at 0.45 V, below the lowest trip, so no sample starts with its latch fired. At that VCP the
* thyristor latch has two DC states, so the operating point is solved with the latch held armed.
.ic v(xtruss.vcp)=0.45 v(xtruss.stop)=0 v(xtruss.xsgu.fired)=0 v(xtruss.xsgu.det)=0 v(xtruss.xsgu.delay)=0.45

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

.control
set num_threads=1
save v(vint) v(xtruss.vpulse) i(lind) v(xtruss.vcp)
tran 100n 3m 0 2u
set wr_singlescale
set wr_vecnames
wrdata strobe.dat v(vint) v(xtruss.vpulse) i(lind) v(xtruss.vcp)
.endc
.end
