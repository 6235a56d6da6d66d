Truss devices: subthreshold current per um of width at 150 and 200 mV

* Each device has |Vds| at the test voltage and |Vgs| at the same voltage (on) or at zero (off).
* W is 10 um, one finger. Currents print in nA per um.

* 150 MV
vs150 s150 0 0.15
vm_n015_150 s150 d_n015_150 0
xn015_150 d_n015_150 d_n015_150 0 0 sky130_fd_pr__nfet_01v8_lvt w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
vm_n050_150 s150 d_n050_150 0
xn050_150 d_n050_150 d_n050_150 0 0 sky130_fd_pr__nfet_01v8_lvt w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
vm_n035_fbb_150 s150 d_n035_fbb_150 0
xn035_fbb_150 d_n035_fbb_150 d_n035_fbb_150 0 s150 sky130_fd_pr__nfet_01v8_lvt w=10 l=0.35 ad=2.9 as=2.9 pd=20.58 ps=20.58
vm_p035_150 d_p035_150 0 0
xp035_150 d_p035_150 d_p035_150 s150 s150 sky130_fd_pr__pfet_01v8_lvt w=10 l=0.35 ad=2.9 as=2.9 pd=20.58 ps=20.58
vm_p035_fbb_150 d_p035_fbb_150 0 0
xp035_fbb_150 d_p035_fbb_150 d_p035_fbb_150 s150 0 sky130_fd_pr__pfet_01v8_lvt w=10 l=0.35 ad=2.9 as=2.9 pd=20.58 ps=20.58
vm_p050_150 d_p050_150 0 0
xp050_150 d_p050_150 d_p050_150 s150 s150 sky130_fd_pr__pfet_01v8_lvt w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
vm_p100_150 d_p100_150 0 0
xp100_150 d_p100_150 d_p100_150 s150 s150 sky130_fd_pr__pfet_01v8_lvt w=10 l=1.0 ad=2.9 as=2.9 pd=20.58 ps=20.58
vm_p035_off_150 d_p035_off_150 0 0
xp035_off_150 d_p035_off_150 s150 s150 s150 sky130_fd_pr__pfet_01v8_lvt w=10 l=0.35 ad=2.9 as=2.9 pd=20.58 ps=20.58
vm_n050_off_150 s150 d_n050_off_150 0
xn050_off_150 d_n050_off_150 0 0 0 sky130_fd_pr__nfet_01v8_lvt w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58

* 200 MV
vs200 s200 0 0.2
vm_n015_200 s200 d_n015_200 0
xn015_200 d_n015_200 d_n015_200 0 0 sky130_fd_pr__nfet_01v8_lvt w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
vm_n050_200 s200 d_n050_200 0
xn050_200 d_n050_200 d_n050_200 0 0 sky130_fd_pr__nfet_01v8_lvt w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
vm_n035_fbb_200 s200 d_n035_fbb_200 0
xn035_fbb_200 d_n035_fbb_200 d_n035_fbb_200 0 s200 sky130_fd_pr__nfet_01v8_lvt w=10 l=0.35 ad=2.9 as=2.9 pd=20.58 ps=20.58
vm_p035_200 d_p035_200 0 0
xp035_200 d_p035_200 d_p035_200 s200 s200 sky130_fd_pr__pfet_01v8_lvt w=10 l=0.35 ad=2.9 as=2.9 pd=20.58 ps=20.58
vm_p035_fbb_200 d_p035_fbb_200 0 0
xp035_fbb_200 d_p035_fbb_200 d_p035_fbb_200 s200 0 sky130_fd_pr__pfet_01v8_lvt w=10 l=0.35 ad=2.9 as=2.9 pd=20.58 ps=20.58
vm_p050_200 d_p050_200 0 0
xp050_200 d_p050_200 d_p050_200 s200 s200 sky130_fd_pr__pfet_01v8_lvt w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
vm_p100_200 d_p100_200 0 0
xp100_200 d_p100_200 d_p100_200 s200 s200 sky130_fd_pr__pfet_01v8_lvt w=10 l=1.0 ad=2.9 as=2.9 pd=20.58 ps=20.58
vm_p035_off_200 d_p035_off_200 0 0
xp035_off_200 d_p035_off_200 s200 s200 s200 sky130_fd_pr__pfet_01v8_lvt w=10 l=0.35 ad=2.9 as=2.9 pd=20.58 ps=20.58
vm_n050_off_200 s200 d_n050_off_200 0
xn050_off_200 d_n050_off_200 0 0 0 sky130_fd_pr__nfet_01v8_lvt w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58

* SWITCH AT THE STROBE LEVEL
vgsw gsw 0 0.55
vdsw dsw 0 0.19
vm_sw015 dsw d_sw015 0
xsw015 d_sw015 gsw 0 0 sky130_fd_pr__nfet_01v8_lvt w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
vm_sw050 dsw d_sw050 0
xsw050 d_sw050 gsw 0 0 sky130_fd_pr__nfet_01v8_lvt w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58

.control
set num_threads=1
op
let n015_150_na_um = i(vm_n015_150)/10*1e9
let n050_150_na_um = i(vm_n050_150)/10*1e9
let n035_fbb_150_na_um = i(vm_n035_fbb_150)/10*1e9
let p035_150_na_um = i(vm_p035_150)/10*1e9
let p035_fbb_150_na_um = i(vm_p035_fbb_150)/10*1e9
let p050_150_na_um = i(vm_p050_150)/10*1e9
let p100_150_na_um = i(vm_p100_150)/10*1e9
let p035_off_150_na_um = i(vm_p035_off_150)/10*1e9
let n050_off_150_na_um = i(vm_n050_off_150)/10*1e9
let n015_200_na_um = i(vm_n015_200)/10*1e9
let n050_200_na_um = i(vm_n050_200)/10*1e9
let n035_fbb_200_na_um = i(vm_n035_fbb_200)/10*1e9
let p035_200_na_um = i(vm_p035_200)/10*1e9
let p035_fbb_200_na_um = i(vm_p035_fbb_200)/10*1e9
let p050_200_na_um = i(vm_p050_200)/10*1e9
let p100_200_na_um = i(vm_p100_200)/10*1e9
let p035_off_200_na_um = i(vm_p035_off_200)/10*1e9
let n050_off_200_na_um = i(vm_n050_off_200)/10*1e9
print n015_150_na_um n050_150_na_um n035_fbb_150_na_um p035_150_na_um p035_fbb_150_na_um p050_150_na_um
print p100_150_na_um p035_off_150_na_um n050_off_150_na_um n015_200_na_um n050_200_na_um n035_fbb_200_na_um
print p035_200_na_um p035_fbb_200_na_um p050_200_na_um p100_200_na_um p035_off_200_na_um n050_off_200_na_um
let sw015_ua_um = i(vm_sw015)/10*1e6
let sw050_ua_um = i(vm_sw050)/10*1e6
print sw015_ua_um sw050_ua_um
.endc
.end
