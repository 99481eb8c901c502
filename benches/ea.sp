* ea block bench: gain, trim, current, crossover and AOUT settling
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../cells/ea.spice
.include ../cells/lvlshift.spice
.param vdd=5.0 ibias=5e-6 vlogic=1.8

* VIN, with IBIAS drawn from it
VVIN vins 0 {vdd}
RVIN vins VIN 1
VIBM VIN ibs 0
IB ibs IBIAS {ibias}
VVREF vrefs 0 1.2
RVREF vrefs VREF 1k
* FB servo
* With v(ks) = 10 the servo holds VSET within a few mV of 2.1 V, so one operating point finds
* the balance. v(ks) = 0 opens it for the gain and the AC analysis.
BSV fbv 0 V = 1.2 + v(ks)*(v(VSET) - 2.1)
VKS ks 0 10
VFB fbs fbv 0 ac 1
* the divider's output resistance (7R || 4R, 30 kOhm units)
RFB fbs FB 76k
* trim bits through an hd buffer's 100 Ohm
VVL vl 0 {vlogic}
VT0 t0s 0 0
VT1 t1s 0 0
VT2 t2s 0 0
VT3 t3s 0 0
VT4 t4s 0 0
VT5 t5s 0 {vlogic}
VTB0 tb0s 0 {vlogic}
VTB1 tb1s 0 {vlogic}
VTB2 tb2s 0 {vlogic}
VTB3 tb3s 0 {vlogic}
VTB4 tb4s 0 {vlogic}
VTB5 tb5s 0 0
RT0 t0s T0 100
RT1 t1s T1 100
RT2 t2s T2 100
RT3 t3s T3 100
RT4 t4s T4 100
RT5 t5s T5 100
RTB0 tb0s TB0 100
RTB1 tb1s TB1 100
RTB2 tb2s TB2 100
RTB3 tb3s TB3 100
RTB4 tb4s TB4 100
RTB5 tb5s TB5 100
* CAL_HV and CALB_HV through the level shifter's 2 kOhm, run mode
VCAL cals 0 0
RCAL cals CAL_HV 2k
VCALB calbs 0 {vdd}
RCALB calbs CALB_HV 2k

XEA VIN 0 IBIAS VREF FB VSET AOUT T0 T1 T2 T3 T4 T5 TB0 TB1 TB2 TB3 TB4 TB5 CAL_HV CALB_HV ea

* AOUT load: level shifter on its own supply, so that iq_ua stays the amplifier's
CAOUT AOUT 0 10f
VLSIN lsins 0 {vdd}
RLSIN lsins LSVIN 1
VLS18 ls18s 0 {vlogic}
RLS18 ls18s LS18 1
VLSCAL lscals 0 0
RLSCAL lscals LSCAL 50
XLS LSVIN LS18 0 AOUT LSCAL CMP LSCALHV LSCALBHV lvlshift
* the logic's input cell
CCMP CMP 0 5f

* AOUT servo for cal, low-passed by 1e9 s to stay out of the AC analysis
BTE te 0 V = v(ka)*(v(LS18)/2 - v(CMP))
VKA ka 0 0
RTE te tf 1e9
CTE tf 0 1
GSV 0 AOUT tf 0 10u
* AC probe into AOUT, off until the cal measurement
IAC 0 AOUT dc 0 ac 0
* VSET load: fvf's MC
VVOUT vout 0 3.3
VF f 0 0.9
XMC f VSET vout vout sky130_fd_pr__pfet_g5v0d10v5 w=20 l=1 nf=2 ad=2.9 as=5.8 pd=11.16 ps=22.32
* NB load: fvf's 11 NB gates
CNB IBIAS 0 0.2p
.control
* Keep results in control variables (set x = $&vec), because vectors vanish with their plot.
* balance code 100000 and read the operating point
op
let tmp = v(vl)
set vlog = $&tmp
let tmp = i(vibm)
set ib = $&tmp
let tmp = v(fb)
set fb32 = $&tmp
let tmp = (-i(vvin) - i(vibm))*1e6
set iq_ua = $&tmp
let tmp = v(vset)
set vset_op = $&tmp
let tmp = (v(fb) - v(vref))*1000
set offset32_mv = $&tmp
let tmp = v(vref)
set vrefpin = $&tmp
let tmp = v(vins)
set vdd_v = $&tmp

* measure the open-loop gain at the balance -+ 5 uV
alter vks dc = 0
let tmp = $fb32 - 1.2 - 5e-6
alter vfb dc = $&tmp
op
let tmp = v(vset)
set vseta = $&tmp
let tmp = $fb32 - 1.2 + 5e-6
alter vfb dc = $&tmp
op
let tmp = v(vset)
set vsetb = $&tmp
let slope = ($vsetb - $vseta)/10e-6
let tmp = 20*log10(abs(slope))
set gain_db = $&tmp
let tmp = slope/abs(slope)
set gain_sign = $&tmp

