.subckt truss_st_delay VIN VSS A Y
* PULL-UP STACK WITH FEEDBACK
* The pfet n-well is tied to VSS. Forward body bias gains about 4x at ss_cold but only 1.6x at
* ff_hot, which narrows the pfet-to-nfet spread over corners.
xp1 X A VIN VSS sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum width, the pfet is the strong device
xp2 Y A X VSS sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; same as xp1
xp3 VSS Y X VSS sky130_fd_pr__pfet_01v8_lvt w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; feedback, long so that its leakage at ff_hot does not pull the high level down

* PULL-DOWN
* A short nfet tracks the forward-biased pfet over corners far better than L = 0.35 does.
xn1 Y A VSS VSS sky130_fd_pr__nfet_01v8_lvt w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58 m=30 ; 700x the stack, centres the trip point at ff_hot

* ESTIMATED WIRE LOADS
cwx X VSS 1f
.ends truss_st_delay
