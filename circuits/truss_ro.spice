.subckt truss_ro VIN VSS DIS STOP CK CKB
* The block is drawn (layout/truss_layout.py), so its wire loads and the driver MIMs' bottom-plate
* capacitance come from extraction. The Schmitt delay cells are written out device by device: in
* each, xp1 and xp2 share an n-well tied to their gate, so the pfet that turns on gets forward body
* bias, and the pull-down sits in the isolated p-well VBD.

* RING SUPPLY
* DX cuts the ring and its taps from VIN once the macro is disabled. DX swings to DIS, above VIN,
* so the header is hard off.
xhdx VRING DX VIN VIN sky130_fd_pr__pfet_01v8_lvt w=10 l=0.35 ad=2.9 as=2.9 pd=20.58 ps=20.58 m=4 ; drops under 10 mV at the ring's peak current, tt

* RING
* Five Schmitt cells with L = 0.5 um pull-downs in a p-well at VBD. The long nfet gains on the pfet
* at ss_cold and loses to it at ff_hot, which halves the ring's ff_hot frequency against L = 0.15 um
* and keeps the start at 150 mV on tt, ss_cold and ff_hot. A bare ring still started at ff_hot with
* 24 um, so 30 um leaves some margin.
xr1p1 XR1 R0 VRING R0 sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum width, the pfet is the strong device
xr1p2 R1 R0 XR1 R0 sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; same as xr1p1
xr1p3 VSS R1 XR1 VSS sky130_fd_pr__pfet_01v8_lvt w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; feedback, long so that its leakage at ff_hot does not pull the high level down
xr1n1 R1 R0 VSS VBD sky130_fd_pr__nfet_01v8_lvt w=30 l=0.5 ad=8.7 as=8.7 pd=60.58 ps=60.58
xr2p1 XR2 R1 VRING R1 sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xr2p2 R2 R1 XR2 R1 sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xr2p3 VSS R2 XR2 VSS sky130_fd_pr__pfet_01v8_lvt w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xr2n1 R2 R1 VSS VBD sky130_fd_pr__nfet_01v8_lvt w=30 l=0.5 ad=8.7 as=8.7 pd=60.58 ps=60.58
xr3p1 XR3 R2 VRING R2 sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xr3p2 R3 R2 XR3 R2 sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xr3p3 VSS R3 XR3 VSS sky130_fd_pr__pfet_01v8_lvt w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xr3n1 R3 R2 VSS VBD sky130_fd_pr__nfet_01v8_lvt w=30 l=0.5 ad=8.7 as=8.7 pd=60.58 ps=60.58
xr4p1 XR4 R3 VRING R3 sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xr4p2 R4 R3 XR4 R3 sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xr4p3 VSS R4 XR4 VSS sky130_fd_pr__pfet_01v8_lvt w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xr4n1 R4 R3 VSS VBD sky130_fd_pr__nfet_01v8_lvt w=30 l=0.5 ad=8.7 as=8.7 pd=60.58 ps=60.58

* RING TIMING
* Small MIMs slow the ring by a fifth at every corner. At tt, 150 mV, the booster needs that time to
* refill its plates, and without them its ratio fell to 1.65 on the nominal sample.
xcr0 R0 VSS sky130_fd_pr__cap_mim_m3_1 w=3 l=3 ; bottom plate on VSS
xcr1 R1 VSS sky130_fd_pr__cap_mim_m3_1 w=3 l=3
xcr2 R2 VSS sky130_fd_pr__cap_mim_m3_1 w=3 l=3
xcr3 R3 VSS sky130_fd_pr__cap_mim_m3_1 w=3 l=3
xcr4 R4 VSS sky130_fd_pr__cap_mim_m3_1 w=3 l=3

* GATED STAGE
* The fifth cell, drawn out so that STOP can cut its pull-up and hold R0 low. STOP carries only
* these two small gates, because a large gate would couple the VIN step onto STOP before the
* SGU is powered.
xgstop GS STOP VRING VSS sky130_fd_pr__pfet_01v8_lvt w=1.68 l=0.35 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 ; series cut for STOP, 4x the stack pfets
xg1 GX R4 GS R4 sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; as in the ring cells
xg2 R0 R4 GX R4 sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; as in the ring cells
xg3 VSS R0 GX VSS sky130_fd_pr__pfet_01v8_lvt w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; feedback, as in the ring cells
xgn R0 R4 VSS VBD sky130_fd_pr__nfet_01v8_lvt w=30 l=0.5 ad=8.7 as=8.7 pd=60.58 ps=60.58 ; as in the other ring cells
xgnstop R0 STOP VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; STOP is 0.45 V or more, far above the ring nfets

