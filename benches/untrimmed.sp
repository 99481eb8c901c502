* untrimmed: error before trim, code 100000, 800 uA
.param vdd=5 vlogic=1.8 ibias=5u cl=10p
.include ../cells/ilmfastrail.spice
.include run_mode.inc
VVIN vin_s 0 {vdd}
RVIN vin_s vin 1
ILOAD vout 0 800u
.tran 10n 10u 0 50n
* mean of the last 2 us
.meas tran vout_v avg v(vout) from=8u to=10u
.meas tran err_mv param='(vout_v - 3.3)*1e3'
.control
run
* print MC's threshold shift, the same for sample k in whole
let dvt_mc_mv = @m.xdut.xfvf.xmc.msky130_fd_pr__pfet_g5v0d10v5[delvto]*1e3
print dvt_mc_mv
quit
.endc
.end
