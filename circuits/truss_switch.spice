.subckt truss_switch SW VINT VPULSE VSS DIS

* LOW-SIDE SWITCH
xmn0 SW VPULSE VSS VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=0.15 m=68 ad=2.9 as=2.9 pd=20.58 ps=20.58 ; 680 um for VINT of 0.6 V with margin at the lowest trip of a 0.3 V start, L=0.15 has the least gate charge per mA
xhold VPULSE DIS VSS VSS sky130_fd_pr__nfet_01v8_lvt w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58 ; holds VPULSE against SW edges through the gate of MN0 once DIS is high, still weak at DIS = 0.4 V

* RECTIFIER
xmp1 VINT VINT SW well sky130_fd_pr__pfet_01v8_lvt w=10 l=1 m=200 ad=2.9 as=2.9 pd=20.58 ps=20.58 ; L=1 for reverse leakage, 2000 um for the forward drop
xwellsw well VINT SW well sky130_fd_pr__pfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; well to SW while SW is higher
xwellvint well SW VINT well sky130_fd_pr__pfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; well to VINT while VINT is higher

* SW LIMITER
xclamp1 SW SW clamp1 clamp1 sky130_fd_pr__nfet_01v8_lvt w=10 l=0.15 m=200 ad=2.9 as=2.9 pd=20.58 ps=20.58 ; three diodes, the upper two with their body at their source (isolated p-well) so body effect does not lift the clamp
xclamp2 clamp1 clamp1 clamp2 clamp2 sky130_fd_pr__nfet_01v8_lvt w=10 l=0.15 m=200 ad=2.9 as=2.9 pd=20.58 ps=20.58 ; as xclamp1
xclamp3 clamp2 clamp2 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=0.15 m=200 ad=2.9 as=2.9 pd=20.58 ps=20.58 ; as xclamp1

* CINT
xcint VINT VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30 m=83 ; 83 x 1.8 pF

* ESTIMATED WIRE LOADS
* CINT bottom plates are on VSS, so their substrate parasitic is shorted.
cwell well VSS 5f
cclamp1 clamp1 VSS 2f
cclamp2 clamp2 VSS 2f
csw SW VSS 20f
cvint VINT VSS 20f

.ends