* estimate the global crossover, |V(VSET)/V(FB)| = 2.75
let tmp = $fb32 - 1.2
alter vfb dc = $&tmp
ac dec 40 10 100meg
meas ac fug when vdb(vset)=8.7867 fall=1
let tmp = fug/1e6
set ugf_mhz = $&tmp

* balance code 000000
alter vfb dc = 0
alter vks dc = 10
alter vt5 dc = 0
alter vtb5 dc = $vlog
op
let tmp = v(fb)
set fb0 = $&tmp

* balance code 111111
alter vt0 dc = $vlog
alter vt1 dc = $vlog
alter vt2 dc = $vlog
alter vt3 dc = $vlog
alter vt4 dc = $vlog
alter vt5 dc = $vlog
alter vtb0 dc = 0
alter vtb1 dc = 0
alter vtb2 dc = 0
alter vtb3 dc = 0
alter vtb4 dc = 0
alter vtb5 dc = 0
op
let tmp = v(fb)
set fb63 = $&tmp

* switch to cal at code 100000, servo on AOUT
alter vks dc = 0
alter vcal dc = $vdd_v
alter vcalb dc = 0
alter vlscal dc = $vlog
alter vt0 dc = 0
alter vt1 dc = 0
alter vt2 dc = 0
alter vt3 dc = 0
alter vt4 dc = 0
alter vtb0 dc = $vlog
alter vtb1 dc = $vlog
alter vtb2 dc = $vlog
alter vtb3 dc = $vlog
alter vtb4 dc = $vlog
alter vka dc = 1
op
let tmp = v(aout)
set aout_trip = $&tmp
let tmp = 10e-6*v(tf)
set iservo32 = $&tmp

* step one code up, the servo takes the DAC's change
alter vt0 dc = $vlog
alter vtb0 dc = 0
op
let tmp = 10e-6*v(tf)
set iservo33 = $&tmp
* step back
alter vt0 dc = 0
alter vtb0 dc = $vlog

* measure the impedance at the trip
alter @vfb[acmag] = 0
alter @iac[acmag] = 1
ac dec 20 10 100meg
let zmag = mag(v(aout))
meas ac zlow find zmag at=10
let zcorner = zlow/sqrt(2)
meas ac f3 when zmag = $&zcorner fall=1
let tmp = zlow/1e9
set aout_r = $&tmp
let tmp = 1e6/(2*pi*f3)
set aout_tau = $&tmp
alter @iac[acmag] = 0

* find AOUT's rails with the servo off, codes 000000 and 111111
alter vka dc = 0
alter vt5 dc = 0
alter vtb5 dc = $vlog
op
let tmp = v(aout)
set aout_low = $&tmp
alter vt0 dc = $vlog
alter vt1 dc = $vlog
alter vt2 dc = $vlog
alter vt3 dc = $vlog
alter vt4 dc = $vlog
alter vt5 dc = $vlog
alter vtb0 dc = 0
alter vtb1 dc = 0
alter vtb2 dc = 0
alter vtb3 dc = 0
alter vtb4 dc = 0
alter vtb5 dc = 0
op
let tmp = v(aout)
set aout_high = $&tmp

* derive the settling figures
let aout_c = $aout_tau/$aout_r
let aout_step = $aout_r*1e9*abs($iservo33 - $iservo32)
let aout_swing = $aout_high - $aout_trip
if ($aout_trip - $aout_low) > aout_swing
  let aout_swing = $aout_trip - $aout_low
end
let aout_tau_max = 9.9/ln(1 + 4*aout_swing/aout_step)

* derive the trim figures
let step = ($fb63 - $fb0)/63*1000
let fbzero = $fb32 - step/2000
let rpos = ($fb63 - fbzero)*1000
let rneg = ($fb0 - fbzero)*1000
let vos = (fbzero - $vrefpin)*1000
let cover = rpos + vos
if (-rneg - vos) < cover
  let cover = -rneg - vos
end
* print the figures
echo "gain_db = $gain_db"
echo "gain_sign = $gain_sign"
echo "trim_step_mv = $&step"
echo "trim_range_pos_mv = $&rpos"
echo "trim_range_neg_mv = $&rneg"
echo "iq_ua = $iq_ua"
echo "ugf_mhz = $ugf_mhz"
echo "vset_op_v = $vset_op"
echo "offset32_mv = $offset32_mv"
echo "offset_mv = $&vos"
echo "trim_margin_mv = $&cover"
echo "aout_r_gohm = $aout_r"
echo "aout_tau_us = $aout_tau"
echo "aout_c_ff = $&aout_c"
echo "aout_trip_v = $aout_trip"
echo "aout_step_v = $&aout_step"
echo "aout_swing_v = $&aout_swing"
echo "aout_tau_max_us = $&aout_tau_max"
.endc
.end
