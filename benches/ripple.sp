* ripple: 0.2 V at 100 kHz on VIN, 800 uA, run mode
.param vdd=5 vlogic=1.8 ibias=5u fr=100k cl=10p
.include ../cells/ilmfastrail.spice
.include run_mode.inc
VVIN vin_s 0 sin({vdd} 0.2 {fr} 0 0 0)
RVIN vin_s vin 1
ILOAD vout 0 800u
* correlators, for the measurement only
BSIN ms 0 v=v(vout)*sin(2*pi*{fr}*time)
BCOS mc 0 v=v(vout)*cos(2*pi*{fr}*time)
.tran 10n 100u 0 20n
* amplitude over the last five periods
.meas tran s_int integ v(ms) from=50u to=100u
.meas tran c_int integ v(mc) from=50u to=100u
.meas tran amp_mv param='2/50u*sqrt(s_int*s_int + c_int*c_int)*1e3'
.meas tran psrr_db param='20*log10(0.2/(amp_mv*1e-3))'
.end
