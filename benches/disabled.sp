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

* The inductor hands its energy to CINT within about 200 ns of the VPULSE fall. With the default
* tolerances and microsecond steps the solver can step across that transfer and lose most of it
* (VINT 0.28 V where a 0.1 us step limit gives 0.49 V), so the tolerance is tightened tenfold.
.options method=gear reltol=1e-4

.control
set num_threads=1
save v(vin) v(sw) v(xtruss.ck) v(xtruss.vpulse) i(vgen) i(vvint)
tran 100n 1.8m 0 2u
set wr_singlescale
set wr_vecnames
wrdata disabled.dat v(vin) v(sw) v(xtruss.ck) v(xtruss.vpulse) i(vgen) i(vvint)
.endc
.end
