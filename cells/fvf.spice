* fvf: folded flipped-voltage-follower pass stage with its fast local loop (hand-written).
*
* VOUT = VSET + Vsg(MC) with I_MC held at I_MB - I_MPL = 50 - 20 = 30 uA by the local loop:
* VOUT falls -> Vsg(MC) falls -> I_MC falls -> MN takes more of MB's 50 uA out of X -> X falls ->
* MP (gate X) conducts more -> VOUT rises. MC's drain current is folded through the NMOS cascode MN
* into X, so X is free to sit anywhere from about 0.7 V to VIN - 0.4 V (a plain FVF would pin it
* below VOUT - Vsd,sat(MC)) and MP keeps its gate drive over 4.3 to 5.7 V and 400 to 800 uA.
* Local loop, broken at MP's gate (node equations at X and VOUT, G_o ~ gm_MC), before RZ and CZ:
*   T(s) = gm_MP R_X (gm_MC + s Cf) /
*          (gm_MC + s (CL + Cf + gm_MC R_X C_X) + s^2 R_X (C_X CL + C_X Cf + Cf CL))
* Load-step deviation on a ramp dI/tr: dV ~ (dI/tr) (C_X + Cf) / (gm_MP gm_MC).
* The current limit, the anti-windup pull-down on VSET and the loop's zero resistor are described
* in doc/overload.md.
*
* Ports: VIN VSS NB VSET VOUT. NB is the gate of the error amplifier's NMOS bias diode
* (nfet_g5v0d10v5 w=4 l=2 carrying IBIAS, 5 uA); every NMOS current source here is a repeated
* copy of that unit, so currents scale with IBIAS.
* Junction areas: 5 V diffusion 0.29 um beyond the gate at an end, 0.58 um between fingers.
.subckt fvf VIN VSS NB VSET VOUT

* ---- bias: PB, the PMOS gate reference that makes MPL's current follow VIN --------------------
* MNB: one NB unit, 5 uA into the PMOS diode MPB.
XMNB PB NB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
* MPB: PMOS diode, w/l = 4/2 at 5 uA: Vsg ~ 1.36 V at tt (gm/ID ~ 8). Long l for matching to MPL.
XMPB PB PB VIN VIN sky130_fd_pr__pfet_g5v0d10v5 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58

* ---- MPL: 20 uA into X, four copies of MPB (gate PB, source VIN: X tracks VIN) -----------------
* Vsd,sat ~ 0.25 V, so X may rise to VIN - 0.4 V (ff_cold, 400 uA: X ~ VIN - 1.2 V).
XMPL1 X PB VIN VIN sky130_fd_pr__pfet_g5v0d10v5 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMPL2 X PB VIN VIN sky130_fd_pr__pfet_g5v0d10v5 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMPL3 X PB VIN VIN sky130_fd_pr__pfet_g5v0d10v5 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMPL4 X PB VIN VIN sky130_fd_pr__pfet_g5v0d10v5 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58

* ---- MN's gate bias CN: 5 uA from a PB copy into one weak NMOS diode, CN ~ Vgs(MN) + 0.45 V ----
* One diode, not two stacked: F must stay under VOUT + 0.5 V in a short. At F ~ 1.1 V, MC's drain
* junction (F into the well on VOUT) conducted like MC itself and the limit lost control of X.
XMPC CN PB VIN VIN sky130_fd_pr__pfet_g5v0d10v5 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMD CN CN VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58

* ---- MB: 50 uA sink at F, ten NB units (I_MC = 50 - 20 = 30 uA) ------------------------------
* Vds,sat ~ 0.2 V; F sits at CN - Vgs(MN): 0.36 (ss_cold) to 0.54 V (ss_hot).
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

* ---- MN: NMOS cascode F -> X, 20 uA; w/l = 16/1.
* Its pole at F, gm_MN / C_F ~ 200 uS / 0.15 pF, lies above 200 MHz.
XMN X CN F VSS sky130_fd_pr__nfet_g5v0d10v5 w=16 l=1 nf=2 ad=2.32 as=4.64 pd=9.16 ps=18.32

* ---- MC: the follower, source VOUT, gate VSET, drain F, in its own n-well tied to VOUT ----------
* (on VIN its body effect would couple 0.19 V/V of input ripple). 30 uA; w/l = 20/1 for gm/ID ~ 12
* (gm_MC ~ 0.35 mS): gm_MC sets both the deviation and pm_local, so it is wide.
XMC F VSET VOUT VOUT sky130_fd_pr__pfet_g5v0d10v5 w=20 l=1 nf=2 ad=2.9 as=5.8 pd=11.16 ps=22.32

