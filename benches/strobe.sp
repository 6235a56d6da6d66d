Truss strobe from a precharged storage capacitor

.include circuits/truss.spice

* GENERATOR AND INDUCTOR
vgen gen 0 pwl(0 0 10u 0 11u {vdd})
rgen gen vin 5
lind vin lx 82u
rind lx sw 1

* MACRO
xtruss vin 0 sw vint dis truss
rdis vint dis 1meg

* CS starts at 0.45 V, below the lowest trip, so no sample starts with its latch fired. At that VCP the
* thyristor latch has two DC states, so the operating point is solved with the latch held armed.
.ic v(xtruss.vcp)=0.45 v(xtruss.stop)=0 v(xtruss.xsgu.fired)=0 v(xtruss.xsgu.det)=0 v(xtruss.xsgu.delay)=0.45

* The inductor hands its energy to CINT within about 200 ns of the VPULSE fall. With the default
* tolerances and microsecond steps the solver can step across that transfer and lose most of it
* (VINT 0.28 V where a 0.1 us step limit gives 0.49 V), so the tolerance is tightened tenfold.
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
