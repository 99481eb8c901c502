* loop: phase margins of the global and the local loop at a load of {iload} and a rail of {cl}, run mode, code 100000
*
* Tian's double injection at each loop's probe (a 0 V source, a wire in every analysis):
*   global: VPG in the top, between the divider's output FBD (loop output, x) and the amplifier's
*           FB input (loop input, y); the local loop stays closed.
*   local:  VLP in fvf, between X (x) and MP's gate XG (y); the global loop stays closed.
* Run 1, voltage injection (probe ac 1):  Tv = -v(x)/v(y)
* Run 2, current injection into y (ac 1): ix = i(probe) flows on into x, iy = 1 - ix into y;
*   Ti = ix/iy
* Loop gain T = (Tv Ti - 1)/(Tv + Ti + 2) = (Tv ix - iy)/(Tv iy + ix + 2 iy), positive at DC for
* negative feedback; PM = 180 + arg T at |T| = 1, with arg T taken into (-360, 0].
* The phase is wrapped because the local return ratio at XG turns over above about 12 pF at no load:
* its phase rises through +180 deg near 3 MHz with gain left and reads +231 deg at crossover (ff_cold,
* 15 pF), so the loop is conditionally stable there. The margin at crossover is the wrapped angle;
* loadstep's ring_*_mv figures at light load stand behind it as a closed-loop check.
* Also printed: crossovers (Hz) and DC loop gains (dB, at 10 Hz).
.param vdd=5 vlogic=1.8 ibias=5u iload=800u cl=10p
.include ../cells/ilmfastrail.spice
.include run_mode.inc
VVIN vin_s 0 {vdd}
RVIN vin_s vin 1
ILOAD vout 0 {iload}
* current injectors at the loops' input nodes (0 A at DC)
ILG 0 xdut.fb dc 0 ac 0
ILL 0 xdut.xfvf.xg dc 0 ac 0
.control
* global loop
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
meas ac fc_global_hz when tdb=0 fall=1
meas ac ph_global find tph when tdb=0 fall=1
meas ac dc_global_db find tdb at=10
let pm_global_deg = 180 + ph_global - 360*ceil(ph_global/360)
print pm_global_deg
alter ilg acmag = 0
* local loop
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
