* ea: error amplifier with its 6-bit offset-trim current DAC.
* Hand-written, except two regular arrays typed out by cells/ea_arrays.py (committed beside this
* file; tests/test_ea_arrays.py holds the two equal): the sink stacks XMS* and the divider chain XRB*.
*
* PMOS-input folded cascode. INP is VREF (1.20 V); INN is FB through S1 in run, VREF through S2 in
* cal. The input pair's n-well is its common source CS. Tail 10 uA (5 uA a side), NMOS sinks 10 uA a
* side at the folding nodes FLA (INP side) and FLB (INN side), NMOS cascodes up to a low-voltage PMOS
* cascode mirror (diode side LM over FLA, output AOUT over FLB). All currents are copies of IBIAS
* (5 uA tt, 4 uA ss, 6 uA ff), so gm_in follows the bias.
*   Sign: FB < VREF -> M2 (INN) takes more of the tail into FLB -> less current down MN4 -> AOUT and
*   VSET rise -> VOUT rises (VOUT = VSET + Vsg(MC) in fvf) -> FB rises. Negative feedback.
*   Gain: A = gm_in * (Rup || Rdown), Rdown = gm_MN4 ro_MN4 (ro_sink || ro_M2), Rup = gm_MP6 ro_MP6 ro_MP4.
*   gm_in = 64 uS tt (gm/ID ~ 13), 45 uS ss_hot, 85 uS ff_cold; Rout ~ 0.4 GOhm: 88 dB tt, 84.6 dB
*   ss_hot (bench ea).
*
* Offset trim (DR2). Each of the 63 unit cells ea_tu sinks Iu from FLA (TRIMk = 1) or from FLB
* (TRIMBk = 1); bit k is 2^k repeated units, so the DAC's total current, 63 Iu, is constant.
* Units into FLA raise AOUT, so the input-referred correction, taken as V(INN) - V(INP) at balance
* (the FB level that the loop settles to, minus VREF), is
*     Vcorr = (2 code - 63) Iu / gm_in,   code = sum TRIMk 2^k:
* code 0 -> -63 Iu/gm_in, code 63 -> +63 Iu/gm_in; code 32 (100000), mid-scale, gives +Iu/gm_in, half a
* step; one code step is 2 Iu/gm_in. A higher code raises AOUT (and the rail), so the SAR clears a bit
* when the comparator reads AOUT high with both inputs on VREF.
* Iu tracks gm_in: a replica pair MR1/MR2 (a quarter of one side's current at the input units' current
* density, w/l = 5 both; its own well on its common source RS) sees a gate difference dV = VREF * RA /
* (RA + RB) taken from VREF by a res_high_po divider (1 unit over 72 units: dV = 1.2 V / 73 = 16.4 mV).
* Its current difference dI = gm_rep * dV (gm_rep = gm_in / 4; the pair's compression at 16 mV is
* under 1 %) is taken out by the mirror XND1/XND2 and lands on 16 unit diodes XNDU, whose gate NU
* drives the DAC units:
*     Iu = dI / 16 = gm_in * dV / 64,   Iu / gm_in = dV / 64 = 0.257 mV (0.265 mV simulated),
* a fixed voltage: Iu = 17 nA tt, 12 nA ss_hot, 22 nA ff_cold, and Iu / gm_in holds within 0.5 %
* over them; step 0.52-0.53 mV, range +-16.4..16.7 mV over the corners (bench ea).
*
* Switches (gates at 0 or VIN from the level shifter; in cal CAL_HV = VIN, CALB_HV = 0):
*   S1 FB -> INN (gate CALB_HV), S2 VREF -> INN (gate CAL_HV): 5 V NMOS, a 1.2 V node needs a VIN gate.
*   S3 AOUT <-> VSET transmission gate, closed in run. Mpd VSET -> VSS, gate CAL_HV: VSET held at 0 in
*   cal and reset. In cal AOUT carries only its own drains, S3's junctions and the level shifter's gate.
* Cg: MIM VSET -> VSS (to VSS, not VIN, for rejection), the global loop's dominant pole:
*   f_c ~ gm_in / (2 pi 2.75 Cg); Cg = 42 x 42 um (~3.6 pF): 1.0 MHz tt, 0.65 MHz ss_hot (cap high),
*   1.5 MHz ff_cold (cap low) with the bench's load (bench ea through signoff, ugf_mhz).
*
* Currents from VIN (tt): sinks 20 (tail 10 + folded 2 x 4.5 + DAC 63 Iu = 1.1), PB 2.5, NC 2.5,
* PC 2.5, replica 2.5: 30 uA by design, 28 uA simulated (the series pairs run a little under half);
* IBIAS (5 uA) excluded.
* Junction areas: 5 V diffusion 0.29 um beyond the gate: ad = as = w * 0.29, pd = ps = 2 (w + 0.29).
* IBIAS is the bias diode's drain and gate; fvf mirrors it from the top level.
.subckt ea VIN VSS IBIAS VREF FB VSET AOUT TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIM5 TRIMB0 TRIMB1
+ TRIMB2 TRIMB3 TRIMB4 TRIMB5 CAL_HV CALB_HV

