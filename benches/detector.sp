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

* Trapezoidal integration with microsecond steps loses much of the inductor's energy at the VPULSE
* fall (VINT 0.27 to 1.16 V for the same circuit). Gear integration holds VINT within 0.1% from 2 us to 0.1 us.
.options method=gear

.control
set num_threads=1
save v(vcp) v(stop)
tran 100n 2.1m 0 2u
set wr_singlescale
set wr_vecnames
wrdata detector.dat v(vcp) v(stop)
.endc
.end
