# ilmfastrail design notes

ilmfastrail makes 3.30 V from a 4.5 to 5.5 V input with no external capacitor beyond a 5 to 15 pF
rail. Two loops set the output. The global loop runs from VREF through the error amplifier (ea) to
VSET, through the pass stage (fvf) to VOUT, and back through the divider (div) to the amplifier's FB
input. The fast local loop stays inside fvf and runs from VOUT through MC, F, MN and X to the pass
device MP. A 6-bit SAR (rtl/sar_trim.sv) trims the amplifier's offset at power-up, with the
amplifier itself as the comparator, and the level shifters (lvlshift) carry AOUT and CAL between the
VIN domain and the 1.8 V logic.

Values in the design sections without a named run are the design values that the schematic was
sized with. They are estimates, not sign-off figures. Figures from a simulation name their run, and
they are from the schematic unless they name the extracted ea.

## Top level (cells/ilmfastrail.spice)

| block | file | contents |
|---|---|---|
| ea | cells/ea.spice | error amplifier, offset-trim DAC, cal and run switches, Cg |
| fvf | cells/fvf.spice | folded flipped-voltage-follower pass stage, current limit, clamp |
| div | cells/div.spice | 33-unit feedback divider, FB = VOUT / 2.75, taps RAILLO and RAILHI for the supervisor |
| supervisor | cells/supervisor.spice | VIN lockout, VDD18 reset, VREF-present detector, rail window, down-shifters |
| softstart | cells/softstart.spice | soft-start ramp and its clamp on VSET |
| lvlshift | cells/lvlshift.spice | AOUT to CMP down-shifter, CAL to CAL_HV and CALB_HV up-shifter |
| ctrl | rtl/ctrl.sv, rtl/sar_trim.sv | reset, lockout, PGOOD and the SAR, outside the analog top level |

| pin | direction | function |
|---|---|---|
| VIN | supply | 4.5 to 5.5 V input |
| VSS | supply | ground |
| VOUT | output | 3.30 V rail |
| VDD18 | supply | 1.8 V logic supply of the level shifters |
| VREF | input | 1.20 V reference |
| IBIAS | input | 5 uA bias current into the pin |
| CMP | output | comparator output to the logic, 0 or VDD18 |
| CAL | input | calibration mode from the logic |
| TRIM0 to TRIM5, TRIMB0 to TRIMB5 | input | trim code and its complement from the logic |

Two 0 V sources serve as loop probes and are wires in every analysis. VPG sits in the top level
between the divider's output FBD and the amplifier's FB input, and VLP sits in fvf between X and
MP's gate XG. The loop bench injects at both.

Wire capacitances in the schematics are estimates at about 0.1 fF per um of met1 to met3 route. The
5 V devices have 0.29 um of diffusion beyond the gate at an end and 0.58 um between fingers, so a
single-finger device has ad = as = 0.29 w and pd = ps = 2 (w + 0.29).

## Pass stage (cells/fvf.spice)

| pin | function |
|---|---|
| VIN, VSS | supplies |
| NB | gate of the amplifier's NMOS bias diode (w/l 4/2 carrying IBIAS) |
| VSET | the amplifier's output, MC's gate |
| VOUT | the rail |

Every NMOS current source in fvf is a copy of the NB unit, so its currents scale with IBIAS.

The output follows VSET one gate-source voltage up, VOUT = VSET + Vsg(MC), with the local loop
holding MC's current at I_MB - I_MPL = 50 - 20 = 30 uA. When VOUT falls, Vsg(MC) and MC's current
fall, MN takes more of MB's 50 uA out of X, X falls, and MP conducts more, which raises VOUT. MC's
drain current is folded through the NMOS cascode MN into X, so X can sit anywhere from about 0.7 V
to VIN - 0.4 V. A plain FVF would pin X below VOUT - Vsd,sat(MC). MP therefore keeps its gate drive
over 4.3 to 5.7 V and 400 to 800 uA.

| devices | w/l | current | notes |
|---|---|---|---|
| MPB | 4/2 | 5 uA | PMOS diode making PB, Vsg about 1.36 V at tt, gm/ID about 8 |
| MPL1 to MPL4 | 4/2 each | 20 uA | into X, following VIN, so X can rise to VIN - 0.4 V (about VIN - 1.2 V at ff_cold, 400 uA) |
| MPC, MD | 4/2, 1/4 | 5 uA | bias CN, about Vgs(MN) + 0.45 V (note 22) |
| MB1 to MB10 | 4/2 each | 50 uA | sink at F, which sits at 0.36 V (ss_cold) to 0.54 V (ss_hot) |
| MN | 16/1 | 20 uA | cascode F to X, its pole at F (about 200 uS over 0.15 pF) above 200 MHz |
| MC | 20/1 | 30 uA | follower, gm/ID about 12, in its own n-well on VOUT |
| MP | 100/0.5, 10 fingers | 400 to 800 uA | pass device, Vov about 0.3 V at 800 uA (Vsg 1.33 V at tt and VIN 4.5 V), gm_MP about 4.5 mS at 800 uA and 3 mS at 400 uA |

MC's well sits on VOUT, because on VIN its body effect would couple 0.19 V/V of input ripple into
the rail. gm_MC sets both the load-step deviation and the local margin, so MC is wide.

### Local loop

Broken at MP's gate, and without RZ and CZ, the node equations at X and VOUT (with the output
conductance about gm_MC) give

    T(s) = gm_MP R_X (gm_MC + s Cf) /
           (gm_MC + s (CL + Cf + gm_MC R_X C_X) + s^2 R_X (C_X CL + C_X Cf + Cf CL))

and a load ramp dI/tr moves the rail by about

    dV = (dI/tr) (C_X + Cf) / (gm_MP gm_MC)

Cf has a window. Below about 1 pF the local margin falls under 45 deg at 400 uA, and above about
3 pF the ss_hot deviation passes 80 mV (DR1). Cf is a 2.25 pF MIM (33.5 x 33.5 um at 2 fF/um2).
RZ and CZ in series with Cf, the current limit and the anti-windup pull-down on VSET are described
in doc/overload.md.

### Clamp

The clamp MCL (w/l 2/0.5, VIN to X) is on by default, so X follows VIN from the first volt of any
VIN ramp and MP can't conduct while no bias flows. A latch holds MCL's gate GCL and draws no static
current in either state:

| state | MPN and MNG | NOB | GCL | clamp |
|---|---|---|---|---|
| no bias (NB = 0) | on | VIN | VSS | on |
| bias flows | off | VSS | VIN | off |

When the bias flows, MNN (an NB unit, 5 uA) pulls NOB down against MPN (about 1 uA, w/l 0.42/20),
and MPG (a PB copy, 5 uA) pulls GCL up against MNG (about 3 uA, three 0.42/20 in series). Both push
the same way, so the latch flips and MPN and MNG end off. CG (0.2 pF) holds GCL low against MCL's
gate-source coupling on a fast VIN edge.

## Error amplifier (cells/ea.spice)

| pin | function |
|---|---|
| VIN, VSS | supplies |
| IBIAS | drain and gate of the bias diode, mirrored by fvf through the top level |
| VREF | 1.20 V, the input INP and the trim divider's top |
| FB | feedback input, reaches INN through S1 in run |
| VSET | output to fvf, held at 0 V in cal |
| AOUT | amplifier output, the comparator node in cal |
| TRIM0 to TRIM5, TRIMB0 to TRIMB5 | trim code and its complement, 1.62 to 1.98 V logic |
| CAL_HV, CALB_HV | switch gates from the level shifter, 0 or VIN |

The amplifier is a PMOS-input folded cascode. Its input pair sits in an n-well on its common source
CS. The tail carries 10 uA (5 uA a side), NMOS sinks take 10 uA a side at the folding nodes FLA (the
VREF side) and FLB (the INN side), and NMOS cascodes rise to a low-voltage PMOS cascode mirror
with its diode side LM over FLA and its output AOUT over FLB. Every current copies IBIAS (5 uA at
tt, 4 uA at ss, 6 uA at ff), so gm_in follows the bias.

The feedback is negative. When FB falls below VREF, M2 takes more of the tail into FLB, less current
flows down MN4, AOUT and VSET rise, VOUT rises, and FB rises with it. The gain is

    A = gm_in (Rup || Rdown)
    Rdown = gm_MN4 ro_MN4 (ro_sink || ro_M2)
    Rup = gm_MP6 ro_MP6 ro_MP4

with gm_in about 64 uS at tt (gm/ID about 13), 45 uS at ss_hot and 85 uS at ff_cold, and an output
resistance near 0.4 GOhm. The extracted ea reads 84.7 to 89.2 dB over the four corners (`signoff run
signoff/ea.toml`).

| node | made by | level |
|---|---|---|
| PB | MPB, w/l 4/4 at 2.5 uA (two bias units in series) | gm/ID about 6, Vsd,sat about 0.3 V |
| NC | one PB unit into the weak diode MNC, w/l 1/8 | about 1.49 V, Vgs(MN3, MN4) + 0.42 V |
| PC | MPC, w/l 1/4 at 2.5 uA | Vsg about 1.75 V, Vsg(MP5, MP6) + 0.6 V |

NC puts FLA and FLB at 0.31 V (ss_cold) to 0.56 V (ff, 125 C), so that the sink stacks stay
saturated and the 1.62 V DAC gates keep at least 1.06 V of Vgs. PC leaves MP3 and MP4 about 0.6 V
of Vsd, above their Vsd,sat of about 0.25 V. The four tail units (4/4) keep about 1.8 V of Vsd at
VIN 4.3 V, with CS near 2.5 V at ss_cold.

