* short: 10 Ohm short for 20 us at 800 uA, then a 1.2 mA load
.param vdd=5 vlogic=1.8 ibias=5u cl=10p
.include ../cells/ilmfastrail.spice
.include run_mode.inc
VVIN vin_s 0 {vdd}
RVIN vin_s vin 1
ILOAD vout 0 800u

* extra load for run 2, zero in run 1
IEXTRA vout 0 pwl(0 0 5u 0 5.1u 0)

* short through a switch on a log scale over a 10 ns edge
VSWC swc 0 pwl(0 0 10u 0 10.01u 1 30u 1 30.01u 0)
ASW %vd(swc 0) %gd(vsh 0) shortswitch
.model shortswitch aswitch(cntl_off=0 cntl_on=1 r_off=1e12 r_on=0.01 log=TRUE)
RSHORT vout vsh 10

.control
* run the short
tran 5n 45u 0 10n
let iin = -i(vvin)
* Skip the first 2 us of the short, because its first edge is charge for the rail and Cf,
* not the current that the limit holds.
meas tran i_short_a max iin from=12u to=30u
meas tran i_short_peak_a max iin from=10u to=30u
meas tran vset_short_v max v(xdut.vset) from=12u to=30u
meas tran peak_after_v max v(vout) from=30u to=45u
meas tran t_back when v(vout)=3.275 rise=1 from=30u
let i_short_ma = i_short_a*1e3
let i_short_peak_ma = i_short_peak_a*1e3
let t_recover_us = (t_back - 30u)*1e6
print i_short_ma i_short_peak_ma vset_short_v peak_after_v t_recover_us

* run the 1.2 mA load with the short open
alter rshort = 1e12
alter @iextra[pwl] = [ 0 0 5u 0 5.1u 400u ]
tran 5n 20u 0 20n
meas tran vout_1m2_v avg v(vout) from=15u to=20u
print vout_1m2_v
quit
.endc
.end
