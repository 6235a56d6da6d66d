Truss drive chain into a held VCP

* GENERATOR
vgen gen 0 pwl(0 0 1u {vin})
rgen gen vin 5

* RING, BOOSTER AND PUMP
* STOP rests low and DIS sits at VIN, its level before a strobe.
xring vin 0 vin 0 ck ckb truss_ro
xbooster vin 0 ck ckb ck2 ckb2 truss_booster
xpump vin 0 ck2 ckb2 vcp truss_pump

* ESTIMATED WIRE LOADS
cwck ck 0 20f
cwckb ckb 0 20f
cwck2 ck2 0 20f
cwckb2 ckb2 0 20f
cwvcp vcp 0 10f

* HELD VCP
* The control block steps vstep from 0 to 1 between the two segments, and VCP follows through a 1 us
* lag from hold_low to hold_high. An altered source that stepped VCP itself stopped the solver for
* want of convergence at ss_cold.
vstep step 0 dc 0
rstep step ramp 1k
cstep ramp 0 1n
bhold held 0 v = {hold_low} + ({hold_high} - {hold_low}) * v(ramp)
vhold vcp held 0

* charge holds what the pump has delivered into vhold since the start, in pC. The counters take no
* current in the operating point and get a resistor to ground, so that it solves with the ladder's .ic.
bcharge 0 charge i = time > 0 ? 1e12 * i(vhold) : 0
ccharge charge 0 1
rcharge charge 0 1e12

* PERIOD COUNTER
* rings holds the travel of ring node R1 in periods. It integrates the slope of a 10 ns lag of R1,
* which is exact, because ddt() of R1 itself spiked by 47 periods in one step where the solver cut its
* step at tt. The extracted ring travels about 1.4 periods a period, since the driver couples its
* edges back onto R1.
blag 0 lag i = (v(xring.r1) - v(lag)) / 1e-8
clag lag 0 1
brings 0 rings i = abs(v(xring.r1) - v(lag)) / 1e-8 / (2 * {vin})
crings rings 0 1
rrings rings 0 1e12

* PUMP LADDER
* The stage outputs start on a straight staircase from VIN to hold_low and each flying node at the
* stage input, so that the ladder is near its steady state after a few periods instead of the CS/Cp
* periods that it takes from rest.
.param rung = {(hold_low - vin) / 4}
.ic v(xpump.v1)={vin + rung} v(xpump.v2)={vin + 2 * rung} v(xpump.v3)={vin + 3 * rung}
.ic v(xpump.x1)={vin} v(xpump.y1)={vin} v(xpump.x2)={vin + rung} v(xpump.y2)={vin + rung}
.ic v(xpump.x3)={vin + 2 * rung} v(xpump.y3)={vin + 2 * rung} v(xpump.x4)={vin + 3 * rung} v(xpump.y4)={vin + 3 * rung}

.options gmin=1e-15
.csparam low_travel = {low_travel}
.csparam low_points = {low_points}
.csparam high_travel = {high_travel}
.csparam high_points = {high_points}
.csparam max_step = {max_step}

* RUN LENGTH
* Each segment ends once the ring has travelled its count of periods, or after its count of time
* points where the ring does not start or runs too slowly to get there.
.control
set num_threads=1
save v(vin) v(xring.r1) v(ck) v(ck2) v(vcp) v(charge) v(rings)
stop when v(rings) > $&low_travel
stop after $&low_points
tran 100n 100 0 $&max_step

let low_end_s = time[length(time) - 1]
let travel_end = v(rings)[length(time) - 1] + high_travel
let points_end = length(time) + high_points
delete all
alter vstep dc = 1
stop when v(rings) > $&travel_end
stop after $&points_end
resume

let high_end_s = time[length(time) - 1]
let points = length(time)
echo low_end_s = $&low_end_s
echo high_end_s = $&high_end_s
echo points = $&points
set wr_singlescale
set wr_vecnames
wrdata drive.dat v(vin) v(xring.r1) v(ck) v(ck2) v(vcp) v(charge) v(rings)
.endc
.end
