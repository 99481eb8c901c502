# ilmfastrail

A capless low-dropout regulator IP on SKY130's 5 V devices (nfet/pfet_g5v0d10v5, res_high_po,
cap_mim_m3_1). It makes 3.30 V from a 4.5 to 5.5 V input for a radio's transmit-driver rail that
keys on and off in bursts: 400 to 800 uA, only 10 pF on the rail, -40 to 125 C. A folded
flipped-voltage-follower (FVF) stage with a fast local loop drives the pass gate; a PMOS-input
folded-cascode error amplifier sets the DC value through a slower global loop; a 6-bit SAR trims
the amplifier's offset at power-up, with the amplifier itself as the comparator.

```
 VIN ─┬──────────────────────────────┬─────────────────────────────────────────┐
      │ ea                           │ fvf                                     │
 VREF ┼─► INP ┐                      │      MPL (20 uA)        MP (pass, 100/0.5)│
      │       ├ OTA ─ AOUT ─S3─ VSET ─► MC gate       X ─────────┤gate          │
  FB ─┼─S1─► INN ┘ ▲    │      │  Cg │  MC: VOUT → F   ▲  MN cascode F → X     │
 VREF ┼─S2─┘  trim DAC  │     Mpd    │  MB: F → VSS    Cf: VOUT → X (2.25 pF)  │
      │ TRIM[5:0]─┘      │            │  MCL clamp: X held at VIN until IBIAS flows
      │                  ▼            │                                      VOUT ─┬─ 10 pF + load
      │ lvlshift: AOUT ─► CMP (1.8 V)     CAL ─► CAL_HV, CALB_HV (0 / VIN)          │
      │                                                         div: 7R over 4R, FB = VOUT / 2.75
 sar_trim (1.8 V logic, outside the analog top): CLK, EN, CMP ─► TRIM[5:0], TRIMB[5:0], CAL, DONE
```

## Results

Every figure below is from the **schematic** (all four analog blocks as transistors, with junction
areas and estimated wire loads; no block is drawn or extracted yet), made by
`signoff run signoff/ldo.toml` on this tree (the run that .ci/run makes; "the sign-off run" below), corners tt (5.0 V, 27 C), ss_hot (4.5 V, 125 C, high
R and C), ss_cold (4.5 V, -40 C, high R and C), ff_cold (5.5 V, -40 C, low R and C); mismatch rows
with 8 fixed-seed samples at each corner. "Worst" is the worst value over the corners (and samples).

| row | limit | worst figure | at | bench |
|---|---|---|---|---|
| output at 800 uA, nominal devices (function_tt, function) | 3.30 V +- 25 mV | 3.2980 V | ff_cold (tt: 3.2982 V) | whole |
| output after calibration, 400 and 800 uA (trimmed_400, trimmed_800) | 3.30 V +- 25 mV | 3.2964 to 3.3013 V | 32 samples | whole |
| output error before trim, code 100000 (printed) | printed | -14.8 to +10.0 mV | 32 samples | untrimmed |
| calibration time | <= 100 us | 78.0 us | all | whole |
| start-up time after DONE | <= 20 us | 1.64 us | ss_hot | whole |
| start-up peak | <= 3.6 V | 3.298 V | ss_hot | whole |
| load-step undershoot / overshoot, 400 <-> 800 uA in 100 ns | <= 80 mV | 23.9 / 20.5 mV | ss_hot | loadstep |
| settling, 1 us after each edge | <= 5 mV | 0.16 / 0.15 mV | ss_hot | loadstep |
| supply rejection, 0.2 V at 100 kHz, 800 uA | >= 24 dB | 57.3 dB | ss_hot | ripple |
| line regulation, 4.5 to 5.5 V, 800 uA | <= 15 mV | 0.13 mV | - | line |
| phase margin, global loop, 400 and 800 uA | >= 45 deg | 83.0 deg (crossover 0.64 to 1.49 MHz) | ff_cold | loop |
| phase margin, local loop, 400 and 800 uA | >= 45 deg | 69.0 deg (crossover 34 to 67 MHz) | ff_cold, 400 uA | loop |
| quiescent current, load excluded | <= 130 uA at tt | 104.0 uA | tt | whole |
| power sequences, peak output (project row) | <= 3.6 V | 3.299 V | ss_hot | seq |
| logic bench failures / unknowns after reset | 0 / 0 | 0 / 0 (1831 checks) | Icarus | sar |
| flow: setup / hold slack, route violations | >= 0 / >= 0 / 0 | 5.68 / 0.25 ns, 0 | ss and ff Liberty, 5% derate | flow |
| model against transistors | <= 20 % | not built (pending) | - | model |
| stretch: deviation 20 mV | printed | 23.9 mV, not met | ss_hot | loadstep |
| stretch: rejection 32 dB | printed | 57.3 dB, met | ss_hot | ripple |

