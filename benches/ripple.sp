* ripple: 0.2 V peak at 100 kHz on VIN = {vdd}, 800 uA, run mode
* Ten periods; the last five give the output's 100 kHz amplitude by correlation with sine and
* cosine (behavioural sources below serve the measurement only):
*   amplitude = (2 / T) sqrt(S^2 + C^2), S and C the integrals of v(vout) sin and cos over T = 50 us
*   psrr_db = 20 log10(0.2 V / amplitude)
.param vdd=5 vlogic=1.8 ibias=5u fr=100k cl=10p
.include ../cells/ilmfastrail.spice
.include run_mode.inc
VVIN vin_s 0 sin({vdd} 0.2 {fr} 0 0 0)
RVIN vin_s vin 1
ILOAD vout 0 800u
BSIN ms 0 v=v(vout)*sin(2*pi*{fr}*time)
BCOS mc 0 v=v(vout)*cos(2*pi*{fr}*time)
.tran 10n 100u 0 20n
.meas tran s_int integ v(ms) from=50u to=100u
.meas tran c_int integ v(mc) from=50u to=100u
.meas tran amp_mv param='2/50u*sqrt(s_int*s_int + c_int*c_int)*1e3'
.meas tran psrr_db param='20*log10(0.2/(amp_mv*1e-3))'
.end
