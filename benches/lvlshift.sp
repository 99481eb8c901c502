* lvlshift bench: delays, run current, default without VDD18
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../cells/lvlshift.spice
.include /opt/pdk/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.param vdd=5.0 vlogic=1.8

* switch-gate load: three 5 V NMOS gates, about 50 fF
.subckt swload G VSS
XL1 VSS G VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=10 l=0.5 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
XL2 VSS G VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=10 l=0.5 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
XL3 VSS G VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=10 l=0.5 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
.ends swload

* levels for the measures, no load
VPV pv 0 {vdd}
VPL pl 0 {vlogic}

* case 1: cal, AOUT edges, CAL edges, then run mode
VIN1 vins 0 {vdd}
RIN1 vins vin 1
V181 v18s 0 {vlogic}
R181 v18s v18 1
* AOUT with 2 ns edges through 10 kOhm, fast against the shifter
VA aouts 0 PWL(0 0.3 0.5u 0.3 0.502u {vdd-0.3} 1.5u {vdd-0.3} 1.502u 0.3 2u 0.3 2.01u 2.1)
RA aouts aout 10k
* CAL: low at 2.5 us, high at 3.5 us, low from 4.5 us on
VC calss 0 PWL(0 {vlogic} 2.5u {vlogic} 2.505u 0 3.5u 0 3.505u {vlogic} 4.5u {vlogic} 4.505u 0)
RC calss cal 50
X1 vin v18 0 aout cal cmp calhv calbhv lvlshift
* CMP into the hd buffer
XB cmp 0 0 v18 v18 cmpbuf sky130_fd_sc_hd__buf_1
CB cmpbuf 0 2f
XLA calhv 0 swload
XLB calbhv 0 swload

* case 2: VDD18 absent, VIN ramps in 5 us
VIN2 vin2s 0 PWL(0 0 5u {vdd})
RIN2 vin2s vin2 1
V182 v182s 0 0
R182 v182s v182 1
X2 vin2 v182 0 0 0 cmp2 calhv2 calbhv2 lvlshift
XLA2 calhv2 0 swload
XLB2 calbhv2 0 swload

* case 3: run mode, VDD18 lost at 5 us
VIN3 vin3s 0 {vdd}
RIN3 vin3s vin3 1
V183 v183s 0 PWL(0 {vlogic} 5u {vlogic} 6u 0)
R183 v183s v183 1
X3 vin3 v183 0 0 0 cmp3 calhv3 calbhv3 lvlshift
XLA3 calhv3 0 swload
XLB3 calbhv3 0 swload
.control

save v(pv) v(pl) v(aout) v(cmp) v(cal) v(calhv) v(calbhv) i(vin1) v(calhv2) v(calbhv2) v(calhv3) v(calbhv3)
tran 0.5n 10u 0 2n
* measure delays at the half levels
let hv = v(pv)[0] / 2
let hl = v(pl)[0] / 2
meas tran tdr trig v(aout) val=$&hv rise=1 targ v(cmp) val=$&hl rise=1
meas tran tdf trig v(aout) val=$&hv fall=1 targ v(cmp) val=$&hl fall=1
meas tran tuf1 trig v(cal) val=$&hl fall=1 targ v(calhv) val=$&hv fall=1
meas tran tuf2 trig v(cal) val=$&hl fall=1 targ v(calbhv) val=$&hv rise=1
meas tran tur1 trig v(cal) val=$&hl rise=1 targ v(calhv) val=$&hv rise=1
meas tran tur2 trig v(cal) val=$&hl rise=1 targ v(calbhv) val=$&hv fall=1
* measure run current and the default states
meas tran iav avg i(vin1) from=8u to=10u
meas tran vhu find v(calhv2) at=9.9u
meas tran vbu find v(calbhv2) at=9.9u
meas tran vhl find v(calhv3) at=9.9u
meas tran vbl find v(calbhv3) at=9.9u
* take the worst edges
let tdn = tdr
if tdf > tdr
  let tdn = tdf
end
let tup = tuf1
if tuf2 > tup
  let tup = tuf2
end
if tur1 > tup
  let tup = tur1
end
if tur2 > tup
  let tup = tur2
end
let tdown_ns = tdn * 1e9
let tup_ns = tup * 1e9
let irun_ua = -iav * 1e6
echo "tdown_ns = $&tdown_ns"
echo "tup_ns = $&tup_ns"
echo "irun_ua = $&irun_ua"
echo "calhv_unpowered_v = $&vhu"
echo "calbhv_unpowered_v = $&vbu"
echo "calhv_lost_v = $&vhl"
echo "calbhv_lost_v = $&vbl"
.endc
.end