* TAPS
* Two more cells square R2, which swings only 20 to 95 % of VIN at ff_hot, and give the driver its
* complementary inputs. xtap2 is wider, so that T1 lags T0 by less.
xtap1p1 XTAP1 R2 VRING R2 sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xtap1p2 T0 R2 XTAP1 R2 sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xtap1p3 VSS T0 XTAP1 VSS sky130_fd_pr__pfet_01v8_lvt w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xtap1n1 T0 R2 VSS VBD sky130_fd_pr__nfet_01v8_lvt w=30 l=0.5 ad=8.7 as=8.7 pd=60.58 ps=60.58
xtap2p1 XTAP2 T0 VRING T0 sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xtap2p2 T1 T0 XTAP2 T0 sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xtap2p3 VSS T1 XTAP2 VSS sky130_fd_pr__pfet_01v8_lvt w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xtap2n1 T1 T0 VSS VBD sky130_fd_pr__nfet_01v8_lvt w=60 l=0.5 ad=17.4 as=17.4 pd=120.58 ps=120.58

* DRIVER
* Five bootstrapped inverter pairs. In each, a MIM lifts the pull-down gate G from its VIN precharge
* to about 1.8 VIN as the input rises, because an nfet with a VIN gate is far too slow at ss_cold to
* drive the next stage. The cross-coupled nfets precharge G from the opposite phase, and a
* diode-connected pfet sets the precharge at start-up.
* stage 1
xpy1 M1 T1 VIN VIN sky130_fd_pr__pfet_01v8_lvt w=2.6 l=0.35 ad=0.754 as=0.754 pd=5.78 ps=5.78 ; stacked with feedback, because the taps reach only 95 % of VIN at ff_hot
xpy1s X2 T1 M1 VIN sky130_fd_pr__pfet_01v8_lvt w=2.6 l=0.35 ad=0.754 as=0.754 pd=5.78 ps=5.78
xpf1 VSS X2 M1 VSS sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; cuts the stack's leakage while the output is low
xny1 X2 G1 VSS VBD sky130_fd_pr__nfet_01v8_lvt w=7.8 l=0.35 ad=2.262 as=2.262 pd=16.18 ps=16.18 ; 3x the pfet, so that the boosted gate beats the pfet's leakage at ff_hot
xcb1 G1 T1 sky130_fd_pr__cap_mim_m3_1 w=5 l=5 ; bottom plate on the input
xpc1 VIN GB1 G1 GB1 sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; body tied to the gate, isolated p-well
xpd1 G1 G1 VPD G1 sky130_fd_pr__pfet_01v8_lvt w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; start-up diode, own n-well on G; L=1 in the small stages, whose boost its leakage would drain
xgoff1 G1 DX VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpyb1 MB1 T0 VIN VIN sky130_fd_pr__pfet_01v8_lvt w=2.6 l=0.35 ad=0.754 as=0.754 pd=5.78 ps=5.78
xpyb1s XB2 T0 MB1 VIN sky130_fd_pr__pfet_01v8_lvt w=2.6 l=0.35 ad=0.754 as=0.754 pd=5.78 ps=5.78
xpfb1 VSS XB2 MB1 VSS sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
xnyb1 XB2 GB1 VSS VBD sky130_fd_pr__nfet_01v8_lvt w=7.8 l=0.35 ad=2.262 as=2.262 pd=16.18 ps=16.18
xcbb1 GB1 T0 sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xpcb1 VIN G1 GB1 G1 sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xpdb1 GB1 GB1 VPD GB1 sky130_fd_pr__pfet_01v8_lvt w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xgoffb1 GB1 DX VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* stage 2
xpy2 X3 X2 VIN VIN sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 ad=2.32 as=2.32 pd=16.58 ps=16.58
xny2 X3 G2 VSS VBD sky130_fd_pr__nfet_01v8_lvt w=20 l=0.35 ad=5.8 as=5.8 pd=40.58 ps=40.58
xcb2 G2 X2 sky130_fd_pr__cap_mim_m3_1 w=9 l=9
xpc2 VIN GB2 G2 GB2 sky130_fd_pr__nfet_01v8_lvt w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
xpd2 G2 G2 VPD G2 sky130_fd_pr__pfet_01v8_lvt w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xgoff2 G2 DX VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpyb2 XB3 XB2 VIN VIN sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 ad=2.32 as=2.32 pd=16.58 ps=16.58
xnyb2 XB3 GB2 VSS VBD sky130_fd_pr__nfet_01v8_lvt w=20 l=0.35 ad=5.8 as=5.8 pd=40.58 ps=40.58
xcbb2 GB2 XB2 sky130_fd_pr__cap_mim_m3_1 w=9 l=9
xpcb2 VIN G2 GB2 G2 sky130_fd_pr__nfet_01v8_lvt w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
xpdb2 GB2 GB2 VPD GB2 sky130_fd_pr__pfet_01v8_lvt w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xgoffb2 GB2 DX VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* stage 3
xpy3 X4 X3 VIN VIN sky130_fd_pr__pfet_01v8_lvt w=10 l=0.35 ad=2.9 as=2.9 pd=20.58 ps=20.58 m=4
xny3 X4 G3 VSS VBD sky130_fd_pr__nfet_01v8_lvt w=10 l=0.35 ad=2.9 as=2.9 pd=20.58 ps=20.58 m=13
xcb3 G3 X3 sky130_fd_pr__cap_mim_m3_1 w=20 l=20
xpc3 VIN GB3 G3 GB3 sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xpd3 G3 G3 VPD G3 sky130_fd_pr__pfet_01v8_lvt w=1.6 l=0.35 ad=0.464 as=0.464 pd=3.78 ps=3.78
xgoff3 G3 DX VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpyb3 XB4 XB3 VIN VIN sky130_fd_pr__pfet_01v8_lvt w=10 l=0.35 ad=2.9 as=2.9 pd=20.58 ps=20.58 m=4
xnyb3 XB4 GB3 VSS VBD sky130_fd_pr__nfet_01v8_lvt w=10 l=0.35 ad=2.9 as=2.9 pd=20.58 ps=20.58 m=13
xcbb3 GB3 XB3 sky130_fd_pr__cap_mim_m3_1 w=20 l=20
xpcb3 VIN G3 GB3 G3 sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xpdb3 GB3 GB3 VPD GB3 sky130_fd_pr__pfet_01v8_lvt w=1.6 l=0.35 ad=0.464 as=0.464 pd=3.78 ps=3.78
xgoffb3 GB3 DX VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* stage 4
xpy4 X5 X4 VIN VIN sky130_fd_pr__pfet_01v8_lvt w=10 l=0.35 ad=2.9 as=2.9 pd=20.58 ps=20.58 m=12
xny4 X5 G4 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=0.35 ad=2.9 as=2.9 pd=20.58 ps=20.58 m=36 ; body at VSS from here on, so the gate's VIN precharge leaves the output high at ss_cold, 150 mV
xcb4 G4 X4 sky130_fd_pr__cap_mim_m3_1 w=36 l=36
xpc4 VIN GB4 G4 GB4 sky130_fd_pr__nfet_01v8_lvt w=7 l=0.15 ad=2.03 as=2.03 pd=14.58 ps=14.58
xpd4 G4 G4 VPD G4 sky130_fd_pr__pfet_01v8_lvt w=3.14 l=0.35 ad=0.9106 as=0.9106 pd=6.86 ps=6.86
xgoff4 G4 DX VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpyb4 XB5 XB4 VIN VIN sky130_fd_pr__pfet_01v8_lvt w=10 l=0.35 ad=2.9 as=2.9 pd=20.58 ps=20.58 m=12
xnyb4 XB5 GB4 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=0.35 ad=2.9 as=2.9 pd=20.58 ps=20.58 m=36
xcbb4 GB4 XB4 sky130_fd_pr__cap_mim_m3_1 w=36 l=36
xpcb4 VIN G4 GB4 G4 sky130_fd_pr__nfet_01v8_lvt w=7 l=0.15 ad=2.03 as=2.03 pd=14.58 ps=14.58
xpdb4 GB4 GB4 VPD GB4 sky130_fd_pr__pfet_01v8_lvt w=3.14 l=0.35 ad=0.9106 as=0.9106 pd=6.86 ps=6.86
xgoffb4 GB4 DX VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* stage 5
xpy5 CKM X5 VIN VIN sky130_fd_pr__pfet_01v8_lvt w=10 l=0.35 ad=2.9 as=2.9 pd=20.58 ps=20.58 m=46 ; CK rise of about 50 us at ss_cold, 200 mV
xpy5x CK XB4 CKM VIN sky130_fd_pr__pfet_01v8_lvt w=10 l=0.35 ad=2.9 as=2.9 pd=20.58 ps=20.58 m=92 ; gated by the lagging phase one stage back, so that CK and CKB are never high together
xny5 CK G5 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=0.35 ad=2.9 as=2.9 pd=20.58 ps=20.58 m=138
xcb5 G5 X5 sky130_fd_pr__cap_mim_m3_1 w=60 l=60
xpc5 VIN GB5 G5 GB5 sky130_fd_pr__nfet_01v8_lvt w=20 l=0.15 ad=5.8 as=5.8 pd=40.58 ps=40.58
xpd5 G5 G5 VPD G5 sky130_fd_pr__pfet_01v8_lvt w=9.22 l=0.35 ad=2.6738 as=2.6738 pd=19.02 ps=19.02
xgoff5 G5 DX VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpyb5 CKBM XB5 VIN VIN sky130_fd_pr__pfet_01v8_lvt w=10 l=0.35 ad=2.9 as=2.9 pd=20.58 ps=20.58 m=46
xpyb5x CKB X4 CKBM VIN sky130_fd_pr__pfet_01v8_lvt w=10 l=0.35 ad=2.9 as=2.9 pd=20.58 ps=20.58 m=92
xnyb5 CKB GB5 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=0.35 ad=2.9 as=2.9 pd=20.58 ps=20.58 m=138
xcbb5 GB5 XB5 sky130_fd_pr__cap_mim_m3_1 w=60 l=60
xpcb5 VIN G5 GB5 G5 sky130_fd_pr__nfet_01v8_lvt w=20 l=0.15 ad=5.8 as=5.8 pd=40.58 ps=40.58
xpdb5 GB5 GB5 VPD GB5 sky130_fd_pr__pfet_01v8_lvt w=9.22 l=0.35 ad=2.6738 as=2.6738 pd=19.02 ps=19.02
xgoffb5 GB5 DX VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* DISABLED STATE
* With DX high the ring and taps lose VIN and every G is grounded. T0 and T1 are pulled low, so the
* first stage drives its outputs high and its feedback pfets stay off; the later outputs, CK and
* CKB float to VIN, where the off pfets draw no current.
xt0off T0 DX VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xt1off T1 DX VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* DRIVER SUPPLY AND WELL
xhpd VPD DX VIN VIN sky130_fd_pr__pfet_01v8_lvt w=10 l=0.35 ad=2.9 as=2.9 pd=20.58 ps=20.58 m=2 ; cuts the start-up diodes while DX grounds the gates
* The driver and ring nfets sit in their own isolated p-well (VBD), tied to VIN while running.
* DX releases it, because at 0.4 V its junctions would draw tens of uA at ff_hot.
xwell VBD DX VIN VIN sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; carries only the well diode current

