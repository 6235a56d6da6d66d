.subckt truss_st_delay VIN VSS A Y VB nwidth=30 nlength=0.5 pwidth=0.42

* PULL-UP STACK WITH FEEDBACK
* Each stack pfet sits in its own n-well tied to its gate. The well falls with A, so the pfet that
* turns on gets forward body bias, and the pfet that turns off keeps the leakage of a plain device.
xp1 X A VIN A sky130_fd_pr__pfet_01v8_lvt w={pwidth} l=0.35 ad={0.29*pwidth} as={0.29*pwidth} pd={2*pwidth+0.58} ps={2*pwidth+0.58} ; minimum width, the pfet is the strong device
xp2 Y A X A sky130_fd_pr__pfet_01v8_lvt w={pwidth} l=0.35 ad={0.29*pwidth} as={0.29*pwidth} pd={2*pwidth+0.58} ps={2*pwidth+0.58} ; same as xp1
xp3 VSS Y X VSS sky130_fd_pr__pfet_01v8_lvt w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; feedback, long so that its leakage at ff_hot does not pull the high level down

* PULL-DOWN
* VB is an isolated p-well that the caller ties to VIN while the ring runs.
xn1 Y A VSS VB sky130_fd_pr__nfet_01v8_lvt w={nwidth} l={nlength} ad={0.29*nwidth} as={0.29*nwidth} pd={2*nwidth+0.58} ps={2*nwidth+0.58}

* ESTIMATED WIRE LOADS
cwx X VSS 1f
cwy Y VSS 1f
cwa A VSS 2f ; n-wells of xp1 and xp2
.ends truss_st_delay
