.subckt truss_sgu VCP VSS STOP VPULSE

* DETECTOR LEVEL SHIFT
xdiode1 VCP VCP mid VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; long L, sets the nfet threshold part of the trip
xdiode2 mid mid level VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; matched to xdiode1
xsink level VSS VSS VSS sky130_fd_pr__nfet_01v8_lvt w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58 ; off-state leakage, W/L 380x the diodes, about 20 pA at tt
xfflevel level VCP sky130_fd_pr__cap_mim_m3_1 w=3.5 l=3.5 ; feed-forward for fast ramps
xbypass VCP det mid VSS sky130_fd_pr__nfet_01v8_lvt w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58 ; 150x xdiode1 once tripped, about 0.18 V of hysteresis

* LEAKAGE COMPARISON
xmirror bias bias VCP VCP sky130_fd_pr__pfet_01v8_lvt w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; mirror input, L=2 still conducts at low VCP on ss_cold
xsink2 bias VSS VSS VSS sky130_fd_pr__nfet_01v8_lvt w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58 ; reference leakage, same type as xsink, above the drain junction floor at ss_cold
xload sense bias VCP VCP sky130_fd_pr__pfet_01v8_lvt w=1.26 l=2 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 ; 3x the reference, holds sense high from any VCP
xsense sense level VSS VSS sky130_fd_pr__nfet_01v8_lvt w=2.52 l=4 ad=0.7308 as=0.7308 pd=5.62 ps=5.62 ; long L for gain, W sets the trip near 0.66 V at tt

* Sense must follow a fast VCP ramp by coupling, not by the pA pull-up, or the squaring stage fires early.
xsensecap sense VCP sky130_fd_pr__cap_mim_m3_1 w=2.5 l=2.5 ; about 12 fF, twice the rest of sense

* SCHMITT STAGE
* Once trip rises, xhyst adds an 8x copy of xsense, so sense snaps low and the stage holds against droop.
xhyst sense level hystmid VSS sky130_fd_pr__nfet_01v8_lvt w=2.5 l=1 ad=0.725 as=0.725 pd=5.58 ps=5.58 ; 8x xsense in W/L, small drain junction
xhystsw hystmid trip VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; enables xhyst
xsquarep trip sense VCP VCP sky130_fd_pr__pfet_01v8_lvt w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; high threshold, trips as soon as sense leaves VCP
xsquaren trip sense VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; small gate, sense must follow VCP
xtripbp tripb trip VCP VCP sky130_fd_pr__pfet_01v8_lvt w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; long L, low leakage
xtripbn tripb trip VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; nfet wider
xdetp det tripb VCP VCP sky130_fd_pr__pfet_01v8_lvt w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; drives 0.3 pF of gates, mostly xm9
xdetn det tripb VSS VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; nfet wider
xdetbp detb det VCP VCP sky130_fd_pr__pfet_01v8_lvt w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; long L, low leakage
xdetbn detb det VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; nfet wider

* STOP IS DET OR FIRED
xstopp1 stopmid det VCP VCP sky130_fd_pr__pfet_01v8_lvt w=0.84 l=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; series pair, doubled
xstopp2 stopb fired stopmid VCP sky130_fd_pr__pfet_01v8_lvt w=0.84 l=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; series pair, doubled
xstopn1 stopb det VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; nfet wider
xstopn2 stopb fired VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; nfet wider
xstopinvp STOP stopb VCP VCP sky130_fd_pr__pfet_01v8_lvt w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; drives the ring gate in the VIN domain, L=2 for leakage
xstopinvn STOP stopb VSS VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; nfet wider

* THYRISTOR LATCH DELAY
* CDEL hangs from VCP, so delay follows VCP as it rises and xm6 cannot fire the latch at power-up.
xm5 delay STOP VCP VCP sky130_fd_pr__pfet_01v8_lvt w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; gated by STOP, so the latch holds even if det falls
xm6 fired delay VCP VCP sky130_fd_pr__pfet_01v8_lvt w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; fast regeneration, L=1 keeps ff_hot leakage under 1 nA
xm7 delay fired VSS VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; regenerative discharge of CDEL
xm8 fired stopb VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; holds the latch reset until STOP rises
xm9a delay det timer1 VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; long L in moderate inversion, nearly flat over corners
xm9b timer1 det timer2 VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; timing stack, eight in series
xm9c timer2 det timer3 VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; timing stack, eight in series
xm9d timer3 det timer4 VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; timing stack, eight in series
xm9e timer4 det timer5 VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; timing stack, eight in series
xm9f timer5 det timer6 VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; timing stack, eight in series
xm9g timer6 det timer7 VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; timing stack, eight in series
xm9h timer7 det VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; timing stack, eight in series
xcdel delay VCP sky130_fd_pr__cap_mim_m3_1 w=16 l=16 ; about 0.5 pF, 2 us with xm9 at the 0.8 V trip of a fast ramp

* NOR STROBE
xm10 normid detb VCP VCP sky130_fd_pr__pfet_01v8_lvt w=0.84 l=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; series pair, doubled
xm11 strobe fired normid VCP sky130_fd_pr__pfet_01v8_lvt w=0.84 l=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; series pair, doubled
xm12 strobe detb VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; nfet wider
xm13 strobe fired VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; ends the pulse

* BUFFERS TO MN0
xbuffer1p buffer1 strobe VCP VCP sky130_fd_pr__pfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; off during the pulse, L=2 for leakage
xbuffer1n buffer1 strobe VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; starts the pulse, speed not needed
xbuffer2p buffer2 buffer1 VCP VCP sky130_fd_pr__pfet_01v8_lvt w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; off while waiting, L=4 for leakage
xbuffer2n buffer2 buffer1 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=6 l=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58 ; fall path, 6x the input stage
xbuffer3p buffer3 buffer2 VCP VCP sky130_fd_pr__pfet_01v8_lvt w=24 l=1 ad=6.96 as=6.96 pd=48.58 ps=48.58 ; fall path, 0.25 pF final gate in 10 ns at ss_cold
xbuffer3n buffer3 buffer2 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; starts the pulse, kept small to limit crowbar
xbuffer4p VPULSE buffer3 VCP VCP sky130_fd_pr__pfet_01v8_lvt w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 ; small gate, its charge comes out of CS
xbuffer4n VPULSE buffer3 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=0.25 m=8 ad=2.9 as=2.9 pd=20.58 ps=20.58 ; 80 um, discharges MN0 in under 20 ns

* ESTIMATED WIRE LOADS
cdelplate VCP VSS 5f
csenseplate VCP VSS 1f
cmid mid VSS 1f
clevel level VSS 1f
cbias bias VSS 1f
csense sense VSS 1f
chystmid hystmid VSS 1f
ctrip trip VSS 1f
ctripb tripb VSS 1f
cdet det VSS 2f
cdetb detb VSS 2f
cstopmid stopmid VSS 1f
cstopb stopb VSS 2f
cstop STOP VSS 15f
cdelay delay VSS 2f
cfired fired VSS 2f
ctimer1 timer1 VSS 1f
ctimer2 timer2 VSS 1f
ctimer3 timer3 VSS 1f
ctimer4 timer4 VSS 1f
ctimer5 timer5 VSS 1f
ctimer6 timer6 VSS 1f
ctimer7 timer7 VSS 1f
cnormid normid VSS 1f
cstrobe strobe VSS 2f
cbuffer1 buffer1 VSS 2f
cbuffer2 buffer2 VSS 2f
cbuffer3 buffer3 VSS 5f
cvpulse VPULSE VSS 20f

.ends
