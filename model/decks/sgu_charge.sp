Truss SGU charge on a VCP ramp below the trip

* VCP SOURCE
* The ramp takes 300 us to 0.45 V, about twice the slope of a cold start at tt, because CDEL follows VCP
* through M5 and CBOOT through the precharge pfet, and on a 30 us ramp both lag VCP by over 0.1 V.
vcp vcp 0 pwl(0 0 300u 0.45)

* SGU AND ITS LOAD
xsgu vcp 0 stop vpulse truss_sgu
xswitch sw vint vpulse 0 dis truss_switch
vgen gen 0 {vin}
rgen gen vin 5
lind vin lx 82u
rind lx sw 1
rdis vint dis 1meg

.control
set num_threads=1
save v(vcp) i(vcp) v(stop) v(vpulse) v(xsgu.delay) v(xsgu.boot)
tran 100n 300u 0 1u
set wr_singlescale
set wr_vecnames
wrdata ramp.dat v(vcp) i(vcp) v(stop) v(vpulse) v(xsgu.delay) v(xsgu.boot)
.endc
.end
