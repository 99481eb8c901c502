# Overload, light load and rail capacitance

The pass stage (cells/fvf.spice) has three parts for overload and light load, and the error
amplifier has none:

- a current limit that senses MP's current and, above a threshold, lifts MP's gate X
- an anti-windup pull-down that holds VSET near VSS while the limit acts
- a resistor RZ, bypassed by a small capacitor CZ, in series with Cf, which keeps the local loop's
  phase margin at no load and over a range of rail capacitance

MN's gate bias is also lowered, so that node F stays under VOUT + 0.5 V in a short. No port changes,
and the top level (cells/ilmfastrail.spice) is untouched.

Every figure in this document is from the schematic (all blocks as transistors with junction areas
and estimated wire loads, ea not yet drawn), nominal devices unless stated. Runs named "signoff sim"
are `signoff sim signoff/ldo.toml BENCH --corner ... --samples 0` on the prototype circuit. Runs named
"exploration" used benches that are not kept in the tree, and say so.

## Normal operation

Below the current limit's threshold the new devices carry no signal current. The sense device's
own current flows to VSS through the threshold sinks, and the pull-down on VSET and the injection into
X are off. MC keeps its share of MB's current (28.1 to 28.6 uA from no load to 1.7 mA at tt,
exploration operating points), so VOUT = VSET + Vsg(MC) and the load-step response are as before.

The whole bench at tt reads iq_ua = 106.6 uA (104.0 uA before), inside the 110 uA design target and
the 130 uA limit. The rise is the sense current (about I_MP / 230, 3.7 uA at 800 uA) less about 1 uA
of MB's current, which now runs at a lower drain voltage.

## Current limit

| device | size | role |
|---|---|---|
| MS | pfet w/l 1/1, gate X, source VIN | senses MP's current, I_MS = I_MP / N |
| MT1, MT3 | NB units (w/l 4/2) | threshold sinks at SENSE, one IBIAS each |
| MT2 | nfet w/l 1/0.5, gate VOUT | switches MT3 off once VOUT falls under about 1 V (foldback) |
| MA | nfet diode w/l 1/2 at SENSE | takes the excess e = I_MS - I_T |
| MA1, MA2 | NB units, gate SENSE | copy 8 e into the PMOS diode MY (w/l 4/2) |
| MI1, MI2 | copies of MY, drains on X | inject 16 e into X |

The sense ratio N depends on MS's drain voltage, because MP has a short channel (l = 0.5 um) and MS a
longer one. With VOUT regulated, MS's drain sits near VSS and N is about 230. In a short, MS and MP
both see nearly the full input and N is about 310.

While I_MS is below the threshold I_T, MT1 and MT3 sit in triode and MA is off, so the limit is sharp.
Above it, the injection 16 e lifts X against MN. In a short MC is off, MN carries all of MB's current,
and X settles where the injection balances it:

    16 e = I_MB - I_MPL = 6 IBIAS,   so   e = 0.375 IBIAS
    I_lim(short) = N_short (IBIAS + 0.375 IBIAS) = 1.375 N_short IBIAS   (tt: 310 x 6.9 uA = 2.1 mA)

With VOUT above about 1 V, I_T = 2 IBIAS, and the limit's knee (the load at which VOUT has fallen
by 25 mV) lies near N x 2 IBIAS. Both forms scale with IBIAS, so the slow corners (4 uA) set the
knee's margin over 1.2 mA and the fast corner (6 uA) sets the short current.

| corner | knee, VOUT - 25 mV (exploration DC sweep) | VOUT at 1.2 mA (short, run 2) | VIN current in the short |
|---|---|---|---|
| tt | 2.04 mA | 3.2996 V | 2.22 mA |
| ss_hot | 1.61 mA | 3.2997 V | 1.68 mA |
| ss_cold | 1.51 mA | 3.2997 V | 1.69 mA |
| ff_cold | 2.59 mA | 3.2994 V | 2.90 mA |

