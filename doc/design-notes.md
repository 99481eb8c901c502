# Design notes: failures met, cause and fix

Each entry is a failure seen in a simulation or a test of this project, with its cause and the fix
that now stands in the sources. Figures are from the schematic unless a note names the extracted ea.

## fvf (cells/fvf.spice)
1. **No model for a 40 um long NMOS.** The clamp's first weak sink, one nfet_g5v0d10v5 w=0.42 l=40,
   stopped ngspice with "could not find a valid modelname". Cause: the kit's 5 V bins end at l = 20 um.
   Fix: long devices are series stacks of l = 20 um units.
2. **The clamp's control cost 4.3 uA.** The first clamp control (a PB copy pulling GCL up against an
   always-on sink of two 0.42/20 NMOS with their gates on VIN) drew 4.3 uA at tt and left MCL's Vsg at
   0.23 V. Cause: an always-on sink at Vgs = VIN is strong whatever its length. Fix: a latch (MPN/MNN on
   NOB, MPG/MNG on GCL) that the bias flips and that draws no static current in either state: with
   no bias GCL = VSS (clamp on), with bias GCL = VIN and NOB = VSS (clamp off).
3. **The weak pull-up alone could not hold MP off on a fast VIN ramp** (a case raised on the plan: Cf
   ties X to VOUT, so a 30 nA pull-up lets VOUT reach about 4 V). Fix: the clamp MCL (w/l 2/0.5, on by
   default) holds X at VIN from the first volt of the ramp until IBIAS flows; seq bench, cases 1 to 5,
   from all nodes discharged: the rail stays at or below 3.30 V (the sign-off run of signoff/ldo.toml, all corners).

## ea (cells/ea.spice)
4. **Offset moved 1.5 mV/V with VIN.** The NMOS cascode on the mirror's diode side had Vds = VIN - 1.6 V;
   the kit's model gives it a drain-to-body impact-ionisation current (92 nA at 5.5 V), which the mirror
   copies as signal. Fix: a second cascode MN5 on that side only: 0.04 mV/V.
5. **Trim step spread 0.50 to 0.61 mV over corners.** The replica pair's drains sat 0.3 V apart, which
   distorted the difference current. Fix: PMOS cascodes on both replica drains: 0.522 to 0.537 mV.
6. **Mismatch: offset sigma 7 mV, step sigma 36 %.** With 5/1 input and replica devices (pfet_g5v0d10v5
   Vt mismatch 12 mV um per device in the kit) the replica's own offset adds straight to its 16.4 mV
   drive; in the whole bench one sample (seed 7) searched to code 0 and stayed 13.6 mV high at every
   corner. Fix: input units 10/2, replica 20/4, folding sinks as series stacks, replica mirror 4/16:
   offset sigma 2.25 mV, step sigma 11 %, every sample's correction inside the range with 10.5 mV to
   spare; trimmed output 3.2964 to 3.3013 V over 32 samples (the sign-off run).
7. **The block bench took 2 minutes under the sign-off's start-up file.** `ngbehavior=hsa` starts every
   .dc point with gmin stepping. Fix: a bench servo finds each balance point in one operating point.
8. **Figures printed empty.** ngspice control vectors vanish with the plot that made them. Fix: results
   kept in control variables.

## lvlshift (cells/lvlshift.spice)
9. **The VDD18-missing detector drew 0.99 uA** (four 0.42/20 PMOS in series, ff -40 C, 5.7 V, 1.62 V
   logic) against the cell's 1 uA budget. Fix: eight in series, 0.49 uA at worst.
10. **56 uA of crowbar in cal** while AOUT sat at the trip (first stage at W/L 1/1). Fix: W/L 0.5/2, the
    same gate area on AOUT: 7.7 to 31 uA, in cal only.
11. **CALB_HV rose to 2.5 V on a 100 ns VIN ramp with VDD18 absent** (S1 would close): the detector chain
    charges its node in about 1 us. Fix: a 50 fF MIM from VIN to that node: below 0.11 V on 100 ns to 10 us
    ramps.

