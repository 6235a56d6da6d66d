.subckt truss_pump VIN VSS CK2 CKB2 VCP cpw=22 csm=12
* cpw sets each Cp (22 um square is 1 pF), csm the number of 30 um CS plates (12 is 22 pF).
* Every nfet body is tied to its gate, which needs an isolated p-well. Every pfet well sits at its stage output.

* STAGE 1
xc1x X1 CK2 sky130_fd_pr__cap_mim_m3_1 w={cpw} l={cpw} ; Cp, 1 pF at cpw=22 sets CS/Cp near 15
xc1y Y1 CKB2 sky130_fd_pr__cap_mim_m3_1 w={cpw} l={cpw} ; Cp, 1 pF at cpw=22 sets CS/Cp near 15
xn1x X1 Y1 VIN Y1 sky130_fd_pr__nfet_01v8_lvt w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58 ; L=0.5 keeps current at ss_cold, wider adds node load
xn1y Y1 X1 VIN X1 sky130_fd_pr__nfet_01v8_lvt w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58 ; mirror of xn1x
xp1x X1 Y1 V1 V1 sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; L=0.5 transfers in half a period at ss_cold, where L=1 lost a third of each step, and still limits reverse flow in the clock dead time at ff_hot
xp1y Y1 X1 V1 V1 sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; mirror of xp1x

* STAGE 2
xc2x X2 CKB2 sky130_fd_pr__cap_mim_m3_1 w={cpw} l={cpw} ; Cp, 1 pF at cpw=22 sets CS/Cp near 15
xc2y Y2 CK2 sky130_fd_pr__cap_mim_m3_1 w={cpw} l={cpw} ; Cp, 1 pF at cpw=22 sets CS/Cp near 15
xn2x X2 Y2 V1 Y2 sky130_fd_pr__nfet_01v8_lvt w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58 ; as stage 1
xn2y Y2 X2 V1 X2 sky130_fd_pr__nfet_01v8_lvt w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58 ; as stage 1
xp2x X2 Y2 V2 V2 sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; as stage 1
xp2y Y2 X2 V2 V2 sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; as stage 1

* STAGE 3
xc3x X3 CK2 sky130_fd_pr__cap_mim_m3_1 w={cpw} l={cpw} ; Cp, 1 pF at cpw=22 sets CS/Cp near 15
xc3y Y3 CKB2 sky130_fd_pr__cap_mim_m3_1 w={cpw} l={cpw} ; Cp, 1 pF at cpw=22 sets CS/Cp near 15
xn3x X3 Y3 V2 Y3 sky130_fd_pr__nfet_01v8_lvt w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58 ; as stage 1
xn3y Y3 X3 V2 X3 sky130_fd_pr__nfet_01v8_lvt w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58 ; as stage 1
xp3x X3 Y3 V3 V3 sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; as stage 1
xp3y Y3 X3 V3 V3 sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; as stage 1

* STAGE 4
xc4x X4 CKB2 sky130_fd_pr__cap_mim_m3_1 w={cpw} l={cpw} ; Cp, 1 pF at cpw=22 sets CS/Cp near 15
xc4y Y4 CK2 sky130_fd_pr__cap_mim_m3_1 w={cpw} l={cpw} ; Cp, 1 pF at cpw=22 sets CS/Cp near 15
xn4x X4 Y4 V3 Y4 sky130_fd_pr__nfet_01v8_lvt w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58 ; as stage 1
xn4y Y4 X4 V3 X4 sky130_fd_pr__nfet_01v8_lvt w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58 ; as stage 1
xp4x X4 Y4 VCP VCP sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; as stage 1
xp4y Y4 X4 VCP VCP sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; as stage 1

* STORAGE
xcs VCP VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30 m={csm} ; bottom plate on VSS, so no parasitic is added

* ESTIMATED WIRE LOADS
cwx1 X1 VSS 2f
cwy1 Y1 VSS 2f
cwx2 X2 VSS 2f
cwy2 Y2 VSS 2f
cwx3 X3 VSS 2f
cwy3 Y3 VSS 2f
cwx4 X4 VSS 2f
cwy4 Y4 VSS 2f
cwv1 V1 VSS 2f
cwv2 V2 VSS 2f
cwv3 V3 VSS 2f
cwvcp VCP VSS 10f
cbpck2 CK2 VSS {4*(0.0124*cpw*cpw + 0.164*cpw)*1f} ; Cp bottom plates
cbpckb2 CKB2 VSS {4*(0.0124*cpw*cpw + 0.164*cpw)*1f} ; Cp bottom plates
.ends
