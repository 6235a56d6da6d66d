Truss detector trip on a slow VCP ramp

.include circuits/truss.spice

* VCP SOURCE
* The ramp reaches CS through 1 Mohm (a 15 us lag, about 5 mV at 0.3 V/ms), so the pulse's draw shows as droop.
vramp ramp 0 pwl(0 0 0.1m 0.3 2.1m 0.9)
rramp ramp vcp 1meg
ccs vcp 0 15p

* SGU AND ITS LOAD
xsgu vcp 0 stop vpulse truss_sgu
xswitch sw vint vpulse 0 dis truss_switch
vgen gen 0 {vdd}
rgen gen vin 5
lind vin lx 82u
rind lx sw 1
rdis vint dis 1meg

* The inductor hands its energy to CINT within about 200 ns of the VPULSE fall. With the default
* tolerances and microsecond steps the solver can step across that transfer and lose most of it
* (VINT 0.28 V where a 0.1 us step limit gives 0.49 V), so the tolerance is tightened tenfold.
.options method=gear reltol=1e-4

.control
set num_threads=1
save v(vcp) v(stop)
tran 100n 2.1m 0 2u
set wr_singlescale
set wr_vecnames
wrdata detector.dat v(vcp) v(stop)
.endc
.end
