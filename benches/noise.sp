* noise: output noise of the regulator in run mode at 800 uA, from .noise
.param vdd=5 vlogic=1.8 ibias=5u cl=10p
.include ../cells/ilmfastrail.spice
.include run_mode.inc
VVIN vin_s 0 dc {vdd} ac 1
RVIN vin_s vin 1
ILOAD vout 0 800u

* Select Sparse: ngspice refuses .noise under KLU. No .save line, since one leaves no noise data at all.
.options sparse
.noise v(vout) VVIN dec 20 10 10meg 1

.control
* densities in V^2/Hz, so that a negative contribution stays negative instead of turning into nan
set sqrnoise
* run-mode operating point, checked by benches/noise.py before the figures are used
op
let vout_op_v = v(vout)
let vset_op_v = v(xdut.vset)
let aout_op_v = v(xdut.aout)
let calhv_op_v = v(xdut.cal_hv)
let calbhv_op_v = v(xdut.calb_hv)
let gcl_op_v = v(xdut.xfvf.gcl)
let x_op_v = v(xdut.xfvf.x)
print vout_op_v vset_op_v aout_op_v calhv_op_v calbhv_op_v gcl_op_v x_op_v
run
setplot noise1
write noise1.raw
setplot noise2
let onoise_total_uv = sqrt(onoise_total)*1e6
print onoise_total_uv
quit
.endc
.end
