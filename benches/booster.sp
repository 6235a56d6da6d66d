Truss clock booster in the running macro

.include circuits/truss.spice

* GENERATOR AND INDUCTOR
vgen gen 0 pwl(0 0 10u 0 11u {vdd})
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
save v(vin) v(xtruss.ck) v(xtruss.ckb) v(xtruss.ck2) v(xtruss.ckb2)
tran 100n 100m 0 5u
set wr_singlescale
set wr_vecnames
wrdata booster.dat v(vin) v(xtruss.ck) v(xtruss.ckb) v(xtruss.ck2) v(xtruss.ckb2)
.endc
.end