* ---- bias ----------------------------------------------------------------------------------------
* MNB: the bias diode, IBIAS lands here; fvf mirrors IBIAS with identical w=4 l=2 units. gm/ID ~ 8 at 5 uA.
XMNB IBIAS IBIAS VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
* PB branch: two bias units in series (an l=4 copy of the unit) = 2.5 uA into the PMOS diode MPB.
XMNP1 PB IBIAS SP1 VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMNP2 SP1 IBIAS VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
* MPB: PMOS unit w/l = 4/4 at 2.5 uA (0.63 uA/um, gm/ID ~ 6): long for matching, Vsd,sat ~ 0.3 V.
XMPB PB PB VIN VIN sky130_fd_pr__pfet_g5v0d10v5 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
* NC: one PB unit (2.5 uA) into a weak NMOS diode, w/l = 1/8: NC ~ 1.49 V = Vgs(MN3/4) + ~0.42 V,
* which puts FLA/FLB at 0.31 (ss_cold) to 0.56 V (ff, 125 C): the sink stacks stay saturated and the
* 1.62 V DAC gates keep >= 1.06 V of Vgs.
XMPN NC PB VIN VIN sky130_fd_pr__pfet_g5v0d10v5 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMNC NC NC VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
* PC: 2.5 uA (two bias units in series) out of a weak PMOS diode, w/l = 1/4: Vsg ~ 1.75 V
* = Vsg(MP5/6) + ~0.6 V, the Vsd of MP3/MP4 (> Vsd,sat ~ 0.25 V).
XMPC PC PC VIN VIN sky130_fd_pr__pfet_g5v0d10v5 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMNP3 PC IBIAS SP2 VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMNP4 SP2 IBIAS VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58

* ---- tail: four PB units, 10 uA into CS; Vsd ~ 1.8 V at VIN 4.3 V (CS ~ 2.5 V at ss_cold) -------
XMT1 CS PB VIN VIN sky130_fd_pr__pfet_g5v0d10v5 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMT2 CS PB VIN VIN sky130_fd_pr__pfet_g5v0d10v5 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMT3 CS PB VIN VIN sky130_fd_pr__pfet_g5v0d10v5 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMT4 CS PB VIN VIN sky130_fd_pr__pfet_g5v0d10v5 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58

