.subckt truss_sgu VCP VSS STOP VPULSE

* DIVIDER
* The MIMs set the taps at every ramp rate, so they must stay far above the gate loads on the taps.
* The diodes only hold the same thirds at DC. Each diode sits in its own isolated p-well.
xdiv1 VCP VCP tap2 tap2 sky130_fd_pr__nfet_01v8_lvt w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; body at tap2, isolated p-well
xdiv2 tap2 tap2 tap1 tap1 sky130_fd_pr__nfet_01v8_lvt w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; body at tap1, isolated p-well
xdiv3 tap1 tap1 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xcdiv1 tap2 VCP sky130_fd_pr__cap_mim_m3_1 w=20 l=20 ; 0.8 pF, ten times the gate load on the taps
xcdiv2 tap2 tap1 sky130_fd_pr__cap_mim_m3_1 w=20 l=20
xcdiv3 tap1 VSS sky130_fd_pr__cap_mim_m3_1 w=20 l=20

* COMPARISON PAIR
* M1 at 2/3 VCP against M2, 170 times wider, at 1/3 VCP: the trip is 3 n Vt ln(170), about 0.55 V at 27 C.
* Both share one isolated p-well at their common source. The hysteresis switch XMHS sits on the sense
* side of XMH, whose channel is then already formed when the switch closes. With the switch at the pair
* side, that channel charge came out of sense, lifted it by 30 mV and released the squared output once.
xm1 sense tap2 pair pair sky130_fd_pr__nfet_01v8_lvt w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; body at pair, isolated p-well
xm2 mirror tap1 pair pair sky130_fd_pr__nfet_01v8_lvt w=4.2 l=4 m=17 ad=1.218 as=1.218 pd=9.82 ps=9.82 ; 170x M1 in W, same well as M1
xmh hyst tap2 pair pair sky130_fd_pr__nfet_01v8_lvt w=0.42 l=4 m=3 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; 3x M1 once tripped, about 0.15 V of hysteresis
xmhs sense det hyst pair sky130_fd_pr__nfet_01v8_lvt w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; same well as M1
xmira mirror mirror VCP VCP sky130_fd_pr__pfet_01v8_lvt w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; small gate, settles on a few pA at ss_cold
xmirb sense mirror VCP VCP sky130_fd_pr__pfet_01v8_lvt w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; copies M2, L=8 keeps ff_hot leakage under the mirrored current

* TAIL
* A copy of the ramp current through a MIM adds to the static tail while VCP rises, so the pair keeps
* up with fast ramps. The split between M1 and M2, and so the trip, does not depend on the tail.
xtail pair tap1 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xcramp ramp VCP sky130_fd_pr__cap_mim_m3_1 w=15 l=15 ; 0.45 pF, 2% of CS, holds the trip under 0.7 V on the fastest cold start (tt, 0.4 V)
xramp ramp ramp VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xtailramp pair ramp VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* SQUARING
* Every pfet that is off while VCP rises is L=4 or longer, because at ff_hot a short one leaks more
* than the nfet that holds its node, and half-fired the latch from power-up.
xtripp trip sense VCP VCP sky130_fd_pr__pfet_01v8_lvt w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xtripn trip sense VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xtripbp tripb trip VCP VCP sky130_fd_pr__pfet_01v8_lvt w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xtripbn tripb trip VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdetp det tripb VCP VCP sky130_fd_pr__pfet_01v8_lvt w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xdetn det tripb VSS VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xdetbp detb det VCP VCP sky130_fd_pr__pfet_01v8_lvt w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xdetbn detb det VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

* STOP IS DET OR FIRED
xstopp1 stopmid det VCP VCP sky130_fd_pr__pfet_01v8_lvt w=0.84 l=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; series pair, doubled
xstopp2 stopb fired stopmid VCP sky130_fd_pr__pfet_01v8_lvt w=0.84 l=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; series pair, doubled
xstopn1 stopb det VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xstopn2 stopb fired VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xstopinvp STOP stopb VCP VCP sky130_fd_pr__pfet_01v8_lvt w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; STOP must stay below VCP/2 from the first millivolts at ff_hot
xstopinvn STOP stopb VSS VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58

