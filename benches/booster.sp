Truss clock booster in the running macro

.include circuits/truss.spice
.include circuits/truss_booster.spice
.include circuits/truss_pump.spice
.include circuits/truss_sgu.spice
.include circuits/truss_switch.spice

* GENERATOR AND INDUCTOR
vgen gen 0 pwl(0 0 10u 0 11u {vdd})
rgen gen vin 5
lind vin lx 82u
rind lx sw 1

* PERIOD GUARD
* periods holds CK's travel and rings the ring's, in periods. Edge ringing and the start transient
* inflate CK's travel up to five times, so a run stops once CK has travelled 200 periods, well past the
* 21 edges measured. A run also stops once the ring has travelled 300 periods more than ten times CK's
* travel, which happens only where CK does not follow the ring, so that such a corner does not simulate
* 2000 periods of a fast ring (ten minutes of CPU at ff_hot, 150 mV).
bperiods 0 periods i = abs(ddt(v(xtruss.ck))) / (2 * {vdd})
cperiods periods 0 1
brings 0 rings i = abs(ddt(v(xtruss.xring.r1))) / (2 * {vdd})
crings rings 0 1
bnoclock noclock 0 v = v(rings) - 10 * v(periods)

* A run also stops after 150,000 time points, more than three times what the slowest corner (ss_cold)
* needs for the periods measured, and once the strobe comes, because DIS then stops the ring and the run
* would otherwise go on to 200 ms with no clock.

* MACRO
xtruss vin 0 sw vint dis truss
rdis vint dis 1meg

* The inductor hands its energy to CINT within about 200 ns of the VPULSE fall. With the default
* tolerances and microsecond steps the solver can step across that transfer and lose most of it
* (VINT 0.28 V where a 0.1 us step limit gives 0.49 V), so the tolerance is tightened tenfold.
.options method=gear reltol=1e-4

.control
set num_threads=1
stop after 150000
stop when v(periods) > 200
stop when v(noclock) > 300
stop when v(xtruss.vpulse) > 0.25
save v(periods) v(rings) v(noclock) v(xtruss.vpulse) v(vin) v(xtruss.ck) v(xtruss.ckb) v(xtruss.ck2) v(xtruss.ckb2)
tran 100n 200m 0 5u
set wr_singlescale
set wr_vecnames
wrdata booster.dat v(vin) v(xtruss.ck) v(xtruss.ckb) v(xtruss.ck2) v(xtruss.ckb2)
.endc
.end
