.subckt truss_booster VIN VSS CK CKB CK2 CKB2
* The block is drawn (layout/truss_layout.py), so its wire loads and the CF bottom-plate capacitance come
* from extraction.

* FLYING CAPACITORS
xcf1 A CK sky130_fd_pr__cap_mim_m3_1 w=30 l=30 m=50 ; 90 pF, twenty times the pump load per phase, for margin over mismatch at the ring's 24 kHz at tt, 150 mV
xcf2 B CKB sky130_fd_pr__cap_mim_m3_1 w=30 l=30 m=50 ; mirror of xcf1

* PRECHARGE
* The body of xn6 and xn7 is tied to the gate, so they need an isolated p-well. The forward body bias
* is what lets a gate drive of only VIN refill the plates within a half period.
xn6 VIN B A B sky130_fd_pr__nfet_01v8_lvt w=10 l=0.35 ad=2.9 as=2.9 pd=20.58 ps=20.58 m=300 ; 3 mm at L=0.35 brings A to VIN within the first ten periods at tt, 150 mV; 5 mm, or L=0.15, loads B more than it refills A
xn7 VIN A B A sky130_fd_pr__nfet_01v8_lvt w=10 l=0.35 ad=2.9 as=2.9 pd=20.58 ps=20.58 m=300 ; mirror of xn6

* SCHMITT CELL, CK2
* Both pull-up and pull-down are driven by the boosted complement (CKB2 and B) rather than CKB alone,
* because a VIN gate drive leaves the nfet stack too weak and P0 leaking from A at ff_hot.
xp0 GA CKB2 A A sky130_fd_pr__pfet_01v8_lvt w=20 l=0.35 ad=5.8 as=5.8 pd=40.58 ps=40.58 ; Vsg = -VIN while A precharges
xp1 CK2 CKB GA A sky130_fd_pr__pfet_01v8_lvt w=20 l=0.35 ad=5.8 as=5.8 pd=40.58 ps=40.58 ; turns on as CKB falls, 4.5 pF in about 2 us
xp2 VSS CK2 GA A sky130_fd_pr__pfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; feedback, only sinks P0 leakage
xn1 CK2 B FA VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58 m=10 ; nfet sets the fall, L=0.5 for ss_cold
xn0 FA B VSS VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58 m=10 ; same as xn1
xn2 VIN CK2 FA VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58 ; feedback, holds FA near VIN against xn0

* SCHMITT CELL, CKB2
xp3 GB CK2 B B sky130_fd_pr__pfet_01v8_lvt w=20 l=0.35 ad=5.8 as=5.8 pd=40.58 ps=40.58 ; mirror of xp0
xp4 CKB2 CK GB B sky130_fd_pr__pfet_01v8_lvt w=20 l=0.35 ad=5.8 as=5.8 pd=40.58 ps=40.58 ; mirror of xp1
xp5 VSS CKB2 GB B sky130_fd_pr__pfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; mirror of xp2
xn4 CKB2 A FB VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58 m=10 ; mirror of xn1
xn3 FB A VSS VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58 m=10 ; mirror of xn0
xn5 VIN CKB2 FB VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58 ; mirror of xn2
.ends
