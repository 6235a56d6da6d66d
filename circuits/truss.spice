.include circuits/truss_ro.spice

.subckt truss VIN VSS SW VINT DIS
xring VIN VSS DIS STOP CK CKB truss_ro
xbooster VIN VSS CK CKB CK2 CKB2 truss_booster
xpump VIN VSS CK2 CKB2 VCP truss_pump
xsgu VCP VSS STOP VPULSE truss_sgu
xswitch SW VINT VPULSE VSS DIS truss_switch

* ESTIMATED WIRE LOADS
cwck CK VSS 20f
cwckb CKB VSS 20f
cwck2 CK2 VSS 20f
cwckb2 CKB2 VSS 20f
cwvcp VCP VSS 10f
cwstop STOP VSS 30f ; crosses the core from the SGU back to the ring
cwpulse VPULSE VSS 20f
.ends truss
