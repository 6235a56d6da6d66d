.subckt truss_switch SW VINT VPULSE VSS DIS

* LOW-SIDE SWITCH
xmn0 SW VPULSE VSS VSS sky130_fd_pr__nfet_01v8_lvt w=5 l=0.15 m=10 ad=1.45 as=1.45 pd=10.58 ps=10.58 ; 50 um saturates near 3.6 mA at ss_cold, 0.2 V, with VPULSE bootstrapped to about 1.04 V, and 2.6 mA on the weakest sample
xhold VPULSE hold VSS VSS sky130_fd_pr__nfet_01v8_lvt w=5 l=0.5 m=2 ad=1.45 as=1.45 pd=10.58 ps=10.58 ; holds VPULSE against SW edges through the gate of MN0 once DIS is high

* HOLD-OFF GATE
* An inverter powered from DIS drives the hold-off nfet, so the nfet is cut off while VPULSE is high.
* A strobe from a generator at 0.4 V therefore loses no charge to it, though DIS rests near 0.4 V then.
xholdp hold VPULSE DIS DIS sky130_fd_pr__pfet_01v8_lvt w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; stronger than xholdn, so hold stays at DIS while SW edges kick VPULSE
xholdn hold VPULSE VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* TURN-OFF ASSIST
* At the pulse end MN0 lets SW rise, and this nfet then pulls VPULSE down, so MN0 snaps off. With slow
* pfets (sf) the SGU lowers VPULSE over about 1 us, and MN0 otherwise takes most of the inductor's energy.
xoff VPULSE SW VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; L=4 leaks under 0.3 nA while SW rests at VIN, and L=8 snaps too slowly at sf_cold

* RECTIFIER
xmp1 VINT VINT SW well sky130_fd_pr__pfet_01v8_lvt w=10 l=2 m=100 ad=2.9 as=2.9 pd=20.58 ps=20.58 ; L=2 for reverse leakage at ff_hot
xwellsw well VINT SW well sky130_fd_pr__pfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; well to SW while SW is higher
xwellvint well SW VINT well sky130_fd_pr__pfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; well to VINT while VINT is higher

* SW LIMITER
xclamp1 SW SW clamp1 clamp1 sky130_fd_pr__nfet_01v8_lvt w=10 l=0.5 m=250 ad=2.9 as=2.9 pd=20.58 ps=20.58 ; three diodes, the upper two with their body at their source (isolated p-well) so body effect does not lift the clamp
xclamp2 clamp1 clamp1 clamp2 clamp2 sky130_fd_pr__nfet_01v8_lvt w=10 l=0.5 m=250 ad=2.9 as=2.9 pd=20.58 ps=20.58 ; as xclamp1
xclamp3 clamp2 clamp2 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=0.5 m=250 ad=2.9 as=2.9 pd=20.58 ps=20.58 ; L=0.5 carries 2.6 times the current of L=0.15 at ss_cold and leaks less at ff_hot, 0.4 V

* CINT
xcint VINT VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30 m=83 ; 83 x 1.8 pF

* ESTIMATED WIRE LOADS
* CINT bottom plates are on VSS, so their substrate parasitic is shorted.
cwell well VSS 5f
cclamp1 clamp1 VSS 2f
cclamp2 clamp2 VSS 2f
chold hold VSS 1f
csw SW VSS 20f
cvint VINT VSS 20f

.ends
