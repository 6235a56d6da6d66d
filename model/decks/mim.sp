Truss MIM plate capacitance at the corner

* PLATE
vramp top 0 pwl(0 0 1u 1)
xcap top 0 sky130_fd_pr__cap_mim_m3_1 w={w} l={l}

.control
set num_threads=1
tran 10n 1u
meas tran charge integ i(vramp) from=0 to=1u
let farad = -charge
echo plate_f = $&farad
.endc
.end