* ---- input pair: four units a side, w/l = 10/2 each (1.25 uA a unit, 0.125 uA/um, gm/ID ~ 13;
* gm_in = 64 uS tt, 45 uS ss_hot). Well on CS (no body effect). l = 2 and 80 um2 a side for matching
* (w/l = 5/1 units gave an offset sigma of 7 mV over 16 samples); the input capacitance stays near
* 0.1 pF a side, so the FB pole (76 kOhm) stays above 10 MHz. Drawn as a common-centroid quad.
XM1A FLA VREF CS CS sky130_fd_pr__pfet_g5v0d10v5 w=10 l=2 ad=2.9 as=2.9 pd=20.6 ps=20.6
XM1B FLA VREF CS CS sky130_fd_pr__pfet_g5v0d10v5 w=10 l=2 ad=2.9 as=2.9 pd=20.6 ps=20.6
XM1C FLA VREF CS CS sky130_fd_pr__pfet_g5v0d10v5 w=10 l=2 ad=2.9 as=2.9 pd=20.6 ps=20.6
XM1D FLA VREF CS CS sky130_fd_pr__pfet_g5v0d10v5 w=10 l=2 ad=2.9 as=2.9 pd=20.6 ps=20.6
XM2A FLB INN CS CS sky130_fd_pr__pfet_g5v0d10v5 w=10 l=2 ad=2.9 as=2.9 pd=20.6 ps=20.6
XM2B FLB INN CS CS sky130_fd_pr__pfet_g5v0d10v5 w=10 l=2 ad=2.9 as=2.9 pd=20.6 ps=20.6
XM2C FLB INN CS CS sky130_fd_pr__pfet_g5v0d10v5 w=10 l=2 ad=2.9 as=2.9 pd=20.6 ps=20.6
XM2D FLB INN CS CS sky130_fd_pr__pfet_g5v0d10v5 w=10 l=2 ad=2.9 as=2.9 pd=20.6 ps=20.6

* ---- folding sinks: a side, four stacks of two bias units in series (2.5 uA a stack, 10 uA), so 64 um2
* at gm/ID ~ 6: the sinks' mismatch was the largest offset term with two plain units (16 um2 at
* gm/ID ~ 8). Offset sigma now 2.3 mV (16 samples, tt). Vds,sat ~ 0.25 V, FL 0.31..0.56 V.
* Typed out by cells/ea_arrays.py (sinks): XMS{s}{k}T FL{s} IBIAS S{s}{k} and XMS{s}{k}B S{s}{k} IBIAS VSS, s = A, B; k = 1..4.
XMSA1T FLA IBIAS SA1 VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMSA1B SA1 IBIAS VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMSA2T FLA IBIAS SA2 VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMSA2B SA2 IBIAS VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMSA3T FLA IBIAS SA3 VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMSA3B SA3 IBIAS VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMSA4T FLA IBIAS SA4 VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMSA4B SA4 IBIAS VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMSB1T FLB IBIAS SB1 VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMSB1B SB1 IBIAS VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMSB2T FLB IBIAS SB2 VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMSB2B SB2 IBIAS VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMSB3T FLB IBIAS SB3 VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMSB3B SB3 IBIAS VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMSB4T FLB IBIAS SB4 VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMSB4B SB4 IBIAS VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58

