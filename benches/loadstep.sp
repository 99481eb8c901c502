* loadstep: a rail of {cl} (10 pF) and a load of 400 <-> 800 uA with 100 ns edges, code 100000, run mode
* Rising edge at 5 us, falling edge at 15 us, stop at 25 us.
*   under_mv        mean over [4, 5] us less the minimum in [5, 15] us
*   over_mv         maximum in [15, 25] us less the mean over [14, 15] us
*   settle_rise_mv  |v(6 us) - mean over [14, 15] us|: 1 us after the rising edge begins
*   settle_fall_mv  |v(16 us) - mean over [24, 25] us|: 1 us after the falling edge begins
.param vdd=5 vlogic=1.8 ibias=5u cl=10p
.include ../cells/ilmfastrail.spice
.include run_mode.inc
VVIN vin_s 0 {vdd}
RVIN vin_s vin 1
ILOAD vout 0 pwl(0 400u 5u 400u 5.1u 800u 15u 800u 15.1u 400u)
.tran 5n 25u 0 20n
.meas tran v400a avg v(vout) from=4u to=5u
.meas tran vmin min v(vout) from=5u to=15u
.meas tran v800 avg v(vout) from=14u to=15u
.meas tran vmax max v(vout) from=15u to=25u
.meas tran v400b avg v(vout) from=24u to=25u
.meas tran vr1 find v(vout) at=6u
.meas tran vf1 find v(vout) at=16u
.meas tran under_mv param='(v400a - vmin)*1e3'
.meas tran over_mv param='(vmax - v800)*1e3'
.meas tran settle_rise_mv param='abs(vr1 - v800)*1e3'
.meas tran settle_fall_mv param='abs(vf1 - v400b)*1e3'
.end