Between the knee and a short, the VIN current is largest near VOUT = 1.2 V, 3.92 mA at ff_cold through
400 Ohm (exploration run of the short bench with other resistances). Over 8 mismatch samples
(exploration row with samples on the short bench) the short current spans 1.91 to 2.32 mA at tt and
2.49 to 3.03 mA at ff_cold, and 1.45 to 1.75 mA at ss_hot.

The limit loop (X, MS, MA, MY, MI back to X) has one high-impedance node, X, with Cf and C_X on it.
SENSE and LIMIT are diode nodes, so the loop is stable without compensation of its own. The short
bench's VIN current stays within 1 uA while the limit holds.

### Ideas that were tried and dropped

- A sense PMOS whose drain feeds F, taking over MC's share of MB's current. Its current grows with
  the load, so MC's current fell to 16 uA at 800 uA (tt) and the ss_hot load-step deviation rose to
  52.0 / 50.8 mV (exploration, signoff sim loadstep on that prototype). In a short at tt it also let
  8.9 mA through (exploration operating point), because F sat at 1.1 V.
- Node F at 1.1 V, as the first circuit had it. In a short, MC's drain junction (F into MC's well on
  VOUT) is forward biased and behaves like MC itself, so the local loop keeps pulling X down whatever
  the limit does. MN's gate is now biased from one weak diode (w/l 1/4 at 5 uA), which puts F at
  0.36 V (ss_cold) to 0.54 V (ss_hot).
- A cascode on the sense device with its gate on VSET, to copy MP's drain voltage. The operating point
  of a short found a state with VSET at the input, the cascode off and no sense current, so nothing
  ever pulled VSET down.
- An NMOS diode from VSET to VOUT as the bound. With its body on VSS its threshold at VOUT = 3 V is
  about 1.7 V, so at a 2.3 mA overload VSET reached 4.76 V with VOUT at 3.07 V (exploration DC sweep, tt),
  so the rail would jump toward VIN when the overload ends.

## Anti-windup on VSET

MW1 to MW3 (three NB units, gate SENSE) sink 12 e from VSET. In a short this is 4.5 IBIAS, more than
the amplifier's largest output current (its 2 IBIAS tail), so VSET is pulled to 0.07 to 0.10 V. In
an overload that leaves VOUT up, VSET settles where 12 e equals the amplifier's output current, so MC
stays in control and the output follows the limit smoothly. When the overload ends, the amplifier
raises VSET from where it was held, as in a start-up from the parked rail, and the rail does not
overshoot.

The pull-down acts only through the excess e. The parked rail of calibration (VSET held at 0 V by Mpd)
and every load inside the range leave it off.

## Light load and rail capacitance

With the loop broken at MP's gate, the local loop above its low-frequency poles is

    T(s) ~ gm_MP (gm_MC + s Cf) / (s^2 (CL (C_X + Cf) + C_X Cf))

so it crosses over near gm_MP / CL, and its phase margin is roughly atan(f_c / f_z) with the zero at
f_z = gm_MC / (2 pi Cf), about 17 MHz at tt. At no load MP carries only MC's and the divider's 40 uA,
gm_MP is 0.62 mS, and f_c (13 MHz at 10 pF) falls under the zero, which leaves 39 deg. A larger rail capacitance
lowers f_c further (31 deg at 15 pF, tt).

RZ (res_high_po, w/l 1/12.7, 4.5 kOhm) in series with Cf changes the loop to

    zero at  gm_MC / (2 pi Cf (1 + gm_MC RZ)),   high-frequency gain  gm_MP (1 + gm_MC RZ) / (s CL)

With gm_MC = 0.24 mS, 1 + gm_MC RZ is about 2, so the zero halves and the crossover doubles. The
price is a pole at 1 / (2 pi RZ C_X), which would cut into the margin where the crossover is
highest (800 uA, 5 pF). CZ (MIM 14 x 14 um, 0.4 pF) bypasses RZ above 1 / (2 pi RZ CZ) = 88 MHz. In
exploration sweeps with an ideal resistor, RZ = 3 kOhm left 45.0 deg at ss_hot, 15 pF, no load, and
RZ = 4 kOhm without CZ left 44.1 deg at ff_cold, 5 pF, 800 uA. Cf stays at 33.5 x 33.5 um, because a larger
Cf also lifts the light-load margin but raised the ss_hot overshoot above its earlier 20.5 mV.

