Truss detector trip on slow and fast VCP ramps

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

* FAST RAMPS
* Two more copies see the VCP slopes of cold starts from 0.4 V, about 12 mV/us at tt and 42 mV/us at
* ff_hot, through 10 kohm into 22 pF. Their trips (VCP as stopfast rises through vcpfast/2) show how far
* the trip moves with the ramp rate. The ramps start at 20 us, after the generator has settled. Their
* switches draw from the generator through 1 kohm in place of the inductor, which only the trip needs.
vfast1 rampfast1 0 pwl(0 0 20u 0 95u 0.9)
rfast1 rampfast1 vcpfast1 10k
cfast1 vcpfast1 0 22p
xsgufast1 vcpfast1 0 stopfast1 vpulsefast1 truss_sgu
xswitchfast1 swfast1 vintfast1 vpulsefast1 0 disfast1 truss_switch
rlfast1 vin swfast1 1k
rdisfast1 vintfast1 disfast1 1meg
vfast2 rampfast2 0 pwl(0 0 20u 0 41.4u 0.9)
rfast2 rampfast2 vcpfast2 10k
cfast2 vcpfast2 0 22p
xsgufast2 vcpfast2 0 stopfast2 vpulsefast2 truss_sgu
xswitchfast2 swfast2 vintfast2 vpulsefast2 0 disfast2 truss_switch
rlfast2 vin swfast2 1k
rdisfast2 vintfast2 disfast2 1meg

* The inductor hands its energy to CINT within about 200 ns of the VPULSE fall. With the default
* tolerances and microsecond steps the solver can step across that transfer and lose most of it
* (VINT 0.28 V where a 0.1 us step limit gives 0.49 V), so the tolerance is tightened tenfold.
.options method=gear reltol=1e-4

.control
set num_threads=1
save v(vcp) v(stop) v(vcpfast1) v(stopfast1) v(vcpfast2) v(stopfast2)
tran 100n 2.1m 0 2u
set wr_singlescale
set wr_vecnames
wrdata detector.dat v(vcp) v(stop) v(vcpfast1) v(stopfast1) v(vcpfast2) v(stopfast2)
.endc
.end
