* loop: global and local phase margins, run mode, code 100000
.param vdd=5 vlogic=1.8 ibias=5u iload=800u cl=10p
.include ../cells/ilmfastrail.spice
.include run_mode.inc
VVIN vin_s 0 {vdd}
RVIN vin_s vin 1
ILOAD vout 0 {iload}
* current injectors, 0 A at DC
ILG 0 xdut.fb dc 0 ac 0
ILL 0 xdut.xfvf.xg dc 0 ac 0
.control
* measure the global loop, voltage then current injection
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
* read the crossover, then wrap its phase into (-360, 0] for the margin
meas ac fc_global_hz when tdb=0 fall=1
meas ac ph_global find tph when tdb=0 fall=1
meas ac dc_global_db find tdb at=10
let pm_global_deg = 180 + ph_global - 360*ceil(ph_global/360)
print pm_global_deg
alter ilg acmag = 0

* measure the local loop, voltage then current injection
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
meas ac fc_local_hz when tdb=0 fall=1
meas ac ph_local find tph when tdb=0 fall=1
meas ac dc_local_db find tdb at=10
let pm_local_deg = 180 + ph_local - 360*ceil(ph_local/360)
print pm_local_deg
quit
.endc
.end
