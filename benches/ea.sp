* ea block bench: open-loop gain at VSET ~ 2.1 V, trim step and range, quiescent current, global crossover
*
* Run mode (CAL_HV = 0, CALB_HV = VIN): FB drives INN through S1, AOUT drives VSET (Cg inside ea)
* through S3. The balance point of a code is the FB level at which VSET = 2.1 V (the run-mode level:
* VOUT 3.30 V less Vsg of fvf's MC); a bench servo finds it in one operating point (see BSV).
*   gain_db            20 log10 |dV(VSET)/dV(FB)| at code 32, open loop, FB stepped +-5 uV about the
*                      balance (VSET moves ~ +-50 mV about 2.1 V)
*   gain_sign          sign of dV(VSET)/dV(FB): -1 when VSET rises as FB falls below VREF (required)
*   trim_step_mv       (FB_bal(63) - FB_bal(0)) / 63, input-referred LSB (one code step)
*   trim_range_pos_mv  correction at code 63, trim_range_neg_mv at code 0; correction = FB_bal(code)
*                      - FB_bal(zero), where the zero-correction balance is FB_bal(32) - step/2
*                      (code 32 corrects by +half a step): positive = the loop settles with FB above
*                      VREF, i.e. a higher code raises AOUT and the rail
*   offset_mv          the amplifier's own input offset: FB_bal(zero) - V(VREF pin); calibration must
*                      find a correction of -offset_mv
*   trim_margin_mv     how far that correction lies inside the range: min(range_pos + offset,
*                      -range_neg - offset); > 0 means the die can be trimmed (a mismatch figure)
*   offset32_mv        FB_bal(32) - V(VREF pin): the untrimmed offset at the reset code
*   vset_op_v          VSET at the servo's operating point (2.1 V, a check of the bench)
*   iq_ua              VIN current less IBIAS at the code-32 balance (operating point)
*   ugf_mhz            frequency where |V(VSET)/V(FB)| / 2.75 = 1 (AC at the code-32 balance): the
*                      global loop's crossover estimate (VSET to VOUT a follower, divider 1/2.75)
* Cal mode (CAL_HV = VIN, CALB_HV = 0, the level shifter's CAL high), code 100000: AOUT is the comparator.
* A DC servo current into AOUT holds CMP at VDD18/2 (the comparator's trip) in the operating point;
* a 1e9 s low-pass keeps it out of the AC analysis, in which a current injected into AOUT gives Z(f).
*   aout_r_gohm        |Z| at 10 Hz, AOUT's resistance at the trip
*   aout_tau_us        1 / (2 pi f3), f3 where |Z| is 3 dB under its 10 Hz value
*   aout_c_ff          aout_tau_us / aout_r_gohm, the capacitance on AOUT, Miller included
*   aout_trip_v        AOUT at the trip
*   aout_step_v        AOUT's move per code step at the trip: R times the change of the servo current
*                      from code 100000 to 100001
*   aout_swing_v       the largest distance from the trip to either rail of AOUT (code 000000 and
*                      111111 with the servo off): the worst start of a trial
*   aout_tau_max_us    the bound on tau at this corner, T / ln(1 + 4 swing / step) with T = 9.9 us
*                      (doc/design-notes.md, comparator settling)
* Sources: VIN through 1 Ohm; VREF through 1 kOhm; IBIAS drawn from VIN; FB through 76 kOhm (the
* divider's output resistance, 7R || 4R with 30 kOhm units); TRIM bits at {vlogic} through 100 Ohm
* (an hd buffer's output); CAL_HV/CALB_HV at 0/VIN through 2 kOhm (the level shifter's output).
* Loads: AOUT the level shifter (cells/lvlshift.spice, its own VIN source, so that iq_ua stays the
* amplifier's; CMP 5 fF, the logic's input cell) and 10 fF of wire (the top level's estimate); VSET
* the gate of fvf's MC (pfet w=20 l=1 nf=2, source at VOUT 3.3 V, drain at F ~ 0.9 V); NB the gates
* of fvf's 11 NB units (~0.2 pF).
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../cells/ea.spice
.include ../cells/lvlshift.spice
.param vdd=5.0 ibias=5e-6 vlogic=1.8

VVIN vins 0 {vdd}
RVIN vins VIN 1
VIBM VIN ibs 0
IB ibs IBIAS {ibias}
VVREF vrefs 0 1.2
RVREF vrefs VREF 1k
* FB = servo + VFB. Servo on (v(ks) = 10): FB = 1.2 + 10 (VSET - 2.1) + VFB, a DC loop that finds the
* balance in one operating point (loop gain ~10 A, so VSET sits within a few mV of 2.1 V and FB within
* a fraction of a uV of the balance). Servo off (v(ks) = 0): FB = 1.2 + VFB, open loop, for gain and AC.
BSV fbv 0 V = 1.2 + v(ks)*(v(VSET) - 2.1)
VKS ks 0 10
VFB fbs fbv 0 ac 1
RFB fbs FB 76k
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
VCAL cals 0 0
RCAL cals CAL_HV 2k
VCALB calbs 0 {vdd}
RCALB calbs CALB_HV 2k

XEA VIN 0 IBIAS VREF FB VSET AOUT T0 T1 T2 T3 T4 T5 TB0 TB1 TB2 TB3 TB4 TB5 CAL_HV CALB_HV ea

CAOUT AOUT 0 10f
VLSIN lsins 0 {vdd}
RLSIN lsins LSVIN 1
VLS18 ls18s 0 {vlogic}
RLS18 ls18s LS18 1
VLSCAL lscals 0 0
RLSCAL lscals LSCAL 50
XLS LSVIN LS18 0 AOUT LSCAL CMP LSCALHV LSCALBHV lvlshift
CCMP CMP 0 5f

* AOUT servo for cal: I = 10 uS x (VDD18/2 - CMP) into AOUT, on while v(ka) = 1, low-passed by 1e9 s
BTE te 0 V = v(ka)*(v(LS18)/2 - v(CMP))
VKA ka 0 0
RTE te tf 1e9
CTE tf 0 1
GSV 0 AOUT tf 0 10u
* AC probe current into AOUT, off (acmag 0) until the cal measurement
IAC 0 AOUT dc 0 ac 0
VVOUT vout 0 3.3
VF f 0 0.9
XMC f VSET vout vout sky130_fd_pr__pfet_g5v0d10v5 w=20 l=1 nf=2 ad=2.9 as=5.8 pd=11.16 ps=22.32
CNB IBIAS 0 0.2p

.control
* Results are kept in control variables (set x = $&vec): vectors live in the plot that made them.
* ---- code 32 (100000): balance by the servo; logic level and bias read from the circuit ------------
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

* ---- open loop: gain from FB = balance -+ 5 uV ------------------------------------------------------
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

* ---- global crossover estimate, open loop at the balance: |V(VSET)/V(FB)| = 2.75 (8.787 dB) ------
let tmp = $fb32 - 1.2
alter vfb dc = $&tmp
ac dec 40 10 100meg
meas ac fug when vdb(vset)=8.7867 fall=1
let tmp = fug/1e6
set ugf_mhz = $&tmp

* ---- code 0 (000000), servo on -----------------------------------------------------------------------
alter vfb dc = 0
alter vks dc = 10
alter vt5 dc = 0
alter vtb5 dc = $vlog
op
let tmp = v(fb)
set fb0 = $&tmp

* ---- code 63 (111111), servo on ----------------------------------------------------------------------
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

* ---- cal mode, code 100000: AOUT's resistance and capacitance at the comparator's trip --------------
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

* one code step up: the servo takes the DAC's change of current
alter vt0 dc = $vlog
alter vtb0 dc = 0
op
let tmp = 10e-6*v(tf)
set iservo33 = $&tmp
alter vt0 dc = 0
alter vtb0 dc = $vlog

* the impedance at the trip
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

* the rails of AOUT with the servo off: code 000000 low, 111111 high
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

let aout_c = $aout_tau/$aout_r
let aout_step = $aout_r*1e9*abs($iservo33 - $iservo32)
let aout_swing = $aout_high - $aout_trip
if ($aout_trip - $aout_low) > aout_swing
  let aout_swing = $aout_trip - $aout_low
end
let aout_tau_max = 9.9/ln(1 + 4*aout_swing/aout_step)

let step = ($fb63 - $fb0)/63*1000
let fbzero = $fb32 - step/2000
let rpos = ($fb63 - fbzero)*1000
let rneg = ($fb0 - fbzero)*1000
let vos = (fbzero - $vrefpin)*1000
let cover = rpos + vos
if (-rneg - vos) < cover
  let cover = -rneg - vos
end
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
