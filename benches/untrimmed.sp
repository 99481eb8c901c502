* untrimmed: output error before trim, code 100000, 800 uA, run mode
* A short transient from the operating point; err_mv = mean output over the last 2 us less 3.30 V.
* dvt_mc_mv: fvf's MC threshold shift, printed to show that sample k draws the same die as in whole.
.param vdd=5 vlogic=1.8 ibias=5u cl=10p
.include ../cells/ilmfastrail.spice
.include run_mode.inc
VVIN vin_s 0 {vdd}
RVIN vin_s vin 1
ILOAD vout 0 800u
.tran 10n 10u 0 50n
.meas tran vout_v avg v(vout) from=8u to=10u
.meas tran err_mv param='(vout_v - 3.3)*1e3'
.control
run
* MC's threshold shift (mV): sample k must show the same value here and in the whole bench
let dvt_mc_mv = @m.xdut.xfvf.xmc.msky130_fd_pr__pfet_g5v0d10v5[delvto]*1e3
print dvt_mc_mv
quit
.endc
.end
