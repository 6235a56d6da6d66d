Truss with DIS asserted before the generator rises

.include circuits/truss.spice

* GENERATOR AND INDUCTOR
vgen gen 0 pwl(0 0 10u 0 11u {vdd})
rgen gen vin 5
lind vin lx 82u
rind lx sw 1

* MACRO
xtruss vin 0 sw vint dis truss
vvint vintsource 0 {vint}
rvint vintsource vint 100
vdis dis 0 {vint}

* MAIN CONVERTER SWITCH
* From 1.6 ms the main converter's switch runs at 100 kHz, so SW swings from 0 V to above VINT with real edges.
xmain sw gate 0 0 sky130_fd_pr__nfet_01v8_lvt w=1000 l=0.15 ad=290 as=290 pd=2000.6 ps=2000.6
vgate gate 0 pulse(0 1.8 1.6m 10n 10n 1u 10u)

* Trapezoidal integration with microsecond steps loses much of the inductor's energy at the VPULSE
* fall (VINT 0.27 to 1.16 V for the same circuit). Gear integration holds VINT within 0.1% from 2 us to 0.1 us.
.options method=gear

.control
set num_threads=1
save v(vin) v(sw) v(xtruss.ck) v(xtruss.vpulse) i(vgen) i(vvint)
tran 100n 1.8m 0 2u
set wr_singlescale
set wr_vecnames
wrdata disabled.dat v(vin) v(sw) v(xtruss.ck) v(xtruss.vpulse) i(vgen) i(vvint)
.endc
.end
