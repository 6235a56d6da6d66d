Truss switch and inductor on a driven VPULSE

* GENERATOR AND INDUCTOR
vgen gen 0 {vin}
rgen gen vin 5
lind vin lx 82u
vil lx lxs 0 ; senses the inductor current for the step guard
rind lxs sw 1

* SWITCH
* The pulse is {pulse_v} V high, with 20 ns edges, and {top_s} s at its top.
vpulse vpulse 0 pulse(0 {pulse_v} 5u 20n 20n {top_s} 1)
xswitch sw vint vpulse 0 dis truss_switch
rdis vint dis 1meg

* STEP GUARD
bflag flag 0 v = 1000 * i(vil) + 0.5 * (1 + tanh((v(vpulse) - 0.25) / 0.02)) * sin(2 * pi * 1e6 * time)
rlag flag lag 1k
clag lag 0 20p

* END OF RUN
bend end 0 v = time - {stop_s}

.options method=gear reltol=1e-4

.control
set num_threads=1
stop after 40000
stop when v(end) > 0
save v(vpulse) v(sw) v(vint) i(vil) v(end)
tran 10n 1m 0 2u
set wr_singlescale
set wr_vecnames
wrdata switch.dat v(vpulse) v(sw) v(vint) i(vil)
.endc
.end