The specification judges the load-step, settling, rejection and phase-margin rows with the error
amplifier drawn and extracted; ea is not drawn yet, so those rows stand in signoff/pending as met on
the schematic only. Block rows (ea gain 84.6 dB at worst, trim step 0.522 to 0.531 mV, range
+-16.44 mV at worst; level-shifter run current 0.35 uA at worst) are in the same run's table
(build/signoff/ldo/spec/table.md after a run).

The whole bench at tt (`make`): supplies rise at 0 to 1 us; the logic's state is unknown until its
third clock edge (23 us), so the rail may come up untrimmed until then; EN at 25 us; six decisions;
DONE at 103 us; the rail rises from its parked level (1.29 V) to 3.30 V in 1.1 us; 400 uA at 135 us,
800 uA at 150 us.

![whole bench at tt](doc/whole_tt.png)

## Commands

- `make` runs the main job: builds the logic's co-simulation model, runs the whole bench at tt on
  the schematic and draws doc/whole_tt.png.
- `make test` passes the tests: pytest on the project's measurements, then `signoff run` on each
  configuration in signoff/ (this is what CI runs, through `.ci/run`).

Other targets: `make rtl` (build/rtl/sar_trim_cosim.vvp), `make sizing` (gm/ID, ID/W, gm/gds and
fT tables of both 5 V devices at the four corners, and the level shifter's delay against load, in
build/sizing/).

## Sign-off

The project needs the machine's `signoff` command (see `signoff help`); it is the project's
sign-off and the project writes no check of its own for what it checks. Its last line is the
verdict: only **SIGNOFF PASS** is signed off. SIGNOFF OPEN means that all that failed stands in
signoff/pending, the list of open items that CI prints; this tree ends in SIGNOFF OPEN.

CI wall time: .ci/run on a clean clone with an empty HOME took 193 s and 216 s in two runs on
8 cores (pytest and the sign-off run; .ci/run prints its own time on its last line). One
whole-bench mismatch sample at ss_cold took 15.5 s of ngspice (an earlier sign-off run of the same
bench, six runs in parallel).

Mismatch sample k is the same die in the whole and the untrimmed benches: the regulator is the first
instance of both decks, and both print fvf's MC threshold shift (dvt_mc_mv); the eight tt samples
read the same values in both (0.82, 2.42, 2.54, -1.73, -2.83, 2.82, -3.25, -3.32 mV).

The crossings of the ranges (fast and hot at low supply, slow and cold against low passives, fast
and cold against high passives, sf hot, fs cold) are run by `make crossings`, outside CI; every
block kept working and every binding row held there: doc/crossings.md.

## Operating conditions

- EN rises only after VIN, VDD18, VREF, IBIAS and CLK are valid, and after EN has been low for at
  least three rising CLK edges: the logic has no reset pin and no initial values, and its state
  becomes known only through those samples. EN low again (two samples) re-arms the calibration.
- Until the power-good block (VIN under-voltage lockout, VDD18 power-on reset, soft start) exists,
  EN high before the supplies are valid can latch a wrong code: a stated limit.
- VIN, ripple and transients included, stays at or below 5.5 V: several 5 V devices hold their gate
  oxide at the full input (doc/design-notes.md, device stress).
- Inputs: VREF 1.20 V (the trim's unit-current divider draws 0.43 uA from it), IBIAS 5 uA into the
  pin, VDD18 1.62 to 1.98 V, CLK 100 kHz.

## Layout of the tree

- cells/: ea, fvf, div, lvlshift (one block a file, hand-written SPICE; two regular arrays in
  ea.spice were typed out by a loop, as its comments say) and the top ilmfastrail.spice.
- rtl/: sar_trim.sv, its d_cosim wrapper, and sar_trim_io.spice (the logic with the kit's hd cells
  where it meets the analog). tb/: the logic's Icarus bench. flow/: the kit's ORFS flow on sar_trim.
- benches/: plain ngspice decks (whole, untrimmed, loadstep, ripple, line, loop, seq, ea, lvlshift),
  the start-up measurement (startup.py) and the device stress scan (stress.py). sizing/: gm/ID and
  delay tables.
- tests/: pytest; tests/cases/ (the co-simulation deck), tests/faults/ (planted faults, each a patch
  that signoff applies to a copy).
- docs/: design notes (failures, cause, fix), the review table (DR1 to DR9), the crossings;
  doc/design_review.rst (cases raised on the plan that held, and the rows that now guard them).
- The reference design cited in the plan, "Design of a 5 V-to-3.3 V Fast-Transient
  Flipped-Voltage-Follower LDO for GaN Gate Driver Applications", reports 16.2 dB of rejection at
  100 kHz; this design is not derived from it.