* THYRISTOR LATCH DELAY
* CDEL sits on VSS, so the pulse draws none of its charge from CS. M6 cannot fire before the trip,
* because its header is off while detb is high. The timer's gates are charged from CS when det rises,
* so the stack is kept short and CDEL large.
xm5 delay STOP VCP VCP sky130_fd_pr__pfet_01v8_lvt w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; gated by STOP, so the latch holds even if det falls; 1/1 keeps CDEL at VCP on the 80 mV/us ramp of ff_hot, 0.4 V
xm6h firedmid detb VCP VCP sky130_fd_pr__pfet_01v8_lvt w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xm6 fired delay firedmid VCP sky130_fd_pr__pfet_01v8_lvt w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xm7 delay fired VSS VSS sky130_fd_pr__nfet_01v8_lvt w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58 ; fast regeneration against CDEL at ss_cold
xm8 fired stopb VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; holds the latch reset until STOP rises
xm9a delay det timer1 VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; timing stack, five in series
xm9b timer1 det timer2 VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xm9c timer2 det timer3 VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xm9d timer3 det timer4 VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xm9e timer4 det VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xcdel delay VSS sky130_fd_pr__cap_mim_m3_1 w=33 l=33 ; 2.2 pF, 2.9 us at ff_hot from 0.4 V, where the trip is highest

* NOR STROBE
xm10 normid detb VCP VCP sky130_fd_pr__pfet_01v8_lvt w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xm11 strobe fired normid VCP sky130_fd_pr__pfet_01v8_lvt w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xm12 strobe detb VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xm13 strobe fired VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; ends the pulse

* BOOTSTRAPPED GATE DRIVE
* CBOOT charges to VCP while VCP rises. The strobe lifts its bottom plate to VCP and connects its top
* to VPULSE, which reaches about 1.7 VCP and turns MN0 fully on. G1 is high while waiting.
xg1p g1 strobe VCP VCP sky130_fd_pr__pfet_01v8_lvt w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 ; ends the pulse, off only during it; its gate charge comes out of CS
xg1n g1 strobe VSS VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xbotp bot g1 VCP VCP sky130_fd_pr__pfet_01v8_lvt w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; lifts 1.2 pF in about 2 us at ss_cold, with a quarter of the 2/4 gate on G1
xbotn bot g1 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xcboot boot bot sky130_fd_pr__cap_mim_m3_1 w=20 l=30 ; 1.2 pF, about six times the VPULSE load
xpre VCP VPULSE boot boot sky130_fd_pr__pfet_01v8_lvt w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; precharge, cut off by VPULSE itself during the pulse, well at boot
xpass VPULSE g1 boot boot sky130_fd_pr__pfet_01v8_lvt w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; beats the hold-off nfet of the switch at DIS = 0.4 V, well at boot
xpull VPULSE g1 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=15 l=0.5 ad=4.35 as=4.35 pd=30.58 ps=30.58 ; VPULSE falls in tens of ns at ss_cold

* ESTIMATED WIRE LOADS
cbotplate bot VSS 24f ; xcboot bottom plate
cdivplate tap1 VSS 18f ; xcdiv2 bottom plate
ctap1 tap1 VSS 1f
ctap2 tap2 VSS 1f
cpair pair VSS 1f
cmirror mirror VSS 1f
csense sense VSS 1f
chyst hyst VSS 1f
cramp ramp VSS 1f
ctrip trip VSS 1f
ctripb tripb VSS 1f
cdet det VSS 2f
cdetb detb VSS 2f
cstopmid stopmid VSS 1f
cstopb stopb VSS 2f
cstop STOP VSS 15f
cdelay delay VSS 2f
cfired fired VSS 2f
cfiredmid firedmid VSS 1f
ctimer1 timer1 VSS 1f
ctimer2 timer2 VSS 1f
ctimer3 timer3 VSS 1f
ctimer4 timer4 VSS 1f
cnormid normid VSS 1f
cstrobe strobe VSS 2f
cg1 g1 VSS 5f
cbot bot VSS 2f
cboot boot VSS 5f
cvpulse VPULSE VSS 20f

.ends
