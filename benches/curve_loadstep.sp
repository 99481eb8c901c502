* curve_loadstep: datasheet load step
.param vdd=5 vlogic=1.8 ibias=5u cl=10p ilo=400u ihi=800u
.include ../cells/ilmfastrail.spice
.include run_mode.inc
VVIN vin_s 0 {vdd}
RVIN vin_s vin 1
VLS vout vl 0
ILOAD vl 0 pwl(0 {ilo} 5u {ilo} 5.1u {ihi} 15u {ihi} 15.1u {ilo})
.control
tran 5n 25u 0 20n
meas tran v400a avg v(vout) from=4u to=5u
meas tran vmin min v(vout) from=5u to=15u
meas tran v800 avg v(vout) from=14u to=15u
meas tran vmax max v(vout) from=15u to=25u
let curve_under_mv = (v400a - vmin)*1e3
let curve_over_mv = (vmax - v800)*1e3
print curve_under_mv curve_over_mv
wrdata curve_loadstep.txt v(vout) i(vls)
quit
.endc
.end