| devices | w/l | current | notes |
|---|---|---|---|
| M1A to M1D, M2A to M2D | 10/2 each | 1.25 uA a unit | gm/ID about 13, 80 um2 a side for matching, about 0.1 pF of input capacitance a side, which keeps the FB pole (76 kOhm) above 10 MHz |
| MSA1T to MSB4B | 4/2 each, four stacks of two a side | 2.5 uA a stack | 64 um2 a side at gm/ID about 6 (note 6) |
| MN3, MN4 | 4/1 | 4.5 uA | gm/ID about 12, gm ro about 250 |
| MN5 | 4/1 | 4.5 uA | second cascode on the diode side, gate PC (note 4) |
| MP3, MP4 | 16/4 | 4.5 uA | gm/ID about 8, long for matching and ro |
| MP5, MP6 | 8/1 | 4.5 uA | gm/ID about 12, gm ro about 200 |

MN5 puts LMC at PC - Vgs, about VIN - 3.1 V. MN3 then sees about VIN - 3.5 V (2.2 V at 5.7 V), MN5
about 1.85 V, and MN4 about 1.7 V with AOUT near 2.1 V in run. AOUT swings from about 0.6 V to
VIN - 0.8 V, so the 2.1 V that VSET needs fits at VIN 4.3 V.

### Offset trim

Each of the 63 unit cells ea_tu sinks the unit current Iu from FLA (TRIMk = 1) or from FLB
(TRIMBk = 1). Bit k has 2^k units, so the DAC's total current, 63 Iu, never changes. Units on FLA
raise AOUT. Taken at the input as V(INN) - V(INP) at balance, which is the FB level that the loop
settles to less VREF, the correction is

    Vcorr = (2 code - 63) Iu / gm_in,   code = sum of TRIMk 2^k

so one code step is 2 Iu / gm_in. Codes 000000 and 111111 correct by -31.5 and +31.5 steps, and
the reset code 100000 corrects by half a step. A higher code raises AOUT and the rail, so the logic
clears a bit when the comparator reads AOUT high with both inputs on VREF.

Iu tracks gm_in through a replica. The pair MR1 and MR2 carries a quarter of one side's current at
the input units' current density, in its own well on RS, and sees a gate difference taken from VREF
by a divider of one res_high_po unit over 72:

    dV = VREF RA / (RA + RB) = VREF / 73

Its current difference, dI = gm_rep dV with gm_rep = gm_in / 4, is taken out by the mirror ND1 and
ND2 and lands on the 16 unit diodes NDU, whose gate NU drives the DAC units:

    Iu = dI / 16 = gm_in dV / 64

gm_in cancels from the step, which is therefore a fixed fraction of VREF set by a ratio of equal
resistor units, and neither the sheet resistance corner nor gm/ID moves it. The pair's compression
at this dV is under 1 %. Iu itself is about 17 nA at tt, 12 nA at ss_hot and 22 nA at ff_cold.

The ea bench in the sign-off run (`signoff run signoff/ldo.toml`, extracted ea, four corners) gives
a step of 0.522 to 0.531 mV and a range of at least +-16.43 mV.

| devices | w/l | notes |
|---|---|---|
| MTR | 4/4 | one PB unit, 2.5 uA into RS, 1.25 uA a side |
| MR1, MR2 | 20/4 | the input units' current density, so the same inversion level and gm/ID over temperature, 80 um2 each because the pair's own offset adds straight to dV (note 6) |
| MRC1, MRC2 | 20/4, gate VSS | hold both replica drains near 1.4 V (note 5) |
| ND1, ND2 | 4/16 | 1:1 mirror, gm/ID about 5, 64 um2. An error here reaches Iu magnified 1.25 uA / dI, about 4.6 times. The long channel holds the Vds difference (RD1 1.08 V, NU 0.75 V) to about 1 % |
| NDU0 to NDU15 | 2/8 | unit diodes carrying dI (about 0.27 uA) in weak inversion, Vds,sat about 0.1 V, 16 um2 each |
| RA, RB1 to RB72 | 0.69/80 each | about 38.5 kOhm a unit, 2.8 MOhm in all, 0.43 uA from VREF, with a dummy unit at each end |
| ea_tu MU | 2/8 | a copy of the unit diodes, sinks Iu |
| ea_tu MA, MB | 1/0.5 | steer Iu from FLA or FLB, 12 to 22 nA with Vgs of at least 1.06 V and a few mV of Vds, and at most -0.31 V of Vgs when off |

### Switches and Cg

In cal CAL_HV = VIN and CALB_HV = 0, and in run the reverse.

| switch | connects | gate | w/l | notes |
|---|---|---|---|---|
| S1 | FB to INN | CALB_HV | 2/0.5 | Vgs of at least 3 V at VIN 4.3 V, Ron about 2 kOhm |
| S2 | VREF to INN | CAL_HV | 2/0.5 | as S1 |
| S3 | AOUT to VSET, closed in run | CALB_HV, CAL_HV | 2/0.5 each | Ron about 5 kOhm at VSET 2.1 V, about 6 fF of junction on AOUT in cal |
| Mpd | VSET to VSS | CAL_HV | 1/0.5 | holds VSET at 0 V in cal and reset, empties Cg from 2.1 V within 1 us |

S1 and S2 are 5 V NMOS, so a 1.2 V node needs a gate at VIN. S3's resistance puts a zero near 9 MHz
with Cg, which is harmless. In cal AOUT carries only its own drains, S3's junctions and the level
shifter's input.

Cg (a 42 x 42 um MIM, about 3.6 pF) from VSET to VSS is the global loop's dominant pole. It goes to
VSS, not VIN, for rejection. The global crossover is about

    f_c = gm_in / (2 pi 2.75 Cg)

and Cg was sized for 0.65 MHz at ss_hot (DR5). The ea bench's estimate (ugf_mhz) reads 0.95 MHz at
tt on the extracted ea (`signoff sim signoff/ldo.toml ea --corner tt --samples 0`).

### Current from VIN

| branch | current at tt (uA) |
|---|---|
| sinks (tail 10, folded 2 x 4.5, DAC 63 Iu about 1.1) | 20 |
| PB | 2.5 |
| NC | 2.5 |
| PC | 2.5 |
| replica | 2.5 |
| total by design, IBIAS excluded | 30 |

The same tt run reads iq_ua = 28.0 uA, because the series pairs run a little under half a unit.

## Divider (cells/div.spice)

The divider is 33 equal res_high_po units (w = 2.85 um, a width the kit's generator draws, l = 87
um, about 10.06 kOhm each, 332 kOhm in all, 9.9 uA at 3.30 V), with a dummy unit at each end
(bodies on VSS). FB sits 12 units up (gain exactly 2.75). RAILLO, one unit above FB at 13/33, equals
VREF at VOUT = 3.046 V, and RAILHI, one unit below at 11/33, at 3.600 V. Each unit is 250 um2, about
0.2 % sigma.

CT (a 14 x 14 um MIM, about 0.4 pF) across the 21 upper units makes a zero that cancels the FB pole,
which the 70 kOhm at FB forms with the units' body capacitance and the amplifier's input. The 33
units carry twice the former body area, so CT doubled from 0.2 pF. At ff_cold and 800 uA, CT of 10,
14 and 18 um gave pm_global 75.1, 83.7 and 92.1 deg (`signoff sim signoff/ldo.toml loop --corner
ff_cold --at iload=0,8e-4`, schematic). FB runs about 100 um to the amplifier (10 fF), each tap 5 fF.

## Supervisor (cells/supervisor.spice)

The supervisor runs on VIN from a tenth of an NB unit (0.5 uA, an NMOS w = 4, l = 20 into a PMOS
diode) and draws 5.45 uA from VIN at tt (supervisor bench). It has four comparators of one build:
a 1 uA tail, a PMOS pair of 2 x (4/4) a side in weak inversion (two halves a side for a
common-centroid quad, 2.5 to 3.5 mV input sigma over 8 dies), a long NMOS mirror (2 x 2/8) and a
gain stage whose output swings 0 to VIN and is high while not good.

| comparator | sensed | threshold | hysteresis |
|---|---|---|---|
| VIN lockout | 39 units w = 0.35 l = 160 from VIN (0.8 uA at 5 V), tap 12 units up | rising 38/11 VREF = 4.15 V | MHV shorts the bottom unit while not good: falling 39/12 VREF = 3.90 V |
| VDD18 reset | 25 units w = 0.35 l = 130 from VDD18 (0.55 uA), tap 24 units up | release 6/5 VREF = 1.44 V | MHD shorts the bottom 19 units while not good: asserted at 25/24 VREF = 1.25 V |
| rail low | RAILLO | RAILOK rises at VOUT = 3.046 V | MHW switches 0.12 uA out of the mirror while good: about 35 mV lower |
| rail high | RAILHI | RAILOK falls at VOUT = 3.60 V | none needed |

VREF-present is an NMOS (w = 0.42, l = 4) with its gate on VREF against a 0.1 uA load, so its
trip is a threshold (0.85 to 1.04 V over the corners), not a ratio to VREF. It is ANDed into VINOK
and into PORB, and its fall clears PORB's delay at once.

