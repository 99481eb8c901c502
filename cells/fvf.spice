* fvf: folded FVF pass stage
.subckt fvf VIN VSS NB VSET VOUT CALB_HV CAL_HV

* bias PB
* one NB unit into the PMOS diode
XMNB PB NB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
* gm/ID ~ 8 at 5 uA, long to match MPL
XMPB PB PB VIN VIN sky130_fd_pr__pfet_g5v0d10v5 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58

* MPL: 20 uA into X
* four PB copies, Vsd,sat ~ 0.25 V
XMPL1 X PB VIN VIN sky130_fd_pr__pfet_g5v0d10v5 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMPL2 X PB VIN VIN sky130_fd_pr__pfet_g5v0d10v5 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMPL3 X PB VIN VIN sky130_fd_pr__pfet_g5v0d10v5 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMPL4 X PB VIN VIN sky130_fd_pr__pfet_g5v0d10v5 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58

* MN gate bias CN
* Bias CN from one weak diode, not two stacked, to keep F under VOUT + 0.5 V in a short. With F
* near 1.1 V, MC's drain junction to its well on VOUT conducted and the limit lost control of X.
XMPC CN PB VIN VIN sky130_fd_pr__pfet_g5v0d10v5 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMD CN CN VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58

* MB: 50 uA sink at F
* ten NB units, Vds,sat ~ 0.2 V
XMB1 F NB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMB2 F NB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMB3 F NB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMB4 F NB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMB5 F NB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMB6 F NB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMB7 F NB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMB8 F NB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMB9 F NB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMB10 F NB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58

* MN: cascode F to X
* wide, so the pole at F stays above 200 MHz
XMN X CN F VSS sky130_fd_pr__nfet_g5v0d10v5 w=16 l=1 nf=2 ad=2.32 as=4.64 pd=9.16 ps=18.32

* MC: the follower
* Put MC in its own n-well on VOUT, because on VIN its body effect couples 0.19 V/V of ripple.
* gm/ID ~ 12 at 30 uA, wide for gm_MC
XMC F VSET VOUT VOUT sky130_fd_pr__pfet_g5v0d10v5 w=20 l=1 nf=2 ad=2.9 as=5.8 pd=11.16 ps=22.32

* MP: pass device
* Vov ~ 0.3 V at 800 uA, ten 10 um fingers
XMP VOUT XG VIN VIN sky130_fd_pr__pfet_g5v0d10v5 w=100 l=0.5 nf=10 ad=29 as=34.8 pd=65.8 ps=78.96

* local-loop probe, 0 V
VLP XG X 0

* Cf with RZ || CZ into X
* 2.25 pF, inside the 1 to 3 pF window
XCF VOUT CFZ sky130_fd_pr__cap_mim_m3_1 w=33.5 l=33.5
* 4.5 kOhm
XRZ CFZ X VSS sky130_fd_pr__res_high_po w=1 l=12.7
* 0.4 pF, shorts RZ above ~90 MHz
XCZ CFZ X sky130_fd_pr__cap_mim_m3_1 w=14 l=14

* current limit
* sense device, I_MP / I_MS ~ 230 regulated, ~310 in a short
XMS SENSE X VIN VIN sky130_fd_pr__pfet_g5v0d10v5 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* threshold, two NB units with foldback
XMT1 SENSE NB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMT2 FOLD VOUT SENSE VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMT3 FOLD NB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58

* excess, copied x8 into MY
XMA SENSE SENSE VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMA1 LIMIT SENSE VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMA2 LIMIT SENSE VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMY LIMIT LIMIT VIN VIN sky130_fd_pr__pfet_g5v0d10v5 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58

* injection, 16 times the excess into X
XMI1 X LIMIT VIN VIN sky130_fd_pr__pfet_g5v0d10v5 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMI2 X LIMIT VIN VIN sky130_fd_pr__pfet_g5v0d10v5 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58

* anti-windup on VSET
* Sink 12 times the excess from VSET, more than the amplifier's 2 IBIAS, so that VSET falls toward
* VSS while the limit acts and the rail restarts from there when the overload ends.
XMW1 VSET SENSE VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMW2 VSET SENSE VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMW3 VSET SENSE VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58

* clamp and its latch
* MCL is on by default, so X follows VIN from the first volt of a VIN ramp and MP stays off until
* the bias flows. The latch draws no static current in either state.
XMCL X GCL VIN VIN sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
* PB copy, 5 uA against MNG's ~3 uA
XMPG GCL PB VIN VIN sky130_fd_pr__pfet_g5v0d10v5 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
* weak, three 0.42/20 in series
XMNG1 GCL NOB GM1 VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMNG2 GM1 NOB GM2 VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMNG3 GM2 NOB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42
* weak, ~1 uA against MNN's 5 uA
XMPN NOB GCL VIN VIN sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMNN NOB NB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
* 0.2 pF holds GCL low on a fast VIN edge
XCG GCL VSS sky130_fd_pr__cap_mim_m3_1 w=10 l=10

* off clamp
* Hold X at VIN while CALB_HV is low (reset, cal, lockout, VDD18 absent), so MP is off and the
* divider empties the rail. W/L 2 at the full VIN of drive sinks far more than MN's 30 uA. Keep it
* small, because its gate kicks X down as it turns on: the rail jumps 28 mV at W/L 2 and 48 mV at
* W/L 4 as it is turned off (seq bench, ss_cold, case 8).
XMOFF X CALB_HV VIN VIN sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

* rail discharge
* Empty the rail while CAL_HV is high, because X lags VIN by a threshold on a fast VIN ramp and
* MP charges the rail before the clamps hold; the divider alone takes 15 us to empty it.
* W/L 1 at the full VIN of drive, about 0.2 mA, far above that kick.
XMDIS VOUT CAL_HV VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* estimated wire capacitance
CWX X VSS 20f
CWF F VSS 10f
CWPB PB VSS 15f
CWVSET VSET VSS 10f
CWCFZ CFZ VSS 5f
CWSENSE SENSE VSS 10f
CWLIMIT LIMIT VSS 10f
.ends fvf