## Logic and its interface (rtl/, tb/)
12. **The SAR searched the wrong way.** The whole bench at tt ended at code 63 and 3.3466 V: the logic's
    rule assumed a DAC whose higher code moves AOUT down; the ea's higher code raises AOUT. Fix: KEEP_IF = 0
    is the default in rtl/sar_trim.sv (keep the trial bit while AOUT stays low); the co-simulation test
    deck's behavioural comparator now has the ea's sign. The whole bench then found code 31, 3.2981 V.
13. **A d_cosim deck ran its transient twice** (ngspice -b runs the .tran card, and a .control `run`
    again); the second start of Icarus fails and the instance comes up with no ports. Fix: decks with
    the logic either have no .control `run`, or end their .control with `quit` (whole.sp).
14. **Two posedges from one edge.** An adc_bridge with in_low < in_high gives an unknown between them, and
    Icarus counts 0 -> x -> 1 as two rising edges. Fix: both thresholds at vlogic/2.
15. **A bench runt looked like a re-arm.** An EN runt on the edge just before a real re-arm's first low
    sample made two consecutive low samples. Cause: the bench, not the logic. Fix: runts only where a
    high sample separates them from a re-arm.

## Benches and measurements
16. **The loop bench divided by zero** where the loop's input took no current (a stand-in amplifier with
    an ideal input, used while the ea was written): Ti = ix/(1 - ix). Fix: the loop gain written without
    that division, T = (Tv ix - iy)/(Tv iy + ix + 2 iy).
17. **A rail that had not settled lost every figure of the whole bench**: the start-up measurement raised,
    and the post script's failure voided the run. Fix: t_start_us is nan (judged unmeasured) with
    startup_settled = 0, and the other figures stand; a missing DONE or a window under 20 us still fails.
