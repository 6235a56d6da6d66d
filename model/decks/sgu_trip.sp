Truss detector trip on the slow ramp

* VCP SOURCE
vramp ramp 0 pwl(0 0 0.1m 0.3 2.1m 0.9)
rramp ramp vcp 1meg
ccs vcp 0 15p

* SGU AND ITS LOAD
xsgu vcp 0 stop vpulse truss_sgu
xswitch sw vint vpulse 0 dis truss_switch
vgen gen 0 {vin}
rgen gen vin 5
lind vin lx 82u
rind lx sw 1
rdis vint dis 1meg

* TRIP FLAG
* Positive once STOP is 0.1 V above VCP/2. It is held low under 0.1 V of VCP, where STOP and VCP both
* start near 0 V, and drives nothing.
bflag flag 0 v = v(vcp) > 0.1 ? v(stop) - v(vcp) / 2 - 0.1 : -1

.options method=gear reltol=1e-4

.control
set num_threads=1
stop after 20000
stop when v(flag) > 0
save v(vcp) v(stop) v(flag)
tran 100n 2.1m 0 2u
set wr_singlescale
set wr_vecnames
wrdata trip.dat v(vcp) v(stop)
.endc
.end
