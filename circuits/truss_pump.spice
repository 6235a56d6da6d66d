.subckt truss_pump VIN VSS CK2 CKB2 VCP
* Each Cp is a 22 um square plate (1 pF), and CS is twelve 30 um plates (22 pF).
* Every nfet body is tied to its gate, which needs an isolated p-well. Every pfet well sits at its stage output.
* The block is drawn (layout/truss_layout.py), so its wire loads and the Cp bottom-plate capacitance come
* from extraction.

* STAGE 1
xc1x X1 CK2 sky130_fd_pr__cap_mim_m3_1 w=22 l=22 ; Cp, 1 pF sets CS/Cp near 15
xc1y Y1 CKB2 sky130_fd_pr__cap_mim_m3_1 w=22 l=22 ; Cp, 1 pF sets CS/Cp near 15
xn1x X1 Y1 VIN Y1 sky130_fd_pr__nfet_01v8_lvt w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58 ; L=0.5 keeps current at ss_cold, wider adds node load
xn1y Y1 X1 VIN X1 sky130_fd_pr__nfet_01v8_lvt w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58 ; mirror of xn1x
xp1x X1 Y1 V1 V1 sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; L=0.5 transfers in half a period at ss_cold, where L=1 lost a third of each step, and still limits reverse flow in the clock dead time at ff_hot
xp1y Y1 X1 V1 V1 sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; mirror of xp1x

* STAGE 2
xc2x X2 CKB2 sky130_fd_pr__cap_mim_m3_1 w=22 l=22 ; Cp, 1 pF sets CS/Cp near 15
xc2y Y2 CK2 sky130_fd_pr__cap_mim_m3_1 w=22 l=22 ; Cp, 1 pF sets CS/Cp near 15
xn2x X2 Y2 V1 Y2 sky130_fd_pr__nfet_01v8_lvt w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58 ; as stage 1
xn2y Y2 X2 V1 X2 sky130_fd_pr__nfet_01v8_lvt w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58 ; as stage 1
xp2x X2 Y2 V2 V2 sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; as stage 1
xp2y Y2 X2 V2 V2 sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; as stage 1

* STAGE 3
xc3x X3 CK2 sky130_fd_pr__cap_mim_m3_1 w=22 l=22 ; Cp, 1 pF sets CS/Cp near 15
xc3y Y3 CKB2 sky130_fd_pr__cap_mim_m3_1 w=22 l=22 ; Cp, 1 pF sets CS/Cp near 15
xn3x X3 Y3 V2 Y3 sky130_fd_pr__nfet_01v8_lvt w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58 ; as stage 1
xn3y Y3 X3 V2 X3 sky130_fd_pr__nfet_01v8_lvt w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58 ; as stage 1
xp3x X3 Y3 V3 V3 sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; as stage 1
xp3y Y3 X3 V3 V3 sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; as stage 1

* STAGE 4
xc4x X4 CKB2 sky130_fd_pr__cap_mim_m3_1 w=22 l=22 ; Cp, 1 pF sets CS/Cp near 15
xc4y Y4 CK2 sky130_fd_pr__cap_mim_m3_1 w=22 l=22 ; Cp, 1 pF sets CS/Cp near 15
xn4x X4 Y4 V3 Y4 sky130_fd_pr__nfet_01v8_lvt w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58 ; as stage 1
xn4y Y4 X4 V3 X4 sky130_fd_pr__nfet_01v8_lvt w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58 ; as stage 1
xp4x X4 Y4 VCP VCP sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; as stage 1
xp4y Y4 X4 VCP VCP sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; as stage 1

* STORAGE
xcs VCP VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30 m=12 ; bottom plate on VSS

.ends
