.subckt truss_ro VIN VSS DIS STOP CK CKB
* RING
xr1 VIN VSS R0 R1 truss_st_delay
xr2 VIN VSS R1 R2 truss_st_delay
xr3 VIN VSS R2 R3 truss_st_delay
xr4 VIN VSS R3 R4 truss_st_delay

* RING TIMING
xcr0 R0 VSS sky130_fd_pr__cap_mim_m3_1 w=5 l=5 ; trims the period, bottom plate on VSS
xcr1 R1 VSS sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcr2 R2 VSS sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcr3 R3 VSS sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcr4 R4 VSS sky130_fd_pr__cap_mim_m3_1 w=5 l=5

* GATED STAGE
xgstop GS STOP VIN VSS sky130_fd_pr__pfet_01v8_lvt w=1.68 l=0.35 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 ; series cut for STOP, 4x the stack pfets
xgdx GD DX GS VSS sky130_fd_pr__pfet_01v8_lvt w=1.68 l=0.35 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 ; series cut for DX, same as xgstop
xg1 GX R4 GD VSS sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; as in truss_st_delay
xg2 R0 R4 GX VSS sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; as in truss_st_delay
xg3 VSS R0 GX VSS sky130_fd_pr__pfet_01v8_lvt w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; feedback, as in truss_st_delay
xgn R0 R4 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58 m=30 ; as in truss_st_delay
xgnstop R0 STOP VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; STOP is 0.45 V or more, far above the ring nfets
xgndx R0 DX VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; DX swings to DIS

* CLOCK DRIVER
* Three ring cells square the tapped node before the taper. At ff_hot and 150 mV the ring nodes
* swing only 10 to 90 % of VIN, and a taper stage needs a full swing to beat the off pfet leakage.
xtap VIN VSS R2 T0 truss_st_delay
xtap2 VIN VSS T0 T1 truss_st_delay
xtap3 VIN VSS T1 T2 truss_st_delay
xd0p D0 T2 VINH VIN sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; W_n 20x W_p throughout the driver
xd0n D0 T2 VSS VBD sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 m=3 ; 57x xd0p, because an off pfet at ff_hot leaks about as much as 20x its width of on nfet
xd1p D1 D0 VIN VIN sky130_fd_pr__pfet_01v8_lvt w=1.2 l=0.35 ad=0.348 as=0.348 pd=2.98 ps=2.98
xd1n D1 D0 VSS VBD sky130_fd_pr__nfet_01v8_lvt w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58 m=5
xd2p D2 D1 VINH VIN sky130_fd_pr__pfet_01v8_lvt w=3.6 l=0.35 ad=1.044 as=1.044 pd=7.78 ps=7.78
xd2n D2 D1 VSS VBD sky130_fd_pr__nfet_01v8_lvt w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58 m=14
xd3p D3 D2 VIN VIN sky130_fd_pr__pfet_01v8_lvt w=5 l=0.35 ad=1.45 as=1.45 pd=10.58 ps=10.58 m=2
xd3n D3 D2 VSS VBD sky130_fd_pr__nfet_01v8_lvt w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58 m=44
xd4p D4 D3 VINH VIN sky130_fd_pr__pfet_01v8_lvt w=5 l=0.35 ad=1.45 as=1.45 pd=10.58 ps=10.58 m=6
xd4n D4 D3 VSS VBD sky130_fd_pr__nfet_01v8_lvt w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58 m=130
xmp M D4 VIN VIN sky130_fd_pr__pfet_01v8_lvt w=5 l=0.35 ad=1.45 as=1.45 pd=10.58 ps=10.58 m=19
xmn M D4 VSS VBD sky130_fd_pr__nfet_01v8_lvt w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58 m=380 ; drives xckbn and xmb
xmbp MB M VINH VIN sky130_fd_pr__pfet_01v8_lvt w=5 l=0.35 ad=1.45 as=1.45 pd=10.58 ps=10.58 m=19
xmbn MB M VSS VBD sky130_fd_pr__nfet_01v8_lvt w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58 m=380 ; drives xckn
xckp CK MB VIN VIN sky130_fd_pr__pfet_01v8_lvt w=5 l=0.35 ad=1.45 as=1.45 pd=10.58 ps=10.58 m=80
xckn CK MB VSS VBD sky130_fd_pr__nfet_01v8_lvt w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58 m=1600 ; fall of about 7 us into 50 pF at 200 mV, tt
xckbp CKB M VINH VIN sky130_fd_pr__pfet_01v8_lvt w=5 l=0.35 ad=1.45 as=1.45 pd=10.58 ps=10.58 m=80
xckbn CKB M VSS VBD sky130_fd_pr__nfet_01v8_lvt w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58 m=1600 ; same as xckn

* DRIVER SUPPLY
* DX cuts the pfets of every driver stage that rests low once the ring is stopped. They would
* otherwise leak about 20 uA at ff_hot and 0.4 V.
xhead VINH DX VIN VIN sky130_fd_pr__pfet_01v8_lvt w=5 l=0.35 ad=1.45 as=1.45 pd=10.58 ps=10.58 m=200 ; 2x the pfets it supplies
xdxhold DX VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30 m=17 ; 10x the gate of xhead, so VIN steps couple little onto DX
* The driver nfets sit in their own isolated p-well (VBD), tied to VIN while running. DX releases it,
* because at 0.4 V its junctions would draw tens of uA at ff_hot.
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

* ESTIMATED WIRE LOADS
* xcr0 to xcr4, xdxhold have their bottom plate on VSS, so they need no plate parasitic.
cwr0 R0 VSS 2f
cwr1 R1 VSS 1f
cwr2 R2 VSS 2f
cwr3 R3 VSS 1f
cwr4 R4 VSS 1f
cwgs GS VSS 1f
cwgd GD VSS 1f
cwgx GX VSS 1f
cwt0 T0 VSS 1f
cwt1 T1 VSS 1f
cwt2 T2 VSS 1f
cwd0 D0 VSS 2f
cwd1 D1 VSS 5f
cwd2 D2 VSS 8f
cwd3 D3 VSS 11f
cwd4 D4 VSS 14f
cwm M VSS 20f
cwmb MB VSS 20f
cwvinh VINH VSS 20f
cwvbd VBD VSS 20f
cwdx DX VSS 10f
cwls1 LS1 VSS 1f
cwlsg LSG VSS 1f
cwna NA VSS 1f
cwnacap DIS VSS 1f ; bottom plate of xnacap
.ends truss_ro
