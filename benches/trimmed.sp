* trimmed: output error in run mode with a given trim code, 800 uA then 400 uA
.param vdd=5 vlogic=1.8 ibias=5u cl=10p code=32
.param b0={code-2*floor(code/2)} b1={floor(code/2)-2*floor(code/4)} b2={floor(code/4)-2*floor(code/8)}
.param b3={floor(code/8)-2*floor(code/16)} b4={floor(code/16)-2*floor(code/32)} b5={floor(code/32)-2*floor(code/64)}
.include ../cells/ilmfastrail.spice

* regulator first, so that mismatch sample k draws the same die as in the whole bench
XDUT vin 0 vout vdd18 vref ibias cmp 0 trim0 trim1 trim2 trim3 trim4 trim5
+ trimb0 trimb1 trimb2 trimb3 trimb4 trimb5 porb vinok railok ilmfastrail
CCMP cmp 0 5f

* code from the logic supply's levels, as the logic's buffers would drive it
VT0 trim0 0 {b0*vlogic}
VT1 trim1 0 {b1*vlogic}
VT2 trim2 0 {b2*vlogic}
VT3 trim3 0 {b3*vlogic}
VT4 trim4 0 {b4*vlogic}
VT5 trim5 0 {b5*vlogic}
VTB0 trimb0 0 {(1-b0)*vlogic}
VTB1 trimb1 0 {(1-b1)*vlogic}
VTB2 trimb2 0 {(1-b2)*vlogic}
VTB3 trimb3 0 {(1-b3)*vlogic}
VTB4 trimb4 0 {(1-b4)*vlogic}
VTB5 trimb5 0 {(1-b5)*vlogic}

* supplies and references
VVIN vin_s 0 {vdd}
RVIN vin_s vin 1
VV18 v18_s 0 {vlogic}
RV18 v18_s vdd18 1
VREF vref_s 0 1.2
RREF vref_s vref 1k
IBIAS vin ibias {ibias}

* load: 800 uA, then 400 uA from 10 us
CL vout 0 {cl}
ILOAD vout 0 pwl(0 800u 10u 800u 10.1u 400u)

.tran 10n 20u 0 50n
.meas tran code_applied param='b0+2*b1+4*b2+8*b3+16*b4+32*b5'
.meas tran vout_800_v avg v(vout) from=8u to=10u
.meas tran vout_400_v avg v(vout) from=18u to=20u
.meas tran err_800_mv param='(vout_800_v-3.3)*1e3'
.meas tran err_400_mv param='(vout_400_v-3.3)*1e3'

.control
run
* MC's threshold shift (mV): sample k must show the same value here and in the whole bench
let dvt_mc_mv = @m.xdut.xfvf.xmc.msky130_fd_pr__pfet_g5v0d10v5[delvto]*1e3
print dvt_mc_mv
quit
.endc
.end