* DIS THRESHOLD
* The threshold is referred to VSS, never to VIN, because DIS may sit at 0.4 V while VIN is 0.1 V.
* xls1 and xls2 shift DIS down by about 0.45 V, xmdis then pulls NA against the leakage of xnapu,
* and the inverter powered from DIS turns NA into DX, which swings to DIS.
xdispd DIS VSS VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; weak pull-down, leakage only
xls1 DIS DIS LS1 VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; level shift, narrow and long
xls2 LS1 LS1 LSG VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; level shift, same as xls1
xlsk LSG VSS VSS VSS sky130_fd_pr__nfet_01v8_lvt w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 m=8 ; leakage sink, about 400x the shift devices
xmdis NA LSG VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; DIS gating device
xnapu DIS NA NA NA sky130_fd_pr__nfet_01v8_lvt w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; leakage source, 2.4x xmdis sets the threshold, own isolated p-well
xnacap NA DIS sky130_fd_pr__cap_mim_m3_1 w=5 l=5 ; holds NA at DIS during fast edges
xdxp DX NA DIS DIS sky130_fd_pr__pfet_01v8_lvt w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; long, so that xdxn wins while NA follows DIS
xdxn DX NA VSS VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xdxk VSS DIS DX DX sky130_fd_pr__pfet_01v8_lvt w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; pulls DX down while DIS is open and NA is low
xdxhold DX VSS sky130_fd_pr__cap_mim_m3_1 w=32 l=32 ; 2 pF, 30x the gates on DX, so the VIN step moves DX by under 10 mV
.ends truss_ro
