Truss SGU static draw from VCP below the trip

* VCP SOURCE
vcp vcp 0 0

* SGU AND ITS LOAD
xsgu vcp 0 stop vpulse truss_sgu
xswitch sw vint vpulse 0 dis truss_switch
vgen gen 0 {vin}
rgen gen vin 5
lind vin lx 82u
rind lx sw 1
rdis vint dis 1meg

* The latch has two DC states at every VCP, and a DC sweep lands in the fired one at some points. Each
* point is therefore solved with the latch held armed and then released for 1 ms, and the draw is read
* at the end of that time and 100 us before it.
.ic v(stop)=0 v(xsgu.fired)=0 v(xsgu.det)=0

.control
set num_threads=1
save v(vcp) i(vcp) v(stop) v(vpulse)
let index = 0
foreach level 0.025 0.05 0.075 0.1 0.125 0.15 0.175 0.2 0.225 0.25 0.275 0.3 0.325 0.35 0.375 0.4 0.425 0.45
  alter vcp dc = $level
  tran 10u 1m 0 10u
  let index = index + 1
  let last = length(time) - 1
  let early = length(time) - 11
  let draw = -vcp#branch[last]
  let draw_early = -vcp#branch[early]
  let stop_last = v(stop)[last]
  let pulse_last = v(vpulse)[last]
  echo load_v_$&index = $level
  echo load_a_$&index = $&draw
  echo load_early_a_$&index = $&draw_early
  echo load_stop_v_$&index = $&stop_last
  echo load_vpulse_v_$&index = $&pulse_last
  destroy
end
.endc
.end
