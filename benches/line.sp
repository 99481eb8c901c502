* line: VIN 4.5 V then 5.5 V, 800 uA, run mode
.param vdd=5 vlogic=1.8 ibias=5u cl=10p
.include ../cells/ilmfastrail.spice
.include run_mode.inc
* 4.5 V to 30 us, 5.5 V from 40 us
VVIN vin_s 0 pwl(0 4.5 30u 4.5 40u 5.5)
RVIN vin_s vin 1
ILOAD vout 0 800u
.tran 20n 70u 0 100n
.meas tran vlo avg v(vout) from=25u to=30u
.meas tran vhi avg v(vout) from=65u to=70u
.meas tran line_mv param='abs(vhi - vlo)*1e3'
.end
