# Design notes: failures met, cause and fix

Each entry is a failure seen in a simulation or a test of this project, with its cause and the fix
that now stands in the sources. Figures are from the schematic (no block is drawn yet).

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
    the target now shows that the tt-only row ea_current is held to the crossings too (docs/crossings.md).
