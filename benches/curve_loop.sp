* curve_loop: datasheet loop gain and phase
.param vdd=5 vlogic=1.8 ibias=5u iload=800u cl=10p
.include ../cells/ilmfastrail.spice
.include run_mode.inc
VVIN vin_s 0 {vdd}
RVIN vin_s vin 1
ILOAD vout 0 {iload}
ILG 0 xdut.fb dc 0 ac 0
ILL 0 xdut.xfvf.xg dc 0 ac 0
.control
* global loop: voltage, then current injection
alter @v.xdut.vpg[acmag] = 1
ac dec 40 10 10g
let tv = -v(xdut.fbd)/v(xdut.fb)
set pv = $curplot
alter @v.xdut.vpg[acmag] = 0
alter ilg acmag = 1
ac dec 40 10 10g
let tvv = {$pv}.tv
let ix = i(v.xdut.vpg)
let iy = 1 - ix
let t = (tvv*ix - iy)/(tvv*iy + ix + 2*iy)
let tdb = db(t)
let tph = 180/pi*cph(t)
meas ac curve_fc_global_hz when tdb=0 fall=1
meas ac curve_ph_global find tph when tdb=0 fall=1
let curve_pm_global_deg = 180 + curve_ph_global - 360*ceil(curve_ph_global/360)
print curve_pm_global_deg
wrdata curve_global.txt tdb tph
alter ilg acmag = 0

* local loop: voltage, then current injection
alter @v.xdut.xfvf.vlp[acmag] = 1
ac dec 40 10 10g
let tv = -v(xdut.xfvf.x)/v(xdut.xfvf.xg)
set pv = $curplot
alter @v.xdut.xfvf.vlp[acmag] = 0
alter ill acmag = 1
ac dec 40 10 10g
let tvv = {$pv}.tv
let ix = i(v.xdut.xfvf.vlp)
let iy = 1 - ix
let t = (tvv*ix - iy)/(tvv*iy + ix + 2*iy)
let tdb = db(t)
let tph = 180/pi*cph(t)
meas ac curve_fc_local_hz when tdb=0 fall=1
meas ac curve_ph_local find tph when tdb=0 fall=1
let curve_pm_local_deg = 180 + curve_ph_local - 360*ceil(curve_ph_local/360)
print curve_pm_local_deg
wrdata curve_local.txt tdb tph
quit
.endc
.end
