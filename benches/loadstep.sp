* loadstep: 100 ns load steps, run mode, code 100000
.param vdd=5 vlogic=1.8 ibias=5u cl=10p ilo=400u ihi=800u
.include ../cells/ilmfastrail.spice
.include run_mode.inc
VVIN vin_s 0 {vdd}
RVIN vin_s vin 1
* steps at 5 and 15 us, stop at 25 us
ILOAD vout 0 pwl(0 {ilo} 5u {ilo} 5.1u {ihi} 15u {ihi} 15.1u {ilo})
.tran 5n 25u 0 20n
* deviation and settling
.meas tran v400a avg v(vout) from=4u to=5u
.meas tran vmin min v(vout) from=5u to=15u
.meas tran v800 avg v(vout) from=14u to=15u
.meas tran vmax max v(vout) from=15u to=25u
.meas tran v400b avg v(vout) from=24u to=25u
.meas tran vr1 find v(vout) at=6u
.meas tran vf1 find v(vout) at=16u
* ringing at each level, a closed-loop stability check
.meas tran vhmax max v(vout) from=10u to=15u
.meas tran vhmin min v(vout) from=10u to=15u
.meas tran vlmax max v(vout) from=20u to=25u
.meas tran vlmin min v(vout) from=20u to=25u
.meas tran ring_hi_mv param='(vhmax - vhmin)*1e3'
.meas tran ring_lo_mv param='(vlmax - vlmin)*1e3'
.meas tran under_mv param='(v400a - vmin)*1e3'
.meas tran over_mv param='(vmax - v800)*1e3'
.meas tran settle_rise_mv param='abs(vr1 - v800)*1e3'
.meas tran settle_fall_mv param='abs(vf1 - v400b)*1e3'
.end
