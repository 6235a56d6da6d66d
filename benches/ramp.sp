Truss start from a generator that rises over 2 ms

.include circuits/truss.spice

* GENERATOR AND INDUCTOR
vgen gen 0 pwl(0 0 2m {vdd})
rgen gen vin 5
lind vin lx 82u
rind lx sw 1

* MACRO
xtruss vin 0 sw vint dis truss
rdis vint dis 1meg

* Trapezoidal integration with microsecond steps loses much of the inductor's energy at the VPULSE
* fall (VINT 0.27 to 1.16 V for the same circuit). Gear integration holds VINT within 0.1% from 2 us to 0.1 us.
.options method=gear

.control
set num_threads=1
save v(vin) v(sw) v(vint) v(xtruss.ck) v(xtruss.vcp) v(xtruss.vpulse) i(vgen)
tran 100n 10m 0 2u
set wr_singlescale
set wr_vecnames
wrdata ramp.dat v(vin) v(sw) v(vint) v(xtruss.ck) v(xtruss.vcp) v(xtruss.vpulse) i(vgen)
.endc
.end