* ---- NMOS cascodes, 4.5 uA, w/l = 4/1 (1.1 uA/um, gm/ID ~ 12, gm*ro ~ 250) ----------------------
XMN3 LMC NC FLA VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMN4 AOUT NC FLB VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* MN5: second NMOS cascode on the diode side only, gate PC: LMC = PC - Vgs ~ VIN - 3.1 V. Without it
* MN3 carries LM - FLA ~ VIN - 1.6 V (3.9 V at 5.5 V) and its drain-to-body impact-ionisation current
* (~90 nA at 5.5 V, 3 nA at 4.5 V, in the kit's model) unbalances the mirror: the offset moved 1.5 mV/V
* with VIN. Now MN3 sees ~ VIN - 3.5 V (2.2 V at 5.7 V) and MN5 ~ 1.85 V; MN4 (AOUT ~ 2.1 V in run)
* ~ 1.7 V; the offset moves 0.04 mV/V (bench ea, 4.3 to 5.7 V).
XMN5 LM PC LMC VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* ---- PMOS low-voltage cascode mirror. MP3/MP4: w/l = 16/4 (0.27 uA/um, gm/ID ~ 8, long for the
* mirror's matching and ro); gates on LM, the cascode's drain. MP5/MP6: w/l = 8/1 (gm/ID ~ 12,
* gm*ro ~ 200), gates on PC. AOUT swings from ~0.6 V to VIN - 0.8 V: VSET ~ 2.1 V fits at VIN 4.3 V.
XMP3 PA LM VIN VIN sky130_fd_pr__pfet_g5v0d10v5 w=16 l=4 ad=4.64 as=4.64 pd=32.6 ps=32.6
XMP4 PO LM VIN VIN sky130_fd_pr__pfet_g5v0d10v5 w=16 l=4 ad=4.64 as=4.64 pd=32.6 ps=32.6
XMP5 LM PC PA VIN sky130_fd_pr__pfet_g5v0d10v5 w=8 l=1 ad=2.32 as=2.32 pd=16.6 ps=16.6
XMP6 AOUT PC PO VIN sky130_fd_pr__pfet_g5v0d10v5 w=8 l=1 ad=2.32 as=2.32 pd=16.6 ps=16.6

* ---- replica for the trim unit current (DR2) ------------------------------------------------------
* RS: one PB unit, 2.5 uA = 1.25 uA a side. MR1/MR2: w/l = 20/4, the input units' w/l (10/2) at
* their current, so the same inversion level and gm/ID over temperature; 80 um2 each, since the pair's
* own offset adds straight to dV (w/l = 5/1 units: step sigma 36 %; 20/4: 11 %, 16 samples).
XMTR RS PB VIN VIN sky130_fd_pr__pfet_g5v0d10v5 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMR1 RX1 VREF RS RS sky130_fd_pr__pfet_g5v0d10v5 w=20 l=4 ad=5.8 as=5.8 pd=40.6 ps=40.6
XMR2 RX2 VREFM RS RS sky130_fd_pr__pfet_g5v0d10v5 w=20 l=4 ad=5.8 as=5.8 pd=40.6 ps=40.6
* XMRC1/XMRC2: PMOS cascodes, gate VSS, hold both replica drains at one level (~1.4 V). Without them
* MR1's drain sat on XND1's diode (1.08 V) and MR2's on NU (0.76 V): at l = 1 (V_A ~ 16 V) that 0.3 V
* added ~8 % to dI, more when hot, and the step moved 0.50 to 0.61 mV over the corners.
XMRC1 RD1 VSS RX1 RS sky130_fd_pr__pfet_g5v0d10v5 w=20 l=4 ad=5.8 as=5.8 pd=40.6 ps=40.6
XMRC2 NU VSS RX2 RS sky130_fd_pr__pfet_g5v0d10v5 w=20 l=4 ad=5.8 as=5.8 pd=40.6 ps=40.6
* XND1/XND2: 1:1 NMOS mirror, w/l = 4/16 (strong inversion, gm/ID ~ 5, 64 um2) for matching: an
* error here is a fraction 1.25 uA / dI ~ 4.6 of itself in Iu. l = 16 makes the Vds difference
* (RD1 1.08 V, NU 0.75 V) cost ~1 %.
XND1 RD1 RD1 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=16 ad=1.16 as=1.16 pd=8.58 ps=8.58
XND2 NU RD1 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=16 ad=1.16 as=1.16 pd=8.58 ps=8.58
* XNDU: 16 unit diodes carrying dI (~0.27 uA), each the DAC's unit sink: Iu ~ 17 nA, w/l = 2/8
* (0.01 uA/um, weak inversion, Vds,sat ~ 0.1 V); 16 um2 each for the units' matching.
XNDU0 NU NU VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
XNDU1 NU NU VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
XNDU2 NU NU VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
XNDU3 NU NU VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
XNDU4 NU NU VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
XNDU5 NU NU VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
XNDU6 NU NU VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
XNDU7 NU NU VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
XNDU8 NU NU VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
XNDU9 NU NU VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
XNDU10 NU NU VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
XNDU11 NU NU VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
XNDU12 NU NU VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
XNDU13 NU NU VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
XNDU14 NU NU VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
XNDU15 NU NU VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
* dV divider from VREF: 73 equal res_high_po units w/l = 0.69/80 (~38.5 kOhm, 2.8 MOhm in all, 0.43 uA
* from VREF), RA = one unit VREF -> VREFM, RB = 72 units VREFM -> VSS: dV = VREF / 73. The ratio of
* equal units sets the step; the sheet corner does not. The 72 XRB lines are a regular chain typed
* out by cells/ea_arrays.py (divider): XRB{k} RB{k-1} RB{k} VSS ..., k = 1..72, with RB0 = VREFM and RB72 = VSS.
* dummies: one unit at each end of the array, shorted to VSS
XRDA VSS VSS VSS sky130_fd_pr__res_high_po w=0.69 l=80
XRA VREF VREFM VSS sky130_fd_pr__res_high_po w=0.69 l=80
XRB1 VREFM RB1 VSS sky130_fd_pr__res_high_po w=0.69 l=80
XRB2 RB1 RB2 VSS sky130_fd_pr__res_high_po w=0.69 l=80
XRB3 RB2 RB3 VSS sky130_fd_pr__res_high_po w=0.69 l=80
XRB4 RB3 RB4 VSS sky130_fd_pr__res_high_po w=0.69 l=80
XRB5 RB4 RB5 VSS sky130_fd_pr__res_high_po w=0.69 l=80
XRB6 RB5 RB6 VSS sky130_fd_pr__res_high_po w=0.69 l=80
XRB7 RB6 RB7 VSS sky130_fd_pr__res_high_po w=0.69 l=80
XRB8 RB7 RB8 VSS sky130_fd_pr__res_high_po w=0.69 l=80
XRB9 RB8 RB9 VSS sky130_fd_pr__res_high_po w=0.69 l=80
XRB10 RB9 RB10 VSS sky130_fd_pr__res_high_po w=0.69 l=80
XRB11 RB10 RB11 VSS sky130_fd_pr__res_high_po w=0.69 l=80
XRB12 RB11 RB12 VSS sky130_fd_pr__res_high_po w=0.69 l=80
XRB13 RB12 RB13 VSS sky130_fd_pr__res_high_po w=0.69 l=80
XRB14 RB13 RB14 VSS sky130_fd_pr__res_high_po w=0.69 l=80
XRB15 RB14 RB15 VSS sky130_fd_pr__res_high_po w=0.69 l=80
XRB16 RB15 RB16 VSS sky130_fd_pr__res_high_po w=0.69 l=80
XRB17 RB16 RB17 VSS sky130_fd_pr__res_high_po w=0.69 l=80
XRB18 RB17 RB18 VSS sky130_fd_pr__res_high_po w=0.69 l=80
XRB19 RB18 RB19 VSS sky130_fd_pr__res_high_po w=0.69 l=80
XRB20 RB19 RB20 VSS sky130_fd_pr__res_high_po w=0.69 l=80
XRB21 RB20 RB21 VSS sky130_fd_pr__res_high_po w=0.69 l=80
XRB22 RB21 RB22 VSS sky130_fd_pr__res_high_po w=0.69 l=80
XRB23 RB22 RB23 VSS sky130_fd_pr__res_high_po w=0.69 l=80
XRB24 RB23 RB24 VSS sky130_fd_pr__res_high_po w=0.69 l=80
XRB25 RB24 RB25 VSS sky130_fd_pr__res_high_po w=0.69 l=80
XRB26 RB25 RB26 VSS sky130_fd_pr__res_high_po w=0.69 l=80
XRB27 RB26 RB27 VSS sky130_fd_pr__res_high_po w=0.69 l=80
XRB28 RB27 RB28 VSS sky130_fd_pr__res_high_po w=0.69 l=80
XRB29 RB28 RB29 VSS sky130_fd_pr__res_high_po w=0.69 l=80
XRB30 RB29 RB30 VSS sky130_fd_pr__res_high_po w=0.69 l=80
XRB31 RB30 RB31 VSS sky130_fd_pr__res_high_po w=0.69 l=80
XRB32 RB31 RB32 VSS sky130_fd_pr__res_high_po w=0.69 l=80
XRB33 RB32 RB33 VSS sky130_fd_pr__res_high_po w=0.69 l=80
XRB34 RB33 RB34 VSS sky130_fd_pr__res_high_po w=0.69 l=80
XRB35 RB34 RB35 VSS sky130_fd_pr__res_high_po w=0.69 l=80
XRB36 RB35 RB36 VSS sky130_fd_pr__res_high_po w=0.69 l=80
XRB37 RB36 RB37 VSS sky130_fd_pr__res_high_po w=0.69 l=80
XRB38 RB37 RB38 VSS sky130_fd_pr__res_high_po w=0.69 l=80
XRB39 RB38 RB39 VSS sky130_fd_pr__res_high_po w=0.69 l=80
XRB40 RB39 RB40 VSS sky130_fd_pr__res_high_po w=0.69 l=80
XRB41 RB40 RB41 VSS sky130_fd_pr__res_high_po w=0.69 l=80
XRB42 RB41 RB42 VSS sky130_fd_pr__res_high_po w=0.69 l=80
XRB43 RB42 RB43 VSS sky130_fd_pr__res_high_po w=0.69 l=80
XRB44 RB43 RB44 VSS sky130_fd_pr__res_high_po w=0.69 l=80
XRB45 RB44 RB45 VSS sky130_fd_pr__res_high_po w=0.69 l=80
XRB46 RB45 RB46 VSS sky130_fd_pr__res_high_po w=0.69 l=80
XRB47 RB46 RB47 VSS sky130_fd_pr__res_high_po w=0.69 l=80
XRB48 RB47 RB48 VSS sky130_fd_pr__res_high_po w=0.69 l=80
XRB49 RB48 RB49 VSS sky130_fd_pr__res_high_po w=0.69 l=80
XRB50 RB49 RB50 VSS sky130_fd_pr__res_high_po w=0.69 l=80
XRB51 RB50 RB51 VSS sky130_fd_pr__res_high_po w=0.69 l=80
XRB52 RB51 RB52 VSS sky130_fd_pr__res_high_po w=0.69 l=80
XRB53 RB52 RB53 VSS sky130_fd_pr__res_high_po w=0.69 l=80
XRB54 RB53 RB54 VSS sky130_fd_pr__res_high_po w=0.69 l=80
XRB55 RB54 RB55 VSS sky130_fd_pr__res_high_po w=0.69 l=80
XRB56 RB55 RB56 VSS sky130_fd_pr__res_high_po w=0.69 l=80
XRB57 RB56 RB57 VSS sky130_fd_pr__res_high_po w=0.69 l=80
XRB58 RB57 RB58 VSS sky130_fd_pr__res_high_po w=0.69 l=80
XRB59 RB58 RB59 VSS sky130_fd_pr__res_high_po w=0.69 l=80
XRB60 RB59 RB60 VSS sky130_fd_pr__res_high_po w=0.69 l=80
XRB61 RB60 RB61 VSS sky130_fd_pr__res_high_po w=0.69 l=80
XRB62 RB61 RB62 VSS sky130_fd_pr__res_high_po w=0.69 l=80
XRB63 RB62 RB63 VSS sky130_fd_pr__res_high_po w=0.69 l=80
XRB64 RB63 RB64 VSS sky130_fd_pr__res_high_po w=0.69 l=80
XRB65 RB64 RB65 VSS sky130_fd_pr__res_high_po w=0.69 l=80
XRB66 RB65 RB66 VSS sky130_fd_pr__res_high_po w=0.69 l=80
XRB67 RB66 RB67 VSS sky130_fd_pr__res_high_po w=0.69 l=80
XRB68 RB67 RB68 VSS sky130_fd_pr__res_high_po w=0.69 l=80
XRB69 RB68 RB69 VSS sky130_fd_pr__res_high_po w=0.69 l=80
XRB70 RB69 RB70 VSS sky130_fd_pr__res_high_po w=0.69 l=80
XRB71 RB70 RB71 VSS sky130_fd_pr__res_high_po w=0.69 l=80
XRB72 RB71 VSS VSS sky130_fd_pr__res_high_po w=0.69 l=80
XRDB VSS VSS VSS sky130_fd_pr__res_high_po w=0.69 l=80

* ---- trim DAC: bit k = 2^k units (FLA when TRIMk = 1, FLB when TRIMBk = 1) ----------------------
XT0_0 FLA FLB NU TRIM0 TRIMB0 VSS ea_tu
XT1_0 FLA FLB NU TRIM1 TRIMB1 VSS ea_tu
XT1_1 FLA FLB NU TRIM1 TRIMB1 VSS ea_tu
XT2_0 FLA FLB NU TRIM2 TRIMB2 VSS ea_tu
XT2_1 FLA FLB NU TRIM2 TRIMB2 VSS ea_tu
XT2_2 FLA FLB NU TRIM2 TRIMB2 VSS ea_tu
XT2_3 FLA FLB NU TRIM2 TRIMB2 VSS ea_tu
XT3_0 FLA FLB NU TRIM3 TRIMB3 VSS ea_tu
XT3_1 FLA FLB NU TRIM3 TRIMB3 VSS ea_tu
XT3_2 FLA FLB NU TRIM3 TRIMB3 VSS ea_tu
XT3_3 FLA FLB NU TRIM3 TRIMB3 VSS ea_tu
XT3_4 FLA FLB NU TRIM3 TRIMB3 VSS ea_tu
XT3_5 FLA FLB NU TRIM3 TRIMB3 VSS ea_tu
XT3_6 FLA FLB NU TRIM3 TRIMB3 VSS ea_tu
XT3_7 FLA FLB NU TRIM3 TRIMB3 VSS ea_tu
XT4_0 FLA FLB NU TRIM4 TRIMB4 VSS ea_tu
XT4_1 FLA FLB NU TRIM4 TRIMB4 VSS ea_tu
XT4_2 FLA FLB NU TRIM4 TRIMB4 VSS ea_tu
XT4_3 FLA FLB NU TRIM4 TRIMB4 VSS ea_tu
XT4_4 FLA FLB NU TRIM4 TRIMB4 VSS ea_tu
XT4_5 FLA FLB NU TRIM4 TRIMB4 VSS ea_tu
XT4_6 FLA FLB NU TRIM4 TRIMB4 VSS ea_tu
XT4_7 FLA FLB NU TRIM4 TRIMB4 VSS ea_tu
XT4_8 FLA FLB NU TRIM4 TRIMB4 VSS ea_tu
XT4_9 FLA FLB NU TRIM4 TRIMB4 VSS ea_tu
XT4_10 FLA FLB NU TRIM4 TRIMB4 VSS ea_tu
XT4_11 FLA FLB NU TRIM4 TRIMB4 VSS ea_tu
XT4_12 FLA FLB NU TRIM4 TRIMB4 VSS ea_tu
XT4_13 FLA FLB NU TRIM4 TRIMB4 VSS ea_tu
XT4_14 FLA FLB NU TRIM4 TRIMB4 VSS ea_tu
XT4_15 FLA FLB NU TRIM4 TRIMB4 VSS ea_tu
XT5_0 FLA FLB NU TRIM5 TRIMB5 VSS ea_tu
XT5_1 FLA FLB NU TRIM5 TRIMB5 VSS ea_tu
XT5_2 FLA FLB NU TRIM5 TRIMB5 VSS ea_tu
XT5_3 FLA FLB NU TRIM5 TRIMB5 VSS ea_tu
XT5_4 FLA FLB NU TRIM5 TRIMB5 VSS ea_tu
XT5_5 FLA FLB NU TRIM5 TRIMB5 VSS ea_tu
XT5_6 FLA FLB NU TRIM5 TRIMB5 VSS ea_tu
XT5_7 FLA FLB NU TRIM5 TRIMB5 VSS ea_tu
XT5_8 FLA FLB NU TRIM5 TRIMB5 VSS ea_tu
XT5_9 FLA FLB NU TRIM5 TRIMB5 VSS ea_tu
XT5_10 FLA FLB NU TRIM5 TRIMB5 VSS ea_tu
XT5_11 FLA FLB NU TRIM5 TRIMB5 VSS ea_tu
XT5_12 FLA FLB NU TRIM5 TRIMB5 VSS ea_tu
XT5_13 FLA FLB NU TRIM5 TRIMB5 VSS ea_tu
XT5_14 FLA FLB NU TRIM5 TRIMB5 VSS ea_tu
XT5_15 FLA FLB NU TRIM5 TRIMB5 VSS ea_tu
XT5_16 FLA FLB NU TRIM5 TRIMB5 VSS ea_tu
XT5_17 FLA FLB NU TRIM5 TRIMB5 VSS ea_tu
XT5_18 FLA FLB NU TRIM5 TRIMB5 VSS ea_tu
XT5_19 FLA FLB NU TRIM5 TRIMB5 VSS ea_tu
XT5_20 FLA FLB NU TRIM5 TRIMB5 VSS ea_tu
XT5_21 FLA FLB NU TRIM5 TRIMB5 VSS ea_tu
XT5_22 FLA FLB NU TRIM5 TRIMB5 VSS ea_tu
XT5_23 FLA FLB NU TRIM5 TRIMB5 VSS ea_tu
XT5_24 FLA FLB NU TRIM5 TRIMB5 VSS ea_tu
XT5_25 FLA FLB NU TRIM5 TRIMB5 VSS ea_tu
XT5_26 FLA FLB NU TRIM5 TRIMB5 VSS ea_tu
XT5_27 FLA FLB NU TRIM5 TRIMB5 VSS ea_tu
XT5_28 FLA FLB NU TRIM5 TRIMB5 VSS ea_tu
XT5_29 FLA FLB NU TRIM5 TRIMB5 VSS ea_tu
XT5_30 FLA FLB NU TRIM5 TRIMB5 VSS ea_tu
XT5_31 FLA FLB NU TRIM5 TRIMB5 VSS ea_tu

* ---- switches ------------------------------------------------------------------------------------
* S1, S2: w/l = 2/0.5, Vgs >= 3 V at VIN 4.3 V: Ron ~ 2 kOhm, negligible against the gate load.
XS1 FB CALB_HV INN VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XS2 VREF CAL_HV INN VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
* S3: w/l = 2/0.5 each; Ron ~ 5 kOhm at VSET 2.1 V puts a zero near 9 MHz with Cg (harmless, a lead),
* and adds ~ 6 fF of junction to AOUT in cal.
XS3N AOUT CALB_HV VSET VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XS3P AOUT CAL_HV VSET VIN sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
* Mpd: w/l = 1/0.5, discharges Cg from 2.1 V to 0 within 1 us at CAL_HV = VIN.
XMPD VSET CAL_HV VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

* ---- Cg: 42 x 42 um MIM, ~3.6 pF (2 fF/um2 + edges) ----------------------------------------------
XCG VSET VSS sky130_fd_pr__cap_mim_m3_1 w=42 l=42

.ends ea

* ea_tu: one trim unit. MU sinks Iu (a copy of the XNDU unit diodes); MA steers it from FLA when
* T = 1, MB from FLB when TB = 1. The steering NMOS, w/l = 1/0.5, pass 12 to 22 nA with Vgs >= 1.06 V
* at a 1.62 V gate over the 0.31 to 0.56 V folding node, Vds of a few mV; off, Vgs <= -0.31 V.
.subckt ea_tu FLA FLB NU T TB VSS
XMU D NU VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMA FLA T D VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMB FLB TB D VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends ea_tu