* ---- MP: pass device VIN -> VOUT, gate XG; w/l = 100/0.5 (10 fingers of 10 um) for Vov ~ 0.3 V
* at 800 uA (tt: Vsg 1.33 V at VIN 4.5 V). gm_MP ~ 4.5 mS at 800 uA, ~ 3 mS at 400 uA.
XMP VOUT XG VIN VIN sky130_fd_pr__pfet_g5v0d10v5 w=100 l=0.5 nf=10 ad=29 as=34.8 pd=65.8 ps=78.96

* ---- local-loop probe: a 0 V source, a wire in every analysis, where the loop bench injects -------
VLP XG X 0

* ---- Cf: MIM from VOUT to CFZ, 2.25 pF (33.5 x 33.5 um at 2 fF/um2), then RZ || CZ into X ------
* Below ~1 pF pm_local < 45 deg at 400 uA; above ~3 pF the ss_hot deviation passes 80 mV (DR1).
* RZ (4.5 kOhm) lowers the zero to gm_MC / (Cf (1 + gm_MC RZ)) and raises the crossover by the same
* factor, about 2, which lifts pm_local at no load from 39 to 57 deg (tt, 10 pF). CZ (0.4 pF) shorts
* RZ above 1 / (2 pi RZ CZ) ~ 90 MHz, so the pole RZ C_X stays out of the 800 uA, 5 pF crossover.
XCF VOUT CFZ sky130_fd_pr__cap_mim_m3_1 w=33.5 l=33.5
XRZ CFZ X VSS sky130_fd_pr__res_high_po w=1 l=12.7
XCZ CFZ X sky130_fd_pr__cap_mim_m3_1 w=14 l=14

* ---- current limit: MS senses MP's current, the excess over a threshold lifts X -----------------
* MS: gate X, source VIN, w/l = 1/1: I_MP / I_MS ~ 230 with its drain near VSS, ~ 310 in a short.
XMS SENSE X VIN VIN sky130_fd_pr__pfet_g5v0d10v5 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* threshold: two NB units at SENSE; MT2 (gate VOUT) drops one of them once VOUT falls under ~1 V
* (foldback). Below the threshold MT1 and MT3 sit in triode and take I_MS to VSS.
XMT1 SENSE NB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMT2 FOLD VOUT SENSE VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMT3 FOLD NB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58

* excess: MA (w/l 1/2) takes I_MS less the threshold; MA1, MA2 copy it x8 into the PMOS diode MY
XMA SENSE SENSE VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMA1 LIMIT SENSE VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMA2 LIMIT SENSE VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMY LIMIT LIMIT VIN VIN sky130_fd_pr__pfet_g5v0d10v5 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58

* injection into X: MI1, MI2 copy MY x2, so X gets 16 times the excess
XMI1 X LIMIT VIN VIN sky130_fd_pr__pfet_g5v0d10v5 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMI2 X LIMIT VIN VIN sky130_fd_pr__pfet_g5v0d10v5 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58

* anti-windup: MW1-3 sink 12 times the excess from VSET, more than the amplifier's 2 IBIAS, so VSET
* falls toward VSS while the limit acts and the rail restarts from there when the overload ends
XMW1 VSET SENSE VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMW2 VSET SENSE VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMW3 VSET SENSE VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58

* ---- clamp: MP held off until the bias flows -----------------------------------------------------
* MCL (PMOS VIN -> X, gate GCL) is on by default, so X follows VIN from the first volt of any VIN ramp
* and MP cannot conduct while there is no bias. GCL is held by a latch that draws no static current
* in either state:
*   no bias (NB = 0): MPN (gate GCL, low) pulls NOB to VIN, MNG (gate NOB) holds GCL at VSS: clamp on.
*   bias flows: MNN (an NB unit, 5 uA) pulls NOB down against MPN (~1 uA, w/l 0.42/20) and MPG (a PB
*   copy, 5 uA) pulls GCL up against MNG (~3 uA, three 0.42/20 in series); both push the same way,
*   the latch flips, and MPN and MNG end off: GCL = VIN, NOB = VSS, clamp off.
* CG (0.2 pF) holds GCL low against MCL's gate-source coupling of a fast VIN edge.
XMCL X GCL VIN VIN sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMPG GCL PB VIN VIN sky130_fd_pr__pfet_g5v0d10v5 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMNG1 GCL NOB GM1 VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMNG2 GM1 NOB GM2 VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMNG3 GM2 NOB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMPN NOB GCL VIN VIN sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMNN NOB NB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XCG GCL VSS sky130_fd_pr__cap_mim_m3_1 w=10 l=10

* ---- estimated wire capacitance (met1/met2, ~0.1 fF/um) ----------------------------------------
CWX X VSS 20f
CWF F VSS 10f
CWPB PB VSS 15f
CWVSET VSET VSS 10f
CWCFZ CFZ VSS 5f
CWSENSE SENSE VSS 10f
CWLIMIT LIMIT VSS 10f
.ends fvf
