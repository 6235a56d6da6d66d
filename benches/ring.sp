Truss ring oscillator in the running macro

.include circuits/truss.spice
.include circuits/truss_booster.spice
.include circuits/truss_pump.spice
.include circuits/truss_sgu.spice
.include circuits/truss_switch.spice

* GENERATOR AND INDUCTOR
vgen gen 0 pwl(0 0 10u 0 11u {vdd})
rgen gen vin 5
lind vin lx 82u
rind lx sw 1

* PERIOD GUARD
* rings holds the travel of ring node R1 in periods. A run stops once the ring has travelled 60 periods,
* past the 30 rising edges measured, or after 150,000 time points, more than three times what the
* slowest corner (ss_cold at 150 mV, about 1 ms a period) needs. The extracted ring travels about 1.3
* periods a period (coupled edges from the driver), and at 40 it stopped short of the 30th edge at tt.
brings 0 rings i = abs(ddt(v(xtruss.xring.r1))) / (2 * {vdd})
crings rings 0 1

* MACRO
xtruss vin 0 sw vint dis truss
rdis vint dis 1meg ; VINT-domain driver of DIS, its worst case before the strobe

* vdd as a node, so that the control block can scale its thresholds
vlevel level 0 {vdd}

.options method=gear reltol=1e-4

.control
set num_threads=1
stop after 150000
stop when v(rings) > 60
save v(rings) v(level) v(vin) v(xtruss.xring.r1) v(xtruss.ck) v(xtruss.ckb)
tran 100n 100m 0 5u
set wr_singlescale
set wr_vecnames
wrdata ring.dat v(vin) v(xtruss.ck) v(xtruss.ckb)

* RING FREQUENCY
* The ring is taken as settled after 20 periods. A measure that fails leaves no vector, so no figure
* that rests on it is printed.
let half = 0.5 * v(level)[0]
meas tran ring_start when v(xtruss.xring.r1)=$&half rise=20
meas tran ring_stop when v(xtruss.xring.r1)=$&half rise=30
let ring_khz = 10 / (ring_stop - ring_start) / 1e3
print ring_khz
.endc
.end
