.subckt truss_st_delay VIN VSS A Y
* PULL-UP STACK WITH FEEDBACK
xp1 X A VIN VIN sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; the stack matches xn1 near ss_cold
xp2 Y A X VIN sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; same as xp1
xp3 VSS Y X VIN sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; feedback, half of xp1, keeps the ring running at ff_hot

* PULL-DOWN
* The nfet is the weak device here, so it gets no stack and its p-well is tied to VIN
* (forward body bias, about 3x the current). It needs an isolated p-well in layout.
xn1 Y A VSS VIN sky130_fd_pr__nfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; W_n 5x W_p, the nfet sets the delay at tt

* ESTIMATED WIRE LOADS
cwx X VSS 1f
.ends truss_st_delay
