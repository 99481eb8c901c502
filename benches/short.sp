* short: 10 Ohm short for 20 us at 800 uA, then a 1.2 mA load
.param vdd=5 vlogic=1.8 ibias=5u cl=10p
.include ../cells/ilmfastrail.spice
.include ../rtl/ctrl_io.spice
.include run_mode.inc

* logic woken after DONE with code 100000, reading the supervisor's flags
* Its code and CAL only load the pins, since the regulator's are tied to the same values.
XLOGIC vdd18 0 clk vdd18 cmp vinok railok porb lt0 lt1 lt2 lt3 lt4 lt5 ltb0 ltb1 ltb2 ltb3 ltb4 ltb5
+ lcal done pgood vdd18 vdd18 0 0 0 0 0 ctrl_woken
VCLK clk_s 0 pulse(0 {vlogic} 3u 5n 5n 4.995u 10u)
RCLK clk_s clk 50
VVIN vin_s 0 {vdd}
RVIN vin_s vin 1
ILOAD vout 0 800u

* extra 400 uA after the short's recovery, for 1.2 mA in all
IEXTRA vout 0 pwl(0 0 55u 0 55.1u 400u)

* short through a switch on a log scale over a 10 ns edge
VSWC swc 0 pwl(0 0 20u 0 20.01u 1 40u 1 40.01u 0)
ASW %vd(swc 0) %gd(vsh 0) shortswitch
.model shortswitch aswitch(cntl_off=0 cntl_on=1 r_off=1e12 r_on=0.01 log=TRUE)
RSHORT vout vsh 10

.control
* run the short
tran 5n 75u 0 10n
let iin = -i(vvin)
* Skip the first 2 us of the short, because its first edge is charge for the rail and Cf,
* not the current that the limit holds.
meas tran i_short_a max iin from=22u to=40u
meas tran i_short_peak_a max iin from=20u to=40u
meas tran vset_short_v max v(xdut.vset) from=22u to=40u
meas tran peak_after_v max v(vout) from=40u to=55u
meas tran t_back when v(vout)=3.275 rise=1 from=40u
let i_short_ma = i_short_a*1e3
let i_short_peak_ma = i_short_peak_a*1e3
let t_recover_us = (t_back - 40u)*1e6
print i_short_ma i_short_peak_ma vset_short_v peak_after_v t_recover_us

* read PGOOD before the short and its fall after
meas tran pgood_before_v find v(pgood) at=19u
let pgood_half = v(pgood) - v(vdd18)/2
meas tran t_pgood_fall when pgood_half=0 fall=1 from=20u
let pgood_fall_us = (t_pgood_fall - 20u)*1e6
print pgood_before_v pgood_fall_us

* read the output at 1.2 mA, 15 us after the extra load
* The same run serves, because the co-simulated logic can't be run twice in one deck.
meas tran vout_1m2_v avg v(vout) from=70u to=75u
print vout_1m2_v
quit
.endc
.end