PORB is released through a delay: 0.1 uA charges a 0.2 pF MIM (DL), and either the VDD18 or the
VREF comparator going bad empties it at once, so PORB asserts at once and releases 2.8 to 4.3 us
after both are good. A VIN-side inverter of DL (DLH) holds PORB low even while VDD18 is too low to
drive its own gates.

ABS, on VDD18, is high while VIN is under about 3 V (sensed on the lockout's tap) or IBIAS is
absent. Two 0.42/20 PMOS pull it up (0.1 uA), an NMOS on the lockout tap in series with one NB unit
pulls it down, and CAB (50 fF to VDD18) lifts it with a VDD18 ramp faster than the weak pull-up.
Each output is a NOR on VDD18 of its VIN-side "not good" nodes and ABS (VINOK of the lockout and
VREF-present, RAILOK of the two rail comparators, PORB of DLH), so every output is low while VIN or
IBIAS is absent.

## Soft start (cells/softstart.spice) and the rail off until trimmed

While CALB_HV is low (reset, wait, calibration, lockout, and with VDD18 absent) the off clamp in fvf
(XMOFF, PMOS w = 1, l = 0.5) holds X at VIN, so MP is off, and the discharge NMOS (XMDIS, w = 1,
l = 1, gate on CAL_HV) empties the rail, once VIN has passed its low range. While VIN is low and the
bias flows, XMOFF's gate drive (VIN itself) is too small against MN and MB, X falls, and the rail
follows VIN part of the way.
Without XMDIS the rail rose to 0.83 V (tt) during a 1 us VIN ramp, because X lags VIN by a threshold
until the clamps conduct, and the divider alone needed about 15 us to empty it. XMOFF is kept small
because its gate kicks X as it turns on: the rail jumps 28 mV at W/L 2 and 48 mV at W/L 4 when it is
turned off (seq bench, ss_cold, case 8).

softstart holds C_SS (a 29 x 29 um MIM, 1.7 pF) at VSS while CAL_HV is high. When CAL_HV falls,
one copy of a 0.5 uA bias (ten NB units in series feeding a PMOS diode w = 2, l = 4) charges it at
0.3 V/us. A small OTA (1 uA tail, PMOS pair w = 4, l = 2 in its own well, about 9 uS each) compares
VSET with the ramp. Its ramp-side current feeds a diode NMOS (w = 1, l = 1) mirrored 20-fold into
the sink on VSET (w = 20, l = 1), and a matching diode sits on the VSET-side drain so that the two
drains see equal voltages. VSET (Cg) is the loop's only dominant node, and the clamp crosses over at
1.9 to 3.6 MHz with 80 to 84 deg (loop bench, ramp held at 1.0 V). The sink beats the amplifier's
largest source current (7.1 to 11.2 uA) at equal gates. At DONE the rail jumps to the FVF's floor
(VSET + Vsg(MC), 1.25 to 1.46 V), follows the ramp, and the amplifier takes over as the ramp passes
about 2.1 V. Once the ramp is past, the sink's leakage at 125 C is 0.26 nA, 17 uV at the rail.
softstart draws about 1.2 uA from VIN at tt.

When CAL_HV falls at DONE, the rail, still at 0 V, dips to -89 mV for a few nanoseconds (whole bench,
tt) as the switch drives change, before it jumps to the floor.

## Level shifters (cells/lvlshift.spice)

| pin | function |
|---|---|
| VIN, VSS | supplies of the VIN domain, 4.3 to 5.7 V |
| VDD18 | logic supply |
| AOUT | amplifier output, 0 to VIN |
| CMP | comparator output, 0 or VDD18 |
| CAL | calibration mode, 1.62 to 1.98 V logic |
| CAL_HV, CALB_HV | switch gates, 0 or VIN |

The down-shifter is the comparator path used in cal. Stage A is a 5 V inverter on VIN whose NMOS
footer MNF is gated by CAL. In run CAL = 0, the footer is open, and no current flows although AOUT
sits mid-rail near 2.1 V, because MPA holds N1 at VIN with at least 2.2 V of Vsg. Stage B is a 5 V
inverter on VDD18 whose PMOS gate sits at VIN in run, which keeps it off. After two inversions CMP
is 1 when AOUT is above the trip, about 2.0 V at 5 V. The trip moves about 0.4 V per volt of VIN,
which the amplifier's gain of at least 70 dB makes negligible at its input, and it lies at 1.9 to
2.3 V over the corners with the footer in series with MNA. AOUT sees only the gates of MPA and MNA
(0.42 um2 each), 3.9 to 4.9 fF at the trip over the corners, where the stage's gain multiplies its
gate-drain overlap (note 28).

The up-shifter drives the switches. Cross-coupled PMOS MP1 and MP2 (w/l 1/4) sit over the NMOS
pull-downs MN1 (gate CALN) and MN2 (gate CAL), both w/l 4/0.5, and CALN comes from an inverter on
VDD18 inside the cell. CAL = 1 gives CAL_HV = VIN and CALB_HV = 0. The pull-downs must win against a
PMOS that is on with up to 5.7 V of Vsg while they have 1.62 V of gate drive, slow and cold. The
loads are weak enough to lose in every corner and in sf at -40 C, which still switches with 1.2 V
logic, and strong enough to charge the switch gates (about 50 fF) in 4 to 9 ns.

Without VDD18 both pull-downs are open and the latch would float. A detector node D ("VDD18
missing") handles this case. A chain of eight 0.42/20 PMOS (160 um of length in all, gates on
VDD18) pulls D to VIN unless MDN (w/l 1/1, gate VDD18) holds it low. D drives MNU, which overpowers
MP2 and pulls CALB_HV down, and the latch resolves to cal with no logic, also when VDD18 is lost
after run mode. The chain is slow, about 175 fF of its own channel through 160 um of length, near
1 us. CD (a 5 x 5 um MIM, 50 fF) from VIN to D lifts D with a faster VIN ramp, so MNU turns on at
once. With VDD18 present MDN holds D. A 1 V per 100 ns edge on VIN injects 0.5 uA and a 1.4 V per
100 ns edge moves D by 13 mV at most (ss, 125 C).

With VDD18 present the chain's current (Vsg = VIN - VDD18) is the cell's only static current from
VIN in run, 0.08 to 0.41 uA over the four corners at 4.3 to 5.7 V against a 1 uA budget (note 9).

## Calibration and power-good logic (rtl/)

ctrl (rtl/ctrl.sv) is the top of the logic, in 1.8 V logic on sky130_fd_sc_hd at 100 kHz. It holds
the reset synchronizer, the EN and VINOK sample flops, the run flop that drives CAL, and PGOOD's
qualification, around sar_trim (rtl/sar_trim.sv), the 6-bit search.

| pin | direction | function |
|---|---|---|
| clk | input | 100 kHz clock |
| en | input | calibration enable, sampled on clk, acted on after two equal samples |
| cmp | input | 1 while AOUT is above the comparator's trip |
| vinok | input | VIN above the lockout and VREF present, from the supervisor |
| railok | input | VOUT inside the window, from the supervisor |
| porb | input | asynchronous reset, low while VDD18, VREF, VIN or IBIAS is not good |
| trim[5:0], trim_n[5:0] | output | trim code and its complement |
| cal | output | 1 in reset, wait, calibration and lockout: the rail is off |
| done | output | 1 once bit 0 is decided |
| pgood | output | the rail is regulating inside its window |
| KEEP_IF | parameter | the trial bit stays if cmp == KEEP_IF, 0 for the ea's DAC |

| mode | condition | CAL | rail | PGOOD |
|---|---|---|---|---|
| reset | PORB low | 1 | off | 0 |
| wait | EN or VINOK not yet seen high twice | 1 | off | 0 |
| cal | SAR running | 1 | off | 0 |
| ramp | DONE, VINOK seen high twice | 0 | rises under the soft start | 0 |
| good | RAILOK and VINOK seen high on two edges after the ramp starts | 0 | 3.30 V | 1 |
| lockout | DONE, VINOK seen low | 1, code kept | off | 0 |
| fault | DONE, RAILOK low | 0 | current-limited | 0 |

PORB clears every flop asynchronously. The SAR and the run flop are released through two flops on
CLK, while the EN and VINOK sample flops are released by PORB itself and sample from the first edge.
With EN tied to VDD18 the search therefore starts at the third edge after PORB and DONE comes at the
eighth. EN acts only through two equal samples, so a runt shorter than a period does nothing. VINOK
seen low before DONE re-arms the search, and after DONE it sets CAL with the code kept, so the rail
ramps again under the soft start when VINOK returns, with no new calibration. A fall of VREF-present
pulls PORB low and re-arms everything. CAL comes from the run flop, which takes DONE's next value
(sar_trim's last output), so CAL falls at the DONE edge and can't glitch when DONE and the VINOK
samples change at one edge. PGOOD is good_s2 AND run AND RAILOK AND VINOK. A fall of RAILOK or VINOK
clears good_s1 and good_s2 asynchronously, so a dip between two edges still costs two fresh edges.

| rising edge after PORB (EN high) or after EN is first seen high | event |
|---|---|
| 1 and 2 | the two high samples of EN and VINOK |
| 3 | bit 5 decided |
| 4 to 8 | bits 4 to 0 decided, DONE and CAL's fall at 8 |
| 10 | PGOOD, once RAILOK is high |

CMP is sampled at the edge that decides a bit, a whole clock period after that bit's trial code
reached TRIM. cmp = 1 means that AOUT is high in cal. KEEP_IF = 0 suits the ea's DAC, whose higher
code raises AOUT.

### Co-simulation (rtl/ctrl_cosim.sv, rtl/ctrl_io.spice)

The benches run the logic in Icarus under ngspice's XSPICE d_cosim. The wrapper has one input vector
(din[12:0] = clk, en, cmp, vinok, railok, porb, wake, wcode[5:0]) and one output vector
(dout[14:0] = trim, trim_n, cal, done, pgood), because d_cosim takes the first pin of a vector as
its most significant bit.

At 1 ns the wrapper does one of two things:

- With PORB high and WAKE high it puts the logic in the ramp mode with code WCODE (a state that
  silicon could wake in without a reset). The short bench uses this to start in the good state.
- With PORB low it applies PORB's reset there. A PORB that is low from time 0 gives Icarus no falling
  edge, so without this the flops would stay unknown until the first clock edge, unlike silicon's
  level-sensitive reset.

ctrl_io puts the kit's hd cells at transistor level on every pin (buf_1 on the six inputs, buf_2 on
TRIM, TRIMB, CAL and PGOOD), with one bridge threshold at vlogic/2. ctrl_woken, in the same file,
exposes the wake pins to the benches. A co-simulated logic can't be run twice in one ngspice deck
("This VVP simulation has already run"), so every deck that holds it runs a single transient.

### Logic bench and flow

tb/sar_tb.sv runs two instances of ctrl side by side, dut_a with KEEP_IF = 1 on an amplifier whose
DAC moves AOUT down as the code rises and dut_b with KEEP_IF = 0 on one that moves it up. The
behavioural amplifier needs 0.9 of a period to settle after a code change and shows the wrong side
until then, so a decision taken a period too early fails. It checks the search over offsets across
and beyond the trim range, EN runts in every state, re-arms, PORB asserted in every mode with every
output known and in its reset state, EN tied high with a CLK edge just before PORB rises (DONE at
the eighth edge), VINOK falling in calibration and after DONE, RAILOK pulses shorter and longer
than a period (a 3 us pulse between edges holds PGOOD low for two more edges) and PGOOD's
asynchronous fall. `bash tb/run_sar.sh` prints "failures = N" and "unknowns = N" and fails if the
build or the run fails or a line is missing.

`bash flow/run_flow.sh` takes ctrl through the kit's stock OpenROAD flow (sky130hd) and times the
routed layout with its extracted parasitics at the slowest hd view (ss, -40 C, 1.60 V) and the
fastest (ff, 100 C, 1.95 V), with 5 % derates and a 10 ns clock. PORB, VINOK and RAILOK are
asynchronous inputs (false paths), and the synchronizer's release is timed for recovery and
removal.

| figure | meaning |
|---|---|
| setup_slack_ns | worst setup slack over both views |
| hold_slack_ns | worst hold slack over both views |
| route_violations | violations left by detailed routing |

## Comparator settling

In cal the amplifier is its own comparator. Both inputs sit on VREF, S3 is open, and AOUT is one
high-impedance node whose resistance R (the cascoded output) and capacitance C (the amplifier's
drains, S3, the level shifter's input and the wire) form a single pole, tau = R C. The logic sets a
trial code at one rising CLK edge and samples CMP at the next, so AOUT has T = 10 us less the level
shifter's delay (at most 100 ns, row lvlshift_down_delay), which is T = 9.9 us. One code step moves
AOUT's final value by V_step = 2 Iu R, 8 to 15 V, so a trial that ends one code or more from
balance leaves AOUT at a rail. The next trial then starts at worst a distance dV from the trip, the
larger of the two rails' distances.

Take a trial whose balance lies a fraction x of a step beyond the trip, started dV away on the other
side. At the deciding edge

    V(T) - V_trip = x V_step (1 - exp(-T/tau)) - dV exp(-T/tau)

and the decision is right while this is positive. The decision error, the largest x decided
wrongly, is therefore

    x_err = dV / (V_step (exp(T/tau) - 1))

and it stays within a quarter of a step when

    tau <= T / ln(1 + 4 dV / V_step).

The ea bench (benches/ea.sp) measures every term in cal at code 100000, with the level shifter
(cells/lvlshift.spice) on AOUT. A servo current into AOUT holds CMP at VDD18/2 in the operating
point, and a 1e9 s low-pass keeps the servo out of the AC analysis, in which a current injected into
AOUT gives Z(f).

| figure | term | taken as |
|---|---|---|
| aout_r_gohm | R | abs(Z) at 10 Hz |
| aout_tau_us | tau | 1 / (2 pi f3), with f3 where abs(Z) is 3 dB under its 10 Hz value |
| aout_c_ff | C | tau / R, Miller part included |
| aout_trip_v | V_trip | AOUT at the trip |
| aout_step_v | V_step | R times the change of the servo current from code 100000 to 100001 |
| aout_swing_v | dV | the larger distance from the trip to AOUT's rails, codes 000000 and 111111 with the servo off |
| aout_tau_max_us | bound | T / ln(1 + 4 dV / V_step) with T = 9.9 us |

Z(f) is a single pole, since at tt Im(1/Z)/w reads 28.2 fF at both 100 kHz and 1 MHz.

Figures from `signoff sim signoff/ldo.toml ea --corner CORNER` on the schematic, nominal devices:

| corner | R (GOhm) | C (fF) | tau (us) | trip (V) | dV (V) | V_step (V) | bound (us) | x_err (steps) |
|---|---|---|---|---|---|---|---|---|
| tt | 0.405 | 28.2 | 11.4 | 2.07 | 2.73 | 13.6 | 16.7 | 0.15 |
| ss_hot | 0.355 | 28.3 | 10.0 | 1.93 | 2.36 | 8.41 | 13.2 | 0.17 |
| ss_cold | 0.329 | 31.2 | 10.3 | 1.86 | 2.50 | 10.3 | 14.5 | 0.15 |
| ff_cold | 0.346 | 27.8 | 9.6 | 2.23 | 3.07 | 15.4 | 16.9 | 0.11 |

Row ea_aout_tau holds tau to 13 us at every corner, the smallest of the four bounds (ss_hot)
rounded down. A lower R lowers tau and V_step together and keeps the condition, but capacitance
added to AOUT raises tau alone. The table above is the schematic with the first level shifter input
(MPA and MNA 0.5/2). Once ea was drawn the row failed (note 28), and the fix brought AOUT to 26.4 to
27.6 fF on the extracted ea (`signoff sim signoff/ldo.toml ea`, four corners, 8 samples):

| corner | R (GOhm) | C (fF) | tau (us) | trip (V) | dV (V) | V_step (V) | bound (us) | x_err (steps) |
|---|---|---|---|---|---|---|---|---|
| tt | 0.415 | 26.7 | 11.07 | 2.13 | 2.68 | 13.9 | 17.3 | 0.13 |
| ss_hot | 0.366 | 27.1 | 9.91 | 2.01 | 2.28 | 8.65 | 13.7 | 0.15 |
| ss_cold | 0.342 | 27.6 | 9.45 | 1.92 | 2.45 | 10.7 | 15.2 | 0.12 |
| ff_cold | 0.355 | 26.4 | 9.38 | 2.26 | 3.04 | 15.8 | 17.3 | 0.10 |

At tt the 26.7 fF split into 4.1 fF for the level shifter's input, 10 fF of estimated wire between
the blocks (the top level is not drawn), 8.4 fF of the amplifier's own drains and S3, and 4.2 fF of
drawn AOUT wiring. Over the 32 mismatch samples every tau stays under its own sample's bound, the
closest being ss_hot sample 3 (9.88 us against 11.34 us). The plan's 100 fF bound would give a tau
of 33 to 41 us and an error of 0.6 to 0.9 of a step.

Note that the four corners pair the highest input with ff only. Combining ff_cold's dV with
ss_hot's V_step gives a bound of 11.0 us, which tt's 11.4 us would miss, but no corner has both. At
ss, 125 C and 5.5 V (the same bench with `--at vdd=5.5`) tau is 11.7 us against a bound of 13.9 us.

## Benches

The short benches include benches/run_mode.inc, which places the regulator in run mode with code
100000 and CAL low, tied from the rails as the logic's buffers would drive them. The regulator is
the first instance of every deck, as in the whole bench, so that mismatch sample k draws the same
die in each. CMP carries 5 fF for the logic's input cell. Each bench adds VIN's source (through 1
Ohm), the load and its analysis, and takes the rail capacitance as the parameter cl (10 pF unless
set).

| bench | deck | what it runs |
|---|---|---|
| whole | benches/whole.sp | the regulator and its logic from power-up through calibration and start-up to 400 and 800 uA |
| untrimmed | benches/untrimmed.sp | the output before trim, code 100000, 800 uA |
| loadstep | benches/loadstep.sp | load steps with 100 ns edges |
| ripple | benches/ripple.sp | 0.2 V at 100 kHz on VIN, 800 uA |
| line | benches/line.sp | VIN 4.5 V, then 5.5 V, 800 uA |
| loop | benches/loop.sp | both loops' margins at a load iload and a rail cl |
| seq | benches/seq.sp | power sequences from all nodes discharged |
| short | benches/short.sp | a 10 Ohm short for 20 us, then a 1.2 mA load |
| ea | benches/ea.sp | the amplifier alone, in run and cal |
| lvlshift | benches/lvlshift.sp | the level shifters alone |

### whole

The supplies ramp from 0 in 1 us. CLK (100 kHz, 1.8 V, 5 ns edges through 50 Ohm) rises at 3, 13,
23 us and on. EN stays low for those three edges, as the logic's operating condition asks, and rises
at ten = 25 us, so DONE is due at the eighth edge after EN (103 us). The load is 0 until
ten + 110 us, then 400 uA, then 800 uA from ten + 125 us (100 ns edges), and the run stops at
ten + 140 us. The time step is at most 50 ns, and the sources' edges are breakpoints.

| figure | meaning |
|---|---|
| t_cal_us | EN to DONE |
| en_margin_us | EN's rise after the third rising CLK edge, positive while the operating condition is kept |
| code | the trim code found |
| t_start_us, peak_v, startup_final_v, startup_settled, startup_window_us | start-up after DONE (below) |
| vout_400_v, vout_800_v | mean output over the last 5 us of each load |
| iq_ua | VIN current less the load, the larger of the two loads |
| i18_ua | VDD18 current at 800 uA |
| dvt_mc_mv | MC's threshold shift, the same for sample k here and in untrimmed |

The deck writes whole.txt, and benches/startup.py measures the start-up from it as the bench's post
script. Its window runs from DONE's first rise through half the logic supply to the first instant
that the load current leaves zero. Counting the run's own load edges would charge the start-up with
the dip of a 0 to 400 uA step from no load, so they are left out. startup_final_v is the
time-weighted mean of the output over the window's last 5 us, t_start_us runs from DONE to the
instant the output enters that value +- 25 mV for good, and peak_v is the highest output inside the
window. A rail still outside the band at the window's end gives t_start_us = nan with
startup_settled = 0, which is judged unmeasured (note 17). The measurement fails if DONE never
rises, if the window is shorter than 20 us, or if the waveform file is missing or garbled.

### Short benches

| bench | figure | meaning |
|---|---|---|
| untrimmed | err_mv | mean output over the last 2 us of a 10 us run, less 3.30 V |
| untrimmed | dvt_mc_mv | MC's threshold shift, the same for sample k here and in whole |
| loadstep | under_mv | mean over 4 to 5 us less the minimum over 5 to 15 us |
| loadstep | over_mv | maximum over 15 to 25 us less the mean over 14 to 15 us |
| loadstep | settle_rise_mv | distance at 6 us, 1 us after the rising edge begins, from the mean over 14 to 15 us |
| loadstep | settle_fall_mv | distance at 16 us from the mean over 24 to 25 us |
| loadstep | ring_hi_mv, ring_lo_mv | peak-to-peak over 10 to 15 us and over 20 to 25 us |
| ripple | amp_mv, psrr_db | the output's 100 kHz amplitude and the rejection |
| line | line_mv | the mean over 65 to 70 us less the mean over 25 to 30 us, in magnitude |

The load steps from ilo to ihi (400 and 800 uA unless set) at 5 us and back at 15 us. The ringing
figures are a closed-loop check of stability, because a return ratio whose phase passes -180 deg
with gain left (the local loop above about 12 pF at no load) is only conditionally stable.

The ripple bench runs ten periods and correlates the last five (T = 50 us) with a sine and a cosine
through behavioural sources that serve the measurement only. With S and C the integrals of v(vout)
sin and cos over T:

    amplitude = (2 / T) sqrt(S^2 + C^2)
    psrr_db = 20 log10(0.2 V / amplitude)

The line bench holds VIN at 4.5 V to 30 us, ramps it to 5.5 V in 10 us and holds it to 70 us, at the
corner's process and temperature.

### loop

The loop bench uses Tian's double injection at each loop's probe, with the other loop closed. The
global probe VPG has the divider's output FBD as x and the amplifier's FB input as y. The local
probe VLP has X as x and MP's gate XG as y. Run 1 injects a voltage (the probe at ac 1) and run 2 a
current into y, of which ix = i(probe) flows on into x and iy = 1 - ix into y:

    Tv = -v(x) / v(y),   Ti = ix / iy
    T = (Tv Ti - 1) / (Tv + Ti + 2) = (Tv ix - iy) / (Tv iy + ix + 2 iy)

T is positive at DC for negative feedback. The margin is 180 + arg T at |T| = 1, with arg T taken
into (-360, 0] (note 21). The bench prints pm_global_deg and pm_local_deg, the crossovers
(fc_global_hz, fc_local_hz) and the DC loop gains at 10 Hz (dc_global_db, dc_local_db).

### short

| run | figure | meaning |
|---|---|---|
| 1 | i_short_ma | largest VIN current from 12 us, 2 us after the short closes, to 30 us |
| 1 | i_short_peak_ma | largest VIN current over the whole short, printed only |
| 1 | vset_short_v | highest VSET from 12 to 30 us |
| 1 | peak_after_v | highest output from 30 to 45 us |
| 1 | t_recover_us | from the release to the output's first rise through 3.275 V, printed only |
| 2 | vout_1m2_v | mean output over 15 to 20 us with 400 uA more from 5 us |

Run 1 holds 800 uA and closes the short at 10 us through a switch whose resistance moves on a log
scale over a 10 ns control edge, opening it at 30 us. Run 2 leaves the short open. The first 2 us of
the short are charge for the rail and Cf, not the current that the limit holds (doc/overload.md).

### ea

In run mode (CAL_HV = 0, CALB_HV = VIN) FB drives INN through S1 and AOUT drives VSET through S3.
The balance point of a code is the FB level at which VSET = 2.1 V, the run-mode level (3.30 V less
MC's Vsg). A servo on FB finds it in one operating point (note 7). With the servo on, FB = 1.2 + 10
(VSET - 2.1) + VFB, and its loop gain of about 10 A holds VSET within a few mV of 2.1 V and FB
within a fraction of a uV of the balance. With the servo off, FB = 1.2 + VFB, open loop, for the
gain and the AC analysis.

| figure | meaning |
|---|---|
| gain_db | 20 log10 of dV(VSET)/dV(FB) at code 100000, open loop, FB stepped +-5 uV about the balance |
| gain_sign | sign of dV(VSET)/dV(FB), which must be -1 |
| trim_step_mv | (FB_bal(63) - FB_bal(0)) / 63, the step at the input |
| trim_range_pos_mv, trim_range_neg_mv | correction at codes 111111 and 000000 |
| offset_mv | the amplifier's own offset, FB_bal(zero) - V(VREF) |
| trim_margin_mv | min(range_pos + offset, -range_neg - offset), positive when the die can be trimmed |
| offset32_mv | FB_bal(32) - V(VREF), the untrimmed offset at the reset code |
| vset_op_v | VSET at the servo's operating point, a check of the bench |
| iq_ua | VIN current less IBIAS at the code-32 balance |
| ugf_mhz | frequency where the AC gain from FB to VSET is 2.75, the global crossover estimate |
| aout_r_gohm and the other aout_* figures | comparator settling (above) |

The correction of a code is FB_bal(code) - FB_bal(zero), where the balance with no correction is
FB_bal(32) less half a step, since code 100000 corrects by half a step. A positive correction means
that the loop settles with FB above VREF. Calibration must find a correction of -offset_mv.

The bench's sources and loads stand for the circuit around the amplifier:

| node | source or load |
|---|---|
| VIN | 1 Ohm, with IBIAS drawn from it |
| VREF | 1 kOhm |
| FB | 76 kOhm, the divider's output resistance (7R and 4R in parallel, 30 kOhm units) |
| TRIM, TRIMB | vlogic through 100 Ohm, an hd buffer's output |
| CAL_HV, CALB_HV | 0 or VIN through 2 kOhm, the level shifter's output |
| AOUT | the level shifter on its own VIN source, so that iq_ua stays the amplifier's, 5 fF on CMP and 10 fF of wire |
| VSET | the gate of MC (w/l 20/1, two fingers, source at 3.3 V, drain at 0.9 V) |
| IBIAS | fvf's 11 NB gates, 0.2 pF |

### lvlshift

| figure | meaning |
|---|---|
| tdown_ns | AOUT crossing VIN/2 to CMP crossing VDD18/2, the worse of rise and fall |
| tup_ns | CAL crossing VDD18/2 to CAL_HV and CALB_HV crossing VIN/2, the worst of four |
| irun_ua | VIN current in run mode (CAL = 0, AOUT at 2.1 V), mean over 8 to 10 us |
| calhv_unpowered_v, calbhv_unpowered_v | CAL_HV and CALB_HV with VIN ramped up and VDD18 at 0 V |
| calhv_lost_v, calbhv_lost_v | CAL_HV and CALB_HV after VDD18 is lost in run mode |

CMP drives the kit's hd buffer on VDD18. CAL_HV and CALB_HV each drive three 5 V NMOS gates (w/l
10/0.5, about 50 fF) that stand for S1 or S2, Mpd and S3. AOUT comes from a source with 2 ns edges
through 10 kOhm, fast against the shifter, so that the trip's distance from VIN/2 adds little to the
delay.

### Sizing scripts

`make sizing` runs two scripts into build/sizing/.

sizing/gmid.py sweeps both 5 V devices at tt (27 C), ss (125 C and -40 C) and ff (-40 C). One deck
a corner sweeps |VGS| from 0 to 4 V at |VDS| = 1.0 V and 2.5 V, with W = 10 um, one finger and
L = 0.5, 1, 2 and 4 um, source and body at 0 V. gm, gds, Cgg and ID come from the simulator's
operating-point values, and gm/ID is also taken numerically from ID(VGS) as a cross-check
(gm_id_num). It writes gmid_nfet.csv, gmid_pfet.csv, gmid_summary.csv and gmid.png (gm/ID against
ID/W at L = 1 um).

sizing/lvlshift_delay.py simulates four copies of the level shifter a corner, copy k loaded by the
k-th of 2, 5, 10 and 20 fF on CMP and of 20, 35, 50 and 100 fF on each of CAL_HV and CALB_HV, with
the lvlshift bench's stimulus. It writes lvlshift_delay.csv and lvlshift_delay.png and prints the
worst corner of each path at each load. The measurements (sizing/measure.py) raise on an empty,
non-finite, unequal or non-monotonic input, so a garbled table fails.

## Power sequences (benches/seq.sp)

The seq bench starts from all nodes discharged (uic) and runs 23 cases. The supervisor's flags and
the logic's PGOOD are written to seq.txt, and benches/pgood.py reads them.

| case | VIN | VDD18 | VREF | IBIAS | EN | load |
|---|---|---|---|---|---|---|
| 1, 6, 11 | first, 1 us | at 100 us | with VDD18 | with VDD18 | low | none |
| 2, 7, 12 | first, 10 us | at 100 us | with VDD18 | with VDD18 | high at 100 us | none |
| 3, 8, 13 | first, 100 us | at 100 us | with VDD18 | with VDD18 | low | none |
| 4, 9, 14 | at 100 us, 10 us | first | with VDD18 | with VDD18 | low | none |
| 5, 10, 15 | at 100 us, 1 us | first | with VDD18 | with VDD18 | high | none |
| 16 | first | at 100 us | first | first | tied to VDD18 | 400 uA |
| 17 | 0 to vdd over 1 ms | first | first | first | high | 400 uA |
| 18 | first, then 3.5 V for 50 us at 180 us | first | first | first | high | 400 uA |
| 19 | first | first, then 0.8 V for 20 us at 180 us | first | first | high | 400 uA |
| 20 | first | first | 0 V | first | high | 400 uA |
| 21 | first | at 100 us | with VDD18 | with VDD18 | tied to VDD18 | 400 uA |
| 22 | first | first | at 100 us | first | high | 400 uA |
| 23 | first | first | first | absent | high | 400 uA |

Cases 6 to 10 and 11 to 15 repeat 1 to 5 with a wake request for DONE = 1 and code 111111 or
000000. The logic takes it only if PORB reads high at 1 ns, which it can't while PORB follows
VDD18, so these cases now run as 1 to 5. Silicon can't hold a woken state while its reset is
asserted either. The load in cases 16 to 23 is an NMOS mirror, so it stops drawing at 0 V while the
rail is off (an ideal current sink would pull the rail below VSS).

## Device stress

Every MOS device here is a 5 V device (nfet_g5v0d10v5, pfet_g5v0d10v5), held to 5.5 V on every
terminal pair. The scan `python3 benches/stress.py RUN_FOLDER ...` reruns each run folder's deck
(build/signoff/ldo.sim.BENCH/spec/BENCH/RUN, as signoff sim leaves it) with every MOS terminal's
node saved, and lists each device whose |Vgs|, |Vgd| or |Vds| goes beyond the limit (`--limit`,
5.5 V by default), with its peak and the run and time of the peak. The sign-off runs themselves are
unchanged. A folder above run folders scans each of them.

The run below is `signoff sim signoff/ldo.toml BENCH --corner ff_cold --samples 0` for whole,
ripple, loadstep, line and seq (cases 1 to 15), then `python3 benches/stress.py` on the five
build/signoff/ldo.sim.BENCH/spec folders. These are 19 runs on the schematic at 5.5 V, with the
ripple bench peaking at 5.7 V. Loadstep and line put nothing beyond 5.5 V. Each device is listed
once, with its largest value over the runs.

| device | worst (V) | run | at | also beyond 5.5 V |
|---|---|---|---|---|
| fvf MNG1 | Vds -9.76 | seq case 1 | 0.456 us | Vgs -8.57, Vgd -5.70 |
| fvf MNG2 | Vds +9.60 | seq case 1 | 0.456 us | Vgd -8.57, Vgs +5.50 |
| fvf MNG3 | Vds +6.46 | seq case 6 | 0.411 us | Vgs +5.50, Vgd +5.50 |
| lvlshift MP1 | Vgs -6.04 | whole | 103.005 us | Vds -5.92, Vgd +5.70 |
| lvlshift MP2 | Vds -6.04 | whole | 103.005 us | Vgs -5.92, Vgd -5.70 |
| lvlshift MNA | Vds +5.92 | whole | 103.004 us | Vgd -5.52 |
| lvlshift MNU | Vgd +5.78 | seq case 12 | 100.387 us | Vgs +5.78, Vds +5.70 |
| lvlshift MDN | Vds +5.78 | seq case 12 | 100.387 us | |
| lvlshift MN2 | Vds +5.70 | ripple | 2.506 us | Vgd -5.70 |
| fvf MPN | Vds -5.70 | ripple | 92.506 us | Vgd +5.70, Vgs -5.52 |
| lvlshift MNB | Vgs +5.70 | ripple | 2.506 us | Vgd +5.70 |
| lvlshift MPB | Vgd +5.70 | ripple | 2.506 us | Vgs +5.50 |
| lvlshift MN1 | Vgd -5.68 | whole | 103.004 us | Vds +5.51 |
| fvf MCL | Vgs -5.52 | seq case 11 | 100.409 us | Vgd -5.51 |
| fvf MPG | Vds -5.52 | seq case 11 | 100.409 us | |
| lvlshift MPA | Vgs -5.52 | seq case 1 | 100.570 us | Vgd -5.52, Vds -5.50 |
| ea MPD | Vgd +5.51 | whole | 103.004 us | Vgs +5.51 |
| ea S3P | Vgs +5.51 | whole | 103.004 us | |
| fvf MP | Vds -5.51 | seq case 1 | 100.445 us | |
| fvf MNN | Vds +5.50 | seq case 3 | 100.269 us | |
| lvlshift MDP1 | Vgs -5.50 | seq case 1 | 98.000 us | |

The scan was run again on this tree (fvf with the current limit, ea extracted) over the sign-off
run's ff_cold folders (build/signoff/ldo/spec/BENCH/ff_cold for whole, ripple, loadstep and line,
and seq cases 1 to 15). The same devices appear with the same peaks within 0.2 V (the extracted ea's
devices under Magic's numbers, MPD, S3P and S1, read 5.51 to 5.54 V). One device of the current
limit is added, the sense PMOS fvf MS, with Vds -5.67 V at the ripple peak and -5.51 V in the whole
bench, from VIN to its drain near VSS (within the device's drain rating, beyond the 5.5 V that this
table holds to). The other limit devices (MT1 to MT3, MA, MA1, MA2, MY, MI1, MI2, MW1 to MW3) stay
within 5.5 V. The short bench was not scanned, because its analyses run inside .control, which the
scan removes, so stress.py fails on it (no waveform).

The same scan with `--limit 5.45` on the whole run and seq cases 1 and 4 adds the devices that sit
at the input without passing it: lvlshift MDP2 to MDP8, and ea S1, S2 and S3N while VREF and the
rail are still at 0 V (5.46 to 5.50 V). The swings fall into three kinds.

1. **At the input, held for a whole mode.** A gate sits at VIN while its source or drain sits at
   VSS, or the reverse. In lvlshift these are MP1, MP2, MN1 and MN2 (the up-shifter's 0/VIN latch),
   MNB and MPB (stage B's gate on N1, at VIN in run mode and whenever AOUT is low), MPA (AOUT at its
   low rail in cal), and MNU, MDN and MDP1 to MDP8 (VDD18 absent). In ea they are MPD and S3P (gates
   on CAL_HV in cal), S1, S2 and S3N. In fvf they are MCL, MPN, MPG, MNG1 and MNN (the clamp and its
   latch), and MP's Vds while the rail is parked at 0 V. These follow the input exactly, 5.50 V at
   5.5 V and 5.70 V at the ripple bench's peaks. They are the design's full-swing gate drive
   (switches, clamp and latch fully on or off from the input), so none of them can be limited
   cheaply. A gate drive clipped one Vt below VIN, or a second rail for the PMOS gates, would remove
   them, and both change the architecture. **As an operating condition, VIN must stay at or below
   5.5 V, ripple and transients included.** The ripple bench (0.2 V on 5.5 V) lies outside it.
2. **Edge transients beyond the input.** At each CAL edge the up-shifter's latch drives CAL_HV and
   CALB_HV so fast that the falling node couples the other below VSS by up to 0.54 V for about 2 ns
   (MP1 Vgs -6.04 V at DONE, 103.005 us, and MN1's Vgd -5.68 V at the same edge), until the
   junctions clamp it. When CAL falls, stage A's footer node NF is pushed to -0.35 V and floats
   there until AOUT rises (MNA Vds 5.92 V, about 100 ns). While VDD18 ramps with VIN present, the
   detector chain's gates lift D to 0.28 V above VIN (MNU, MDN 5.78 V, about 300 ns). These could be
   reduced inside lvlshift (more capacitance on CAL_HV and CALB_HV or weaker pull-downs, a larger
   CD), but none of these removes them at a 5.5 V input, and each costs up-shifter delay against the
   100 ns rows. lvlshift is not changed here, so these excursions stand as listed.
3. **fvf's clamp stack during the VIN ramp (MNG1 to MNG3, 6.5 to 9.8 V).** The two inner nodes of
   the three 0.42/20 NMOS in series float while NOB rises, and in the seq bench's VIN ramp from 0 V
   they reach 8.6 to 9.8 V within 0.1 us, while VIN, the highest supply, is at 2.5 V. At tt the peak
   does not move with a 1 ns time step or with Gear integration. Since an undriven node cannot rise
   above every voltage that couples into it, this is an artefact of the quasi-static charge model of
   long devices forming a channel between floating diffusions, not a stress that the circuit can
   apply. It is still listed, because the scan reports what the simulation shows.

You can rerun the scan on the final circuit with the same commands. It takes under a minute a run
on one ngspice thread, and it deletes its waveform file after each run unless you give `--keep`.

## The behavioural model

models/ilmfastrail.va is the whole regulator in Verilog-A, compiled by OpenVAF. It uses only
continuous-time constructs. Its inputs are CAL, the six trim bits and the input offset (a voltage
on the vos pin, in volts, taken as FB - VREF at balance with no correction). You get the offset
correction from the code as `(2 code - 63) trim_unit`, where `trim_unit = Iu/gm_in` is half a code
step.

| block | equations in the model |
|---|---|
| error amplifier | `i = i_up tanh(gm_in d / i_up)` for d > 0 (`i_down` for d < 0), `d = VREF + vos + (2 code - 63) trim_unit - V(INN)`; output conductance `g_out_vss`, supply transconductance `gm_vin`, soft clamps at `v_out_low` and `VIN - drop_out_high`, `c_vset` on VSET |
| cal and run | INN is FB in run and VREF in cal; S3 joins AOUT to VSET in run, Mpd pulls VSET down in cal |
| pass device MP | EKV law `I = 2 n beta Ut^2 ln^2(1 + exp((Vsg - Vt)/(2 n Ut)))`, times `1 + lambda_mp (Vsd - vsd_mp_fit)` |
| follower MC | the same law in Vsg = VOUT - VSET, capped smoothly at `i_mb` |
| node X | `i_mpl` in, `i_mb - I_MC` out, `g_x` to VIN, `c_x_vin` and `c_x_vout`, then Cf and RZ parallel CZ to VOUT |
| current limit | excess `I_MP/sense_ratio - i_threshold` (half the threshold below `v_foldback`), 16 times into X, 12 times out of VSET |
| divider | `r_top` with `c_top` across it, `r_bottom` with `c_fb` at FB |

The model bench (benches/model.py, command bench `model`) takes every parameter from block runs
at the same corner, through the netlists signoff hands it (extracted ea, schematic fvf, div and
lvlshift).

| parameter | block run |
|---|---|
| MP's law and `lambda_mp` | top level in run mode, operating points at 300 to 900 uA: Vsg, Id, gm, gds of MP, fitted |
| MC's law | 800 uA with IBIAS at 0.6 to 1.4 times its value: Vsg, Id, gm of MC, fitted |
| `i_mb`, `i_mpl`, `v_f` | MN's and MC's currents, the F node |
| `c_x_vin`, `c_x_vout` | MP's gate capacitances at 800 uA |
| `c_f`, `c_z`, `r_z`, `sense_ratio` | the devices' values at the corner, MP over MS |
| amplifier | ea with lvlshift, VSET held: gm_in and c_in at FB from AC, g_out and c_vset from AC on VSET, gm_vin from AC on VIN, i_up and i_down at FB = VREF -+ 0.3 V, trim_unit from codes 63 and 0, the output range from DC sweeps |
| divider | div alone: resistors from DC, c_top and c_fb from its transfer at 1 MHz |

The bench then runs the model and the transistors on the same load step (400 to 800 uA and back,
100 ns edges, 10 pF) and prints dev_err_pct, the larger relative error of the undershoot and the
overshoot.

### Agreement, attempt 1

This is the first recorded attempt at the model_agreement row. The run was `signoff sim
build/model.toml model --samples 0` on the extracted ea, and every corner met 20 %.

| corner | under, transistors / model (mV) | over, transistors / model (mV) | dev_err_pct |
|---|---|---|---|
| tt | 11.15 / 10.39 | 10.10 / 9.14 | 9.5 |
| ss_hot | 20.39 / 18.75 | 19.80 / 18.34 | 8.0 |
| ss_cold | 11.59 / 11.00 | 10.78 / 10.16 | 5.7 |
| ff_cold | 6.61 / 6.13 | 5.85 / 4.96 | 15.2 |

The model reads low on both edges at every corner. Node X carries only MP's gate capacitance in
the model, but the transistors add MPL's, MN's and MI's drains, MS's gate and RZ's body. The
deviation grows with C_X + Cf, so the model's is smaller. The error is largest at ff_cold, where
the deviation is smallest and the rail's own pole matters most.

### Second circuit fault

The fault mb_half_units (tests/faults/mb_half_units.patch) leaves MB with five of its ten bias
units. The undershoot at ss_hot rises from 20.4 mV to 82.0 mV (45.6 mV at tt), so deviation_under
fails (`signoff sim signoff/ldo.toml loadstep --corner ss_hot,tt` on a patched copy). The model
bench sees the slip in the figures it extracts (`signoff sim signoff/ldo.toml model --corner
tt,ss_hot` on the same copy).

| figure | tt, design | tt, fault | ss_hot, fault |
|---|---|---|---|
| i_mc_ua (MC's current) | 28.2 | 3.81 | 3.19 |
| gm_mc_us (MC's gm) | 232 | 61.5 | 42.2 |
| dev_err_pct | 9.5 | 9.5 | no value, MC's law fit fails near cut-off |

## Failures met, cause and fix

Each note below is a failure seen in a simulation or a test of this project, with its cause and the
fix that now stands in the sources. Figures are from the schematic unless a note names the extracted
ea.

### fvf (cells/fvf.spice)

1. **No model for a 40 um long NMOS.** The clamp's first weak sink, one nfet_g5v0d10v5 w=0.42 l=40,
   stopped ngspice with "could not find a valid modelname", because the kit's 5 V bins end at
   l = 20 um. Long devices are now series stacks of l = 20 um units.
2. **The clamp's control cost 4.3 uA.** The first clamp control, a PB copy pulling GCL up against an
   always-on sink of two 0.42/20 NMOS with their gates on VIN, drew 4.3 uA at tt and left MCL's Vsg
   at 0.23 V. An always-on sink at Vgs = VIN is strong whatever its length. The latch that replaced
   it (MPN and MNN on NOB, MPG and MNG on GCL) is flipped by the bias and draws no static current in
   either state (see Clamp).
3. **The weak pull-up alone could not hold MP off on a fast VIN ramp.** This case was raised on the
   plan. Cf ties X to VOUT, so a 30 nA pull-up lets VOUT reach about 4 V. The clamp MCL (w/l 2/0.5,
   on by default) now holds X at VIN from the first volt of the ramp until IBIAS flows. In the seq
   bench, cases 1 to 5 from all nodes discharged, the rail stays at or below 3.30 V (the sign-off
   run of signoff/ldo.toml, all corners).

### ea (cells/ea.spice)

4. **Offset moved 1.5 mV/V with VIN.** The NMOS cascode on the mirror's diode side had
   Vds = VIN - 1.6 V, and the kit's model gives it a drain-to-body impact-ionisation current (92 nA
   at 5.5 V, 3 nA at 4.5 V), which the mirror copies as signal. A second cascode MN5 on that side
   only brought the offset's move down to 0.04 mV/V (ea bench, 4.3 to 5.7 V).
5. **Trim step spread 0.50 to 0.61 mV over corners.** The replica pair's drains sat 0.3 V apart
   (MR1's on ND1's diode at 1.08 V, MR2's on NU at 0.76 V), which at l = 1 (V_A about 16 V) added
   about 8 % to dI, more when hot. PMOS cascodes on both replica drains fixed it, and the step now
   holds within the range given under Offset trim.
6. **Mismatch gave an offset sigma of 7 mV and a step sigma of 36 %.** With 5/1 input and replica
   devices (pfet_g5v0d10v5 Vt mismatch of 12 mV um per device in the kit) the replica's own offset
   adds straight to its 16.4 mV drive. In the whole bench one sample (seed 7) searched to code 0 and
   stayed 13.6 mV high at every corner. With input units of 10/2, a replica of 20/4, the folding
   sinks as series stacks (which had been the largest offset term as two plain units, 16 um2 at
   gm/ID about 8) and a replica mirror of 4/16, the offset sigma is 2.25 mV and the step sigma 11 %,
   every sample's correction lies inside the range with 10.5 mV to spare, and the trimmed output
   reads 3.2964 to 3.3013 V over 32 samples (the sign-off run).
7. **The block bench took 2 minutes under the sign-off's start-up file.** `ngbehavior=hsa` starts
   every .dc point with gmin stepping. A bench servo now finds each balance point in one operating
   point.
8. **Figures printed empty.** ngspice control vectors vanish with the plot that made them, so the
   results are kept in control variables.

### lvlshift (cells/lvlshift.spice)

9. **The VDD18-missing detector drew 0.99 uA** (four 0.42/20 PMOS in series, ff -40 C, 5.7 V, 1.62 V
   logic) against the cell's 1 uA budget, and 0.71 uA at ff_cold. With eight in series it draws
   0.49 uA at worst.
10. **56 uA of crowbar in cal** while AOUT sat at the trip, with the first stage at W/L 1/1. W/L
    0.5/2, the same gate area on AOUT, brought it to 7.7 to 31 uA, in cal only.
11. **CALB_HV rose to 2.5 V on a 100 ns VIN ramp with VDD18 absent**, which would close S1. The
    detector chain charges its node in about 1 us. A 50 fF MIM from VIN to that node keeps CALB_HV
    below 0.11 V on 100 ns to 10 us ramps.

### Logic and its interface (rtl/, tb/)

12. **The SAR searched the wrong way.** The whole bench at tt ended at code 63 and 3.3466 V, because
    the logic's rule assumed a DAC whose higher code moves AOUT down, while the ea's higher code
    raises AOUT. KEEP_IF = 0 is now the default in rtl/sar_trim.sv (keep the trial bit while AOUT
    stays low), and the co-simulation test deck's behavioural comparator has the ea's sign. The
    whole bench then found code 31, 3.2981 V.
13. **A d_cosim deck ran its transient twice.** ngspice -b runs the .tran card, and a .control `run`
    runs it again, and the second start of Icarus fails so that the instance comes up with no ports.
    Decks with the logic either have no .control `run`, or end their .control with `quit`
    (whole.sp).
14. **Two posedges from one edge.** An adc_bridge with in_low < in_high gives an unknown between
    them, and Icarus counts 0 -> x -> 1 as two rising edges. Both thresholds are now at vlogic/2.
15. **A bench runt looked like a re-arm.** An EN runt on the edge just before a real re-arm's first
    low sample made two consecutive low samples. The bench, not the logic, was at fault, and runts
    now go only where a high sample separates them from a re-arm.

### Benches and measurements

16. **The loop bench divided by zero** where the loop's input took no current (a stand-in amplifier
    with an ideal input, used while the ea was written), in Ti = ix/(1 - ix). The loop gain is now
    written without that division, T = (Tv ix - iy)/(Tv iy + ix + 2 iy).
17. **A rail that had not settled lost every figure of the whole bench.** The start-up measurement
    raised, and the post script's failure voided the run. t_start_us is now nan (judged unmeasured)
    with startup_settled = 0, and the other figures stand. A missing DONE or a window under 20 us
    still fails.
18. **i(ILOAD) is not a vector in ngspice**, because a current source's current is not saved. A 0 V
    source VLS in series with the load reads it for the start-up measurement.
19. **Sizing lookup failed on every nfet table with L >= 2 um**, because the model's gm/ID has a
    hump near threshold. The strong-inversion branch is now the trailing stretch on which gm/ID
    falls strictly.
20. **`make crossings` passed whatever the run said.** signoff sim's output went through a pipe into
    tee, whose exit status make saw. The log is now written first and the run's own status is
    returned, and the target shows that the tt-only row ea_current is held to the crossings too
    (doc/crossings.md).

### Overload, light load and the drawn amplifier (cells/fvf.spice, layout/ea.py)

21. **The loop bench read a 391 deg margin** (15 pF, no load). Above about 12 pF at no load the
    local return ratio at XG turns over and its phase rises through +180 deg with gain left, so the
    unwrapped phase at crossover reads +231 deg. The phase at crossover is now wrapped into (-360,
    0], and a closed-loop check (loadstep's ring figures after a 0 <-> 100 uA step at 5 and 15 pF)
    stands behind the margin.
22. **A short drew 33 to 44 mA whatever the limit did.** With F at about 1.1 V, MC's drain junction
    (F into its well on VOUT) was forward biased in a short and pulled X down like MC itself. MN's
    gate is now biased from one weak diode (w/l 1/4), so F sits at 0.36 to 0.54 V.
23. **A sense device feeding F doubled the load-step deviation** (52.0 / 50.8 mV at ss_hot). Its
    current grows with the load and took MC's share of MB's current (16 uA at 800 uA). The limit now
    uses a threshold on the sensed current, with gain only on the excess.
24. **A cascode on the sense device, gated by VSET, had a stuck state** with VSET at the input and
    no sense current, so nothing pulled VSET down. The sense device has no cascode and is l = 1.
25. **An NMOS diode from VSET to VOUT let VSET wind up to 4.76 V** in a 2.3 mA overload (tt),
    because body effect put its threshold near 1.7 V with VOUT at 3 V. A pull-down on VSET driven by
    the limit's excess current replaced it.
26. **A 1/0.5 sense device gave ratios of 61 to 107** against MP, with drain voltage and current. A
    1/1 sense device and a current threshold keep the ratio (230 regulated, 310 in a short) inside
    the sizing.
27. **The zero resistor alone cut the 5 pF, 800 uA local margin to 44.1 deg** (4 kOhm, ff_cold),
    through its pole with X's capacitance. CZ (0.4 pF) now bypasses RZ above about 90 MHz.
28. **AOUT's time constant missed 13 us once ea was drawn** (15.0 us at tt, 13.17 us at ss_hot
    against that run's own bound of 13.23 us, extracted ea, `signoff sim signoff/ldo.toml ea`). The
    cause was 8.2 fF of drawn AOUT wiring beside VSET's riser and between the LM and PC lines. AOUT
    is now one short column left of the cascode and mirror (MP6's halves on a shared drain, S3
    beside MN4, the port at the cell's edge) with 5.0 fF of coupling, and the level shifter's MPA
    and MNA are 0.42/1 (3.9 to 4.9 fF at the trip, Miller part included, against 8.8 to 12.0 fF at
    0.5/2). The shorter channel also lowers the stage's gain. The crowbar current at the trip in cal
    rises to 14 to 45 uA (8 to 28 uA at 0.5/2, in the ea bench's operating point), and it flows only
    while AOUT crosses the trip in cal.
29. **The operating point needs ngspice's transient fallback at ss_cold** (loop at 800 uA,
    untrimmed, ripple and line, the sign-off run). gmin and source stepping fail, which they did not
    with the first fvf. The state that the transient finds is the regulating one. The loop bench at
    800 uA reads DC loop gains of 77.3 dB (global) and 71.4 dB (local) and margins within 0.2 deg of
    the 400 uA run, whose operating point converges directly. The cause is not isolated yet (the new
    current-limit mirror idles its diode nodes near zero current), so the note stands open.

### Model (models/ilmfastrail.va, benches/model.py)

30. **MP's law missed its points by 5.8 %** when fitted over 200 to 1000 uA, because the mobility
    falls at the high end. The fit now takes 300 to 900 uA, and it fails the bench above 8 %.
31. **The amplifier's extraction deck took 8.5 minutes** at tt. Its DC sweeps of VSET in 5 mV steps
    needed dynamic gmin stepping at every point. The sweeps now step 50 mV, and the deck takes 12 s.
32. **A `>` in an ngspice control line is an output redirect**, so the residual deck's SAR
    decisions failed with "ambiguous output redirect". The comparisons use `gt`.

### Supervisor, soft start and power good (cells/supervisor.spice, cells/softstart.spice, rtl/ctrl.sv)

- **PORB rose while IBIAS came up with VDD18.** At ss_hot PORB rose at VDD18 = 0.65 V, because the
  NOR's "not ready" input was a current-loaded node that sits at 0 V until the bias settles. Fix:
  the NOR takes DLH, a VIN-side inverter of the delay node, which is low by default.
- **Outputs read good at VIN under 1 V.** On a 1 us VIN ramp VINOK rose at VIN = 0.9 V, because the
  VIN-side "not good" nodes can't be high on so low a supply. Fix: ABS senses VIN on the lockout's
  tap, so it holds every output low until VIN is near 3 V.
- **PORB pulsed on a fast VDD18 ramp with VIN absent.** In seq cases 4, 5 and 17 PORB reached
  1.28 V at VDD18 = 1.46 V and the logic saw a PORB edge at VDD18 = 1.33 V and VREF = 0.88 V,
  because ABS's 0.1 uA pull-up lags a 1 us ramp. Fix: CAB, 50 fF from VDD18 to ABS.
- **The soft start was too slow.** With C_SS at 2.2 pF, DONE to settled was 17.5 us at ss_hot,
  close to the 20 us limit. Fix: 1.7 pF, so tt sits near 8.8 us inside a 2.1:1 corner spread.
- **Double injection reads 0 at softstart's VSET port.** softstart senses and sinks on one port,
  so both sides of the probe are one-ports and the current ratio is the reciprocal of the voltage
  ratio. Fix: the clamp's margin uses the voltage ratio, which is the exact loop gain there.
- **The clamp sat 23 to 39 mV off the ramp.** The pair's two drains saw different voltages. Fix: a
  matching diode on the VSET-side drain and a 20-unit sink, leaving -31 to +14 mV over the corners.
- **The rail jumped when turned off.** A W/L 4 off clamp kicked X and lifted the rail 48 mV. Fix:
  W/L 2 (28 mV).
- **The rail stayed up after a fast VIN ramp.** X lags VIN by a threshold until the clamps conduct,
  so MP charged the rail to 0.83 V (tt) and the divider needed 15 us to empty it. Fix: XMDIS on
  CAL_HV; the rail before DONE is then under 0.5 mV.
- **The co-simulated logic stayed unknown under a PORB low from time 0.** Icarus sees no falling
  edge, so the flops waited for the first clock edge. Fix: the wrapper applies PORB's reset at 1 ns.
- **A second transient in one deck stops the co-simulation.** Icarus reports "This VVP simulation
  has already run". Fix: the short bench reads the 1.2 mA load in the same run, after the short.
- **The synthesis front end refused a combined reset.** `if (!rst_n || arm)` in a process with an
  asynchronous reset can't be matched to its event list. Fix: the reset and the re-arm are separate
  branches.
- **CAL would have fallen a period after DONE.** Fix: sar_trim exports `last`, and the run flop
  takes DONE's next value.
