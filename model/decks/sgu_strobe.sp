Truss natural strobe from the SGU on a slow VCP ramp

* VCP SOURCE
* The ramp of the detector bench, through 1 Mohm into CS, so that the detector starts from 0 V.
vramp ramp 0 pwl(0 0 0.1m 0.3 2.1m 0.9)
rramp ramp vcp 1meg
xcs vcp 0 sky130_fd_pr__cap_mim_m3_1 w=30 l=30 m=12 ; CS as in the pump

* GENERATOR AND INDUCTOR
vgen gen 0 pwl(0 0 10u 0 11u {vin})
rgen gen vin 5
lind vin lx 82u
vil lx lxs 0 ; senses the inductor current for the step guard
rind lxs sw 1

* SGU AND SWITCH
xsgu vcp 0 stop vpulse truss_sgu
xswitch sw vint vpulse 0 dis truss_switch
rdis vint dis 1meg

* STEP GUARD
* With microsecond steps the solver steps across the 200 ns transfer into CINT and the latch that ends
* the pulse. A 20 ns lag on the inductor current and, while VPULSE is high, on a 1 MHz sine holds the
* step short during the pulse and the transfer only.
bflag flag 0 v = 1000 * i(vil) + 0.5 * (1 + tanh((v(vpulse) - 0.25) / 0.02)) * sin(2 * pi * 1e6 * time)
rlag flag lag 1k
clag lag 0 20p

* END OF RUN
* done rises 1 V per 100 us once the latch has fired and VPULSE is low again, and the run stops at 0.4 V.
bdone 0 done i = 1e-8 * (v(xsgu.fired) > v(vcp) / 2 + 0.05) * (v(vpulse) < 0.25)
cdone done 0 1p
rdone done 0 1t ; gives done a DC path

.options method=gear reltol=1e-4

.control
set num_threads=1
stop after 40000
stop when v(done) > 0.4
save v(vcp) v(vpulse) v(sw) v(vint) i(vil) v(done)
tran 100n 2.5m 0 2u
set wr_singlescale
set wr_vecnames
wrdata strobe.dat v(vcp) v(vpulse) v(sw) v(vint) i(vil)
.endc
.end
