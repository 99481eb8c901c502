* loop: global and local phase margins, run mode, code 100000
.param vdd=5 vlogic=1.8 ibias=5u iload=800u cl=10p clamp=0 rampv=1.0
.include loop_top.spice
.include run_mode.inc
VVIN vin_s 0 {vdd}
RVIN vin_s vin 1
ILOAD vout 0 {iload}
* current injectors, 0 A at DC
ILG 0 xdut.fb dc 0 ac 0
ILL 0 xdut.xfvf.xg dc 0 ac 0
* With clamp = 1, hold the soft-start ramp at rampv: mid-ramp, the amplifier pushing VSET up
* against the clamp. Otherwise RRAMP is open and the ramp sits at VIN as in run mode.
VRAMP ramp_s 0 {rampv}
RRAMP ramp_s xdut.xss.ramp {clamp > 0.5 ? 1 : 1e15}
.control
if @rramp[resistance] < 1e3
* Measure the clamp loop at mid-ramp by voltage injection alone. softstart senses and sinks on
* its one VSET port, so both sides of the probe are one-ports: current injection returns exactly
* the reciprocal of the voltage ratio, the double-injection formula gives 0, and the voltage
* ratio Y_softstart/Y_VSET is the loop gain itself.
op
let clamp_offset_mv = 1e3*(v(xdut.vset) - v(xdut.xss.ramp))
let clamp_sink_ua = -1e6*i(v.xdut.vps)
print clamp_offset_mv clamp_sink_ua
alter @v.xdut.vps[acmag] = 1
ac dec 40 10 10g
let t = -v(xdut.vset)/v(xdut.ssv)
let tdb = db(t)
let tph = 180/pi*cph(t)
meas ac fc_clamp_hz when tdb=0 fall=1
meas ac ph_clamp find tph when tdb=0 fall=1
meas ac dc_clamp_db find tdb at=10
let pm_clamp_deg = 180 + ph_clamp - 360*ceil(ph_clamp/360)
print pm_clamp_deg
else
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
end
quit
.endc
.end