18. **i(ILOAD) is not a vector in ngspice** (a current source's current is not saved). Fix: a 0 V source
    VLS in series with the load reads it for the start-up measurement.
19. **Sizing lookup failed on every nfet table with L >= 2 um**: the model's gm/ID has a hump near
    threshold. Fix: the strong-inversion branch is the trailing stretch on which gm/ID falls strictly.
20. **`make crossings` passed whatever the run said**: signoff sim's output went through a pipe into tee,
    whose exit status make saw. Fix: the log is written first and the run's own status is returned;
    the target now shows that the tt-only row ea_current is held to the crossings too (doc/crossings.md).

## Overload, light load and the drawn amplifier (cells/fvf.spice, layout/ea.py)
21. **The loop bench read a 391 deg margin** (15 pF, no load). Cause: above about 12 pF at no load the
    local return ratio at XG turns over and its phase rises through +180 deg with gain left, so the
    unwrapped phase at crossover reads +231 deg. Fix: the phase at crossover is wrapped into
    (-360, 0], and a closed-loop check (loadstep's ring figures after a 0 <-> 100 uA step at 5 and
    15 pF) stands behind the margin.
22. **A short drew 33 to 44 mA whatever the limit did.** Cause: with F at about 1.1 V, MC's drain
    junction (F into its well on VOUT) was forward biased in a short and pulled X down like MC itself.
    Fix: MN's gate biased from one weak diode (w/l 1/4), so F sits at 0.36 to 0.54 V.
23. **A sense device feeding F doubled the load-step deviation** (52.0 / 50.8 mV at ss_hot). Cause:
    its current grows with the load and took MC's share of MB's current (16 uA at 800 uA). Fix: a
    threshold on the sensed current, and gain only on the excess.
24. **A cascode on the sense device, gated by VSET, had a stuck state** with VSET at the input and no
    sense current, so nothing pulled VSET down. Fix: no cascode; the sense device is l = 1.
25. **An NMOS diode from VSET to VOUT let VSET wind up to 4.76 V** in a 2.3 mA overload (tt). Cause:
    body effect put its threshold near 1.7 V with VOUT at 3 V. Fix: a pull-down on VSET driven by the
    limit's excess current.
26. **A 1/0.5 sense device gave ratios of 61 to 107** against MP, with drain voltage and current.
    Fix: a 1/1 sense device and a current threshold, with the ratio (230 regulated, 310 in a short)
    inside the sizing.
27. **The zero resistor alone cut the 5 pF, 800 uA local margin to 44.1 deg** (4 kOhm, ff_cold).
    Cause: its pole with X's capacitance. Fix: CZ (0.4 pF) bypasses RZ above about 90 MHz.
28. **AOUT's time constant missed 13 us once ea was drawn** (15.0 us at tt, 13.17 us at ss_hot against
    that run's own bound of 13.23 us; extracted ea, `signoff sim signoff/ldo.toml ea`). Cause: 8.2 fF
    of drawn AOUT wiring beside VSET's riser and between the LM and PC lines. Fix: AOUT is one short
    column left of the cascode and mirror (MP6's halves on a shared drain, S3 beside MN4, the port at
    the cell's edge), 5.0 fF of coupling, and the level shifter's MPA and MNA at 0.42/1 (3.9 to 4.9 fF
    at the trip, Miller part included). The crowbar current at the trip in cal rises to 14 to 45 uA
    (it flows only while AOUT crosses the trip in cal).
29. **The operating point needs ngspice's transient fallback at ss_cold** (loop at 800 uA, untrimmed,
    ripple and line, the sign-off run): gmin and source stepping fail, which they did not with the
    first fvf. The state that the transient finds is the regulating one. The loop bench at 800 uA reads
    DC loop gains of 77.3 dB (global) and 71.4 dB (local) and margins within 0.2 deg of the 400 uA run,
    whose operating point converges directly. The cause is not isolated yet (the new current-limit
    mirror idles its diode nodes near zero current), so the note stands open.

## Logic woken in a set state (seq cases 6 to 15)

The logic has no reset pin and no initial values, so silicon can wake it in any state, for example
with DONE = 1 and code 111111 (the highest rail) or DONE = 1 and code 000000. The seq bench
(benches/seq.sp) runs each of its five power sequences three times: with the logic starting with no
initial value, as in every other bench (cases 1 to 5), woken with DONE = 1 and code 111111 (6 to
10) and woken with DONE = 1 and code 000000 (11 to 15), both EN samples high. The woken state is a
bench-only preload. The co-simulation wrapper (rtl/sar_trim_cosim.sv) has wake pins that put u_sar
in that state at 1 ns, rtl/sar_trim_io.spice ties them low for every other bench, and
rtl/sar_trim.sv, the only file that the Icarus bench and the flow read, is unchanged.

Highest output (peak_v, V) from `signoff sim signoff/ldo.toml seq --corner CORNER --samples 0` on
the schematic; cases 1 to 5 were run at tt and ff_cold only, and the row seq_peak (at most 3.6 V)
now lists all fifteen:

| case | sequence | logic at power-up | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|---|---|
| 1 | VIN first (1 us), EN low | no initial value | 3.2990 | | | 3.2988 |
| 2 | VIN first (10 us), EN high | no initial value | 3.2989 | | | 3.2987 |
| 3 | VIN first (100 us), EN low | no initial value | 3.2990 | | | 3.2988 |
| 4 | VDD18, IBIAS first, EN low | no initial value | 1.2977 | | | 1.3545 |
| 5 | VDD18, IBIAS first, EN high | no initial value | 3.2989 | | | 3.2987 |
| 6 | as 1 | DONE, 111111 | 3.3450 | 3.3443 | 3.3448 | 3.3448 |
| 7 | as 2 | DONE, 111111 | 3.3449 | 3.3443 | 3.3448 | 3.3447 |
| 8 | as 3 | DONE, 111111 | 3.3450 | 3.3443 | 3.3448 | 3.3448 |
| 9 | as 4 | DONE, 111111 | 1.2977 | 1.2152 | 1.3971 | 1.3546 |
| 10 | as 5 | DONE, 111111 | 3.3449 | 3.3443 | 3.3448 | 3.3447 |
| 11 | as 1 | DONE, 000000 | 3.3013 | 3.2983 | 3.3018 | 3.3016 |
| 12 | as 2 | DONE, 000000 | 3.3013 | 3.2983 | 3.3018 | 3.3016 |
| 13 | as 3 | DONE, 000000 | 3.3013 | 3.2983 | 3.3018 | 3.3016 |
| 14 | as 4 | DONE, 000000 | 1.2977 | 1.2152 | 1.3971 | 1.3545 |
| 15 | as 5 | DONE, 000000 | 3.3013 | 3.2981 | 3.3018 | 3.3016 |

With VIN first and EN low, the woken code drives the rail from the moment VDD18 is valid until the
logic resets at its third rising CLK edge (123 us), and the rail then parks. With EN high the logic
keeps the woken code, so the rail stays at 3.345 V (111111) or 3.253 V (000000), which is the
stated limit of EN rising before the supplies are valid. With VDD18 and IBIAS first and EN low, the
reset comes before VIN and the rail never leaves the parked level. For code 000000 the peak is the
start-up overshoot as the rail leaves the parked level (3.301 V at 102.8 us at tt), not its final
level.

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
AOUT gives R (|Z| at 10 Hz) and tau (from the 3 dB frequency). The change of the servo current for
one code step, times R, gives V_step, and codes 000000 and 111111 with the servo off give the rails.
Z(f) is a single pole: at tt, Im(1/Z)/w reads 28.2 fF at both 100 kHz and 1 MHz.

Figures from `signoff sim signoff/ldo.toml ea --corner CORNER` on the schematic, nominal devices
(aout_r_gohm, aout_c_ff, aout_tau_us, aout_trip_v, aout_swing_v, aout_step_v, aout_tau_max_us):

| corner | R (GOhm) | C (fF) | tau (us) | trip (V) | dV (V) | V_step (V) | bound (us) | x_err (steps) |
|---|---|---|---|---|---|---|---|---|
| tt | 0.405 | 28.2 | 11.4 | 2.07 | 2.73 | 13.6 | 16.7 | 0.15 |
| ss_hot | 0.355 | 28.3 | 10.0 | 1.93 | 2.36 | 8.41 | 13.2 | 0.17 |
| ss_cold | 0.329 | 31.2 | 10.3 | 1.86 | 2.50 | 10.3 | 14.5 | 0.15 |
| ff_cold | 0.346 | 27.8 | 9.6 | 2.23 | 3.07 | 15.4 | 16.9 | 0.11 |

Row ea_aout_tau holds tau to 13 us at every corner, the smallest of the four bounds (ss_hot)
rounded down. A lower R lowers tau and V_step together and keeps the condition, but capacitance
added to AOUT raises tau alone. The table above is the schematic with the first level shifter input
(MPA and MNA 0.5/2). Once ea was drawn the row failed (design note 28), and the fix brought AOUT to
26.4 to 27.6 fF on the extracted ea (`signoff sim signoff/ldo.toml ea`, four corners, 8 samples):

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

## Device stress

Every MOS device here is a 5 V device (nfet_g5v0d10v5, pfet_g5v0d10v5), held to 5.5 V on every
terminal pair. The scan `python3 benches/stress.py RUN_FOLDER ...` reruns each run folder's deck
(build/signoff/ldo.sim.BENCH/spec/BENCH/RUN, as signoff sim leaves it) with every MOS terminal's
node saved, and lists each device whose |Vgs|, |Vgd| or |Vds| goes beyond the limit (`--limit`,
5.5 V by default), with its peak and the run and time of the peak. The sign-off runs themselves are
unchanged. A folder above run folders scans each of them.

The run below is `signoff sim signoff/ldo.toml BENCH --corner ff_cold --samples 0` for whole,
ripple, loadstep, line and seq (cases 1 to 15), then `python3 benches/stress.py` on the five
build/signoff/ldo.sim.BENCH/spec folders: 19 runs on the schematic at 5.5 V, the ripple bench
peaking at 5.7 V. Loadstep and line put nothing beyond 5.5 V. Each device is listed once, with its
largest value over the runs:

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
devices under Magic's numbers: MPD, S3P and S1 read 5.51 to 5.54 V). One device of the current limit
is added: fvf MS, the sense PMOS, with Vds -5.67 V at the ripple peak and -5.51 V in the whole bench,
from VIN to its drain near VSS (within the device's drain rating, beyond the 5.5 V that this table
holds to). The other limit devices (MT1 to MT3, MA, MA1, MA2, MY, MI1, MI2, MW1 to MW3) stay within
5.5 V. The short bench was not scanned, because its analyses run inside .control, which the scan
removes, so stress.py fails on it (no waveform).

The same scan with `--limit 5.45` on the whole run and seq cases 1 and 4 adds the devices that sit
at the input without passing it: lvlshift MDP2 to MDP8, and ea S1, S2 and S3N while VREF and the
rail are still at 0 V (5.46 to 5.50 V). The swings fall into three kinds.

1. **At the input, held for a whole mode.** A gate sits at VIN while its source or drain sits at
   VSS, or the reverse: lvlshift MP1, MP2, MN1, MN2 (the up-shifter's 0/VIN latch), MNB and MPB
   (stage B's gate on N1, at VIN in run mode and whenever AOUT is low), MPA (AOUT at its low rail in
   cal), MNU, MDN and MDP1 to MDP8 (VDD18 absent); ea MPD and S3P (gates on CAL_HV in cal), S1, S2
   and S3N; fvf MCL, MPN, MPG, MNG1 and MNN (the clamp and its latch), and MP's Vds while the rail
   is parked at 0 V. These follow the input exactly: 5.50 V at 5.5 V, 5.70 V at the ripple bench's
   peaks. They are the design's full-swing gate drive (switches, clamp and latch fully on or off
   from the input), so none of them can be limited cheaply. A gate drive clipped one Vt below VIN,
   or a second rail for the PMOS gates, would remove them, and both change the architecture.
   **Operating condition: VIN, ripple and transients included, stays at or below 5.5 V.** The
   ripple bench (0.2 V on 5.5 V) lies outside it.
2. **Edge transients beyond the input.** At each CAL edge the up-shifter's latch drives CAL_HV and
   CALB_HV so fast that the falling node couples the other below VSS by up to 0.54 V for about 2 ns
   (MP1 Vgs -6.04 V at DONE, 103.005 us, and MN1's Vgd -5.68 V at the same edge), until the
   junctions clamp it. When CAL
   falls, stage A's footer node NF is pushed to -0.35 V and floats there until AOUT rises (MNA Vds
   5.92 V, about 100 ns). While VDD18 ramps with VIN present, the detector chain's gates lift D to
   0.28 V above VIN (MNU, MDN 5.78 V, about 300 ns). These could be reduced inside lvlshift (more
   capacitance on CAL_HV and CALB_HV or weaker pull-downs, a larger CD), but none of these removes
   them at a 5.5 V input, and each costs up-shifter delay against the 100 ns rows. lvlshift is not
   changed here, so these excursions stand as listed.
3. **fvf's clamp stack during the VIN ramp (MNG1 to MNG3, 6.5 to 9.8 V).** The two inner nodes of
   the three 0.42/20 NMOS in series float while NOB rises, and in the seq bench's VIN ramp from
   0 V they reach 8.6 to 9.8 V within 0.1 us, while VIN, the highest supply, is at 2.5 V. At tt the
   peak does not move with a 1 ns time step or with Gear integration. Since an
   undriven node cannot rise above every voltage that couples into it, this is an artefact of the
   quasi-static charge model of long devices forming a channel between floating diffusions, not a
   stress that the circuit can apply. It is still listed, because the scan reports what the
   simulation shows.

Rerun the scan on the final circuit with the same commands. It takes under a minute a run on one
ngspice thread, and it deletes its waveform file after each run unless you give `--keep`.