The stated rail capacitance is **5 to 15 pF**. Over it, at loads of 0, 10 uA, 100 uA, 400 uA and
800 uA and at every corner, both margins hold 45 deg:

| corner | pm_local, worst (load, rail) | pm_global, worst |
|---|---|---|
| tt | 51.4 deg (0, 15 pF) | 83.8 deg |
| ss_hot | 51.0 deg (0, 15 pF) | 84.2 deg |
| ss_cold | 54.1 deg (0, 15 pF) | 84.3 deg |
| ff_cold | 50.6 deg (0, 15 pF) | 83.4 deg |

(signoff sim loop, the rows pm_global_rail and pm_local_rail.) Outside the range, 3 pF still gives
55.3 deg or more, and 20 pF gives 45.6 deg at ff_cold with no load, which leaves no margin. At the
crossings of the ranges (make crossings' corners, exploration) the worst pm_local is 47.4 deg
(ff_hot_lowv, 15 pF, no load). A 0 to 100 uA step on 15 pF settles without ringing at ss_hot and
ff_cold (exploration run).

At 400 and 800 uA on 10 pF the local margin is lower than before, 53.3 deg at worst (ff_cold, 800 uA)
against 69.0 deg, because RZ raises the crossover there too.

## Cases

### 100 ns load step (signoff sim loadstep)

| corner | under / over, 10 pF | before | under / over, 5 pF | under / over, 15 pF | settling, rise / fall |
|---|---|---|---|---|---|
| tt | 10.9 / 9.9 mV | 14.4 / 11.6 mV | 11.0 / 9.7 mV | 11.0 / 10.0 mV | 0.013 / 0.012 mV |
| ss_hot | 20.0 / 19.2 mV | 23.9 / 20.5 mV | 19.7 / 19.0 mV | 20.1 / 19.2 mV | 0.17 / 0.16 mV |
| ss_cold | 11.3 / 10.4 mV | 14.4 / 11.6 mV | 11.0 / 10.4 mV | 11.4 / 10.4 mV | 0.034 / 0.033 mV |
| ff_cold | 6.4 / 5.6 mV | 7.9 / 6.4 mV | 6.3 / 5.6 mV | 6.6 / 5.6 mV | 0.0003 / 0.0003 mV |

The higher local crossover lowers the deviation at every corner. The settling figures at ss_hot rose
from 0.16 / 0.15 mV to 0.17 / 0.16 mV.

### Calibration's parked rail and start-up into a load

This section describes the circuit before the supervisor. The rail is now off during calibration
(the off clamp holds X at VIN and the discharge device empties the rail), and it starts from the
FVF's floor under the soft start.

While the logic calibrates, Mpd holds VSET at 0 V and VOUT parks at Vsg(MC). The sense current is
far under its threshold there, so the pull-down and the injection stay off. In a variant of the whole
bench with 800 uA drawn from power-up (exploration, not kept), VSET stayed under 0.3 uV while parked,
and then:

| corner | parked VOUT | start-up time after DONE | peak | largest VIN current in start-up |
|---|---|---|---|---|
| tt | 1.247 V | 1.09 us | 3.298 V | 1.03 mA |
| ss_hot | 1.132 V | 1.65 us | 3.298 V | 0.96 mA |
| ss_cold | 1.359 V | 1.42 us | 3.298 V | 0.98 mA |
| ff_cold | 1.311 V | 0.76 us | 3.298 V | 1.13 mA |

The whole bench itself (no load until after start-up) still finds code 31 in 78.0 us at every corner,
starts in 0.75 to 1.64 us, and peaks at 3.298 V (signoff sim whole). The seq bench's five sequences
peak at 3.299 V at every corner (signoff sim seq).

Note that the foldback lowers the limit while VOUT is under about 1 V, which is where a power-up
starts. A resistive load is harmless, since its current falls with VOUT. A constant-current load
above the folded limit holds the rail down at power-up. The lowest folded limit is at ss_cold, about
1.3 mA with mismatch (the short current of the worst of 8 samples, 1.39 mA). At ss_cold a 1.6 mA
constant-current load from power-up held the rail at 0.20 V, while at ss_hot it started in 1.64 us
(a start-up bench not kept in the tree). Any constant-current load present at power-up must stay
under 1.3 mA, which the 800 uA maximum load meets. If you connect a
constant-current load at power-up, keep it under that bound.

### A short at each corner (signoff sim short)

The short bench (benches/short.sp) holds 800 uA throughout and closes a 10 Ohm short from VOUT to VSS
for 20 us through a switch whose resistance falls on a log scale over a 10 ns control edge. The VIN
current figure starts 2 us after the short begins. In the first nanoseconds the rail falls in well
under 1 ns, Cf drags X down with it, and MP passes 20 to 28 mA until the injection has lifted X again.
That peak is printed (i_short_peak_ma) but not held to the row.

| corner | VIN current in the short | before | peak in the first 2 us | VSET in the short | peak after release | before | back to 3.275 V |
|---|---|---|---|---|---|---|---|
| tt | 2.22 mA | 32.7 mA | 23.8 mA | 0.090 V | 3.2996 V | 4.957 V | 1.08 us |
| ss_hot | 1.68 mA | 22.7 mA | 19.5 mA | 0.101 V | 3.2997 V | 4.440 V | 1.63 us |
| ss_cold | 1.69 mA | 28.3 mA | 24.6 mA | 0.068 V | 3.2997 V | 4.461 V | 1.40 us |
| ff_cold | 2.90 mA | 43.9 mA | 27.7 mA | 0.083 V | 3.2994 V | 5.467 V | 0.75 us |

The "before" columns are the same bench on the first circuit. At the five crossings of the ranges
(exploration) the short current is 1.69 to 2.90 mA and the peak after release at most 3.2998 V.

## Rows

The project's own rows stand in signoff/ldo.toml under "overload, light load, rail capacitance":

| row | figure | limit | worst figure |
|---|---|---|---|
| short_current | short.i_short_ma | <= 5 mA | 2.90 mA, ff_cold |
| short_release_peak | short.peak_after_v | <= 3.6 V | 3.2997 V, ss_hot |
| limit_clear | short.vout_1m2_v | 3.30 V +- 25 mV | 3.2994 V, ff_cold |
| pm_global_rail | loop.pm_global_deg, 0 to 800 uA, 5, 10, 15 pF | >= 45 deg | 83.4 deg, ff_cold |
| pm_local_rail | loop.pm_local_deg, 0 to 800 uA, 5, 10, 15 pF | >= 45 deg | 50.6 deg, ff_cold, 15 pF, no load |
| deviation_under_rail, deviation_over_rail | loadstep at 5 and 15 pF | <= 80 mV | 20.1 / 19.2 mV, ss_hot, 15 pF |
| settle_rise_rail, settle_fall_rail | loadstep at 5 and 15 pF | <= 5 mV | 0.17 / 0.16 mV, ss_hot |

The benches take the rail capacitance as the parameter cl (10 pF unless set). The loop bench now
wraps the phase at crossover into (-360, 0] deg before it forms the margin. Above about 12 pF at no
load the local return ratio at XG turns over, and its phase rises through +180 deg near 3 MHz with
26 dB of gain left (ff_cold, 15 pF), so the local loop is conditionally stable there and the raw
phase at crossover reads +231 deg. The wrapped margin is right at crossover, but it can't show an
encirclement. The closed loop is therefore checked as well. The loadstep bench steps 0 to 100 uA on
5 and 15 pF at every corner and prints the peak-to-peak ringing over the last 5 us of each level
(rows light_step_ring_hi and light_step_ring_lo, at most 1 mV).

## Not done

- The figures are from the schematic with the schematic ea. The rows that the specification judges
  with the extracted amplifier wait for the drawn ea.
- The rows above run on nominal devices. Mismatch was looked at only in the exploration run quoted
  above (8 samples at tt, ss_hot and ff_cold).
- The start-up into a load and the soft-overload figures come from benches that are not kept.
