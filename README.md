# ilmfastrail

A capless low-dropout regulator IP on SKY130's 5 V devices (nfet/pfet_g5v0d10v5, res_high_po,
cap_mim_m3_1). It makes 3.30 V from a 4.5 to 5.5 V input for a radio's transmit-driver rail that
keys on and off in bursts: 400 to 800 uA, only 10 pF on the rail, -40 to 125 C. A folded
flipped-voltage-follower (FVF) stage with a fast local loop drives the pass gate; a PMOS-input
folded-cascode error amplifier sets the DC value through a slower global loop; a 6-bit SAR trims
the amplifier's offset at power-up, with the amplifier itself as the comparator.

```
 VIN ─┬──────────────────────────────┬─────────────────────────────────────────┐
      │ ea (drawn)                   │ fvf                                     │
 VREF ┼─► INP ┐                      │      MPL (20 uA)        MP (pass, 100/0.5)│
      │       ├ OTA ─ AOUT ─S3─ VSET ─► MC gate       X ─────────┤gate          │
  FB ─┼─S1─► INN ┘ ▲    │      │  Cg │  MC: VOUT → F   ▲  MN cascode F → X     │
 VREF ┼─S2─┘  trim DAC  │     Mpd    │  MB: F → VSS    Cf + RZ||CZ: VOUT → X    │
      │ TRIM[5:0]─┘      │            │  MS senses MP: excess over 2 IBIAS lifts X, pulls VSET down
      │                  ▼            │  MCL clamp: X held at VIN until IBIAS flows
      │ lvlshift: AOUT ─► CMP (1.8 V)     CAL ─► CAL_HV, CALB_HV (0 / VIN)   VOUT ─┬─ 5 to 15 pF + load
      │                                                         div: 7R over 4R, FB = VOUT / 2.75
 sar_trim (1.8 V logic, outside the analog top): CLK, EN, CMP ─► TRIM[5:0], TRIMB[5:0], CAL, DONE
```

The datasheet, with pins, operating conditions, the electrical table and curves, is [doc/datasheet.md](doc/datasheet.md).

## Results

The figures below come from `signoff run signoff/ldo.toml` on this tree, the run that .ci/run makes
("the sign-off run"). The error amplifier is the **extracted** layout (layout/ea.py, capacitance
only); fvf, div and lvlshift are **schematics** with junction areas and estimated wire loads. The
corners are tt (5.0 V, 27 C), ss_hot (4.5 V, 125 C, high R and C), ss_cold (4.5 V, -40 C, high R and
C) and ff_cold (5.5 V, -40 C, low R and C). The mismatch rows run 8 fixed-seed dies, and die k is the
same die at every corner. "Worst" is the worst value over the corners and dies.

| row | limit | worst figure | at | bench |
|---|---|---|---|---|
| output at 800 uA, nominal devices (function_tt, function) | 3.30 V +- 25 mV | 3.2980 V | ff_cold (tt: 3.2982 V) | whole |
| output after calibration, 400 and 800 uA (trimmed_400, trimmed_800) | 3.30 V +- 25 mV | 3.2939 to 3.2999 V | 8 dies, 4 corners | whole |
| output error before trim, code 100000 (printed) | printed | -13.0 to +2.2 mV | 8 dies, 4 corners | untrimmed |
| calibration time | <= 100 us | 78.0 us | all | whole |
| start-up time after DONE | <= 20 us | 1.73 us | ss_hot | whole |
| start-up peak | <= 3.6 V | 3.298 V | ss_hot | whole |
| load-step undershoot / overshoot, 400 <-> 800 uA in 100 ns | <= 80 mV | 20.4 / 19.8 mV | ss_hot | loadstep |
| settling, 1 us after each edge | <= 5 mV | 0.20 / 0.18 mV | ss_hot | loadstep |
| supply rejection, 0.2 V at 100 kHz, 800 uA | >= 24 dB | 56.5 dB | ss_hot | ripple |
| line regulation, 4.5 to 5.5 V, 800 uA | <= 15 mV | 0.13 mV | ss_hot | line |
| phase margin, global loop, 400 and 800 uA | >= 45 deg | 81.9 deg (crossover 0.60 to 1.40 MHz) | ff_cold, 800 uA | loop |
| phase margin, local loop, 400 and 800 uA | >= 45 deg | 53.3 deg (crossover 37 to 140 MHz) | ff_cold, 800 uA | loop |
| quiescent current, load excluded | <= 130 uA at tt | 106.6 uA | tt | whole |
| logic bench failures / unknowns after reset | 0 / 0 | 0 / 0 | Icarus | sar |
| flow: setup / hold slack, route violations | >= 0 / >= 0 / 0 | 5.68 / 0.25 ns, 0 | ss and ff Liberty, 5% derate | flow |
| model against transistors, load-step deviation (model_agreement) | <= 20 % | 15.2 % (tt 9.5 %) | ff_cold | model |
| stretch: deviation 20 mV | printed | 20.4 mV, not met | ss_hot | loadstep |
| stretch: rejection 32 dB | printed | 56.5 dB, met | ss_hot | ripple |

The project's own rows, from the same run:

| row | limit | worst figure | at | bench |
|---|---|---|---|---|
| VIN current in a 10 Ohm short, from 2 us after it closes (short_current) | <= 5 mA | 2.90 mA | ff_cold | short |
| output after the short is released (short_release_peak) | <= 3.6 V | 3.2997 V | ss_hot | short |
| output at a 1.2 mA load (limit_clear) | 3.30 V +- 25 mV | 3.2994 V | ff_cold | short |
| global margin, 0 to 800 uA, 5 to 15 pF (pm_global_rail) | >= 45 deg | 81.8 deg | ff_cold, 15 pF, no load | loop |
| local margin, 0 to 800 uA, 5 to 15 pF (pm_local_rail) | >= 45 deg | 51.7 deg | ff_cold, 15 pF, no load | loop |
| load step at 5 and 15 pF (deviation_*_rail, settle_*_rail) | <= 80 mV, <= 5 mV | 20.5 / 19.8 mV, 0.20 mV | ss_hot, 15 pF | loadstep |
| ringing after a 0 <-> 100 uA step at 5 and 15 pF (light_step_ring_*) | <= 1 mV | 1.5e-7 mV | ss_hot, 15 pF | loadstep |
| AOUT's time constant in cal (ea_aout_tau) | <= 13 us | 11.07 us | tt | ea |
| power sequences, peak output, 15 cases (seq_peak) | <= 3.6 V | 3.345 V | logic woken with DONE = 1, code 111111 | seq |

The block rows (ea gain 84.7 dB at worst, trim step 0.522 to 0.531 mV, range +-16.43 mV at worst,
level-shifter run current 0.35 uA at worst) stand in the same run's table,
build/signoff/ldo/spec/table.md. Compared with the first circuit (schematic ea, no current limit)
the local margin at 400 and 800 uA fell from 69.0 to 53.3 deg, because the zero resistor that holds
the light-load margin raises the crossover at every load. The load-step deviation fell from 23.9 to
20.4 mV for the same reason. Settling at ss_hot rose from 0.16 to 0.20 mV and the quiescent current
from 104.0 to 106.6 uA, inside the 110 uA design target. The stretch deviation of 20 mV is missed by
0.4 mV. The current limit, its foldback and the anti-windup on VSET are described in
doc/overload.md.

The whole bench at tt (`make`): the supplies rise at 0 to 1 us, the logic's state is unknown until
its third clock edge (23 us), so the rail may come up untrimmed until then, EN rises at 25 us, six
decisions follow, DONE rises at 103 us, the rail rises from its parked level (1.25 V) to 3.30 V in
1.1 us, and the load steps to 400 uA at 135 us and to 800 uA at 150 us.

![whole bench at tt](doc/whole_tt.png)

## The drawn error amplifier

ea is drawn by layout/ea.py (gdstk, with each distinct device made once by the kit's Magic
generators) and is 207 x 136 um (28,127 um2, signoff's ea.area_um2). `signoff run signoff/ea.toml`
ends in SIGNOFF PASS: no DRC errors in Magic's full rules or the kit's KLayout deck, an LVS match in
netgen, open-loop gain 84.7 to 89.2 dB on the extracted cell at the four corners, and the layout's
planted fault caught.

The input pair is a common-centroid quad with dummies in one n-well on CS, the replica pair and its
cascodes are interdigitated halves in their own well, the 63 trim units form a 9 x 7 array with each
bit point-symmetric about the centre unit and a ring of dummies, and the VREF divider is one array of
75 units with a dummy at each end. Cg is a 2 x 2 array of 21 x 21 um MIM units joined on met4. AOUT is
one short column beside the mirror (5.0 fF of extracted coupling).

![ea layout](doc/ea_layout.png)

## Commands

- `make` runs the main job: builds the logic's co-simulation model and the GDS, runs the whole bench
  at tt and draws doc/whole_tt.png.
- `make test` passes the tests: pytest on the project's measurements, then `signoff run` on each
  configuration in signoff/ (this is what CI runs, through `.ci/run`).

Other targets: `make rtl` (build/rtl/sar_trim_cosim.vvp), `make gds` (build/gds/ea.gds), `make
sizing` (gm/ID, ID/W, gm/gds and fT tables of both 5 V devices at the four corners, and the level
shifter's delay against load, in build/sizing/), `make crossings` (doc/crossings.md), and the
records outside CI, `make psrr`, `make residual`, `make drift`, `make noise` and `make datasheet`.

## Model and records

models/ilmfastrail.va is a Verilog-A model of the whole regulator, compiled by OpenVAF, whose
inputs include the trim bits and the input offset. The model bench (benches/model.py) takes its
parameters from block runs of the extracted ea and the schematic fvf and div at each corner, then
runs the model and the transistors on the same load step. Its equations and extraction are in
doc/design-notes.md (the behavioural model). The records below run outside CI, and each page names
the command that made it.

| record | source | result |
|---|---|---|
| [doc/psrr.md](doc/psrr.md), `make psrr` | model, 1 Hz to 10 MHz, with transistor points | 57.5 dB at 100 kHz at ss_hot (transistors 56.5 dB) |
| [doc/residual.md](doc/residual.md), `make residual` | model, 1000 dies, spreads from 16 transistor dies | sigma 1.68 mV, worst -6.73 mV, none outside 25 mV |
| [doc/drift.md](doc/drift.md), `make drift` | transistors, 16 dies, calibrated at -40 C and run at 125 C, and the reverse | worst -7.77 mV |
| [doc/noise.md](doc/noise.md), `make noise` | transistors, `.noise` estimate, 800 uA | 111 to 159 uV rms over 10 Hz to 1 MHz, poly resistors 39 to 44 % |

## Sign-off

The project needs the machine's `signoff` command (see `signoff help`). It is the project's
sign-off, and the project writes no check of its own for what it checks. Its last line is the
verdict, and only **SIGNOFF PASS** is signed off. SIGNOFF OPEN means that all that failed stands in
signoff/pending, the list of open items that CI prints. Both signoff/ldo.toml and
signoff/ea.toml end in SIGNOFF PASS, with every planted fault caught. signoff/pending holds only the
power-good block, which is not built yet.

CI wall time: .ci/run on a clean clone with an empty HOME took 694 s and 732 s in two runs on 8
cores (pytest, the GDS, and the sign-off runs of signoff/ea.toml and signoff/ldo.toml with their planted faults, the model
bench included; .ci/run prints its own time on its last line). The spec check of signoff/ldo.toml
took 620 s and 658 s of them.

Mismatch die k is the same die in the whole and the untrimmed benches, because the regulator is the
first instance of both decks. Both print fvf's MC threshold shift (dvt_mc_mv), and the eight tt dies
read the same values in both (-0.71, 3.37, 1.04, 0.77, 0.26, -2.63, 4.06, -1.49 mV).

The crossings of the ranges (fast and hot at low supply, slow and cold against low passives, fast
and cold against high passives, sf hot, fs cold) are run by `make crossings`, outside CI, and
recorded in doc/crossings.md.

## Operating conditions

| condition | value |
|---|---|
| VIN | 4.5 to 5.5 V |
| VDD18 (logic) | 1.62 to 1.98 V |
| VREF | 1.20 V, through up to 1 kOhm (the trim's unit-current divider draws 0.43 uA) |
| IBIAS | 5 uA into the pin (4 to 6 uA over the corners) |
| CLK | 100 kHz |
| load | 0 to 800 uA, edges of 100 ns or slower |
| rail capacitance | 5 to 15 pF |
| constant-current load present at power-up | under 1.3 mA (the folded current limit at ss_cold, with mismatch) |
| current limit | 1.5 mA (ss_cold) to 2.6 mA (ff_cold) before the output falls 25 mV, 1.7 to 2.9 mA from VIN in a short |

- EN rises only after VIN, VDD18, VREF, IBIAS and CLK are valid, and after EN has been low for at
  least three rising CLK edges. The logic has no reset pin and no initial values, so its state
  becomes known only through those samples.
- Calibration takes 8 rising CLK edges after EN (78 us at 100 kHz), so its time follows the clock.
- EN low for two clock samples re-arms the calibration. The rail then parks at about 1.3 V (1.13 to
  1.36 V over the corners) for about 80 us with the load attached, and rises to 3.30 V within 2 us
  after DONE.
- Until the power-good block (VIN under-voltage lockout, VDD18 power-on reset, soft start) exists,
  EN high before the supplies are valid can latch a wrong code, a stated limit. Logic that wakes
  with DONE = 1 keeps its woken code until EN is seen low: code 111111 gives 3.345 V and 000000
  gives 3.253 V (seq cases 6 to 15).
- Several 5 V devices hold their gate oxide at the full input, because the switch drives swing from
  0 to VIN (doc/design-notes.md, device stress). VIN, ripple and transients included, must stay at
  or below 5.5 V for the gate oxide. The ripple bench's 0.2 V on a 5.5 V input (5.7 V peaks) lies
  beyond that and is a test condition only.

## Layout of the tree

- cells/: ea, fvf, div, lvlshift (one block a file, hand-written SPICE, except two regular arrays in
  ea.spice that cells/ea_arrays.py typed out, as its comments say) and the top ilmfastrail.spice.
- layout/: ea.py (the drawn ea), devgen.py (the kit's Magic generators), draw.py (primitives),
  plot_layout.py (doc/ea_layout.png).
- rtl/: sar_trim.sv, its d_cosim wrapper (with the bench-only wake pins) and sar_trim_io.spice (the
  logic with the kit's hd cells where it meets the analog). tb/: the logic's Icarus bench. flow/:
  the kit's ORFS flow on sar_trim.
- models/: the Verilog-A model. benches/: plain ngspice decks (whole, untrimmed, loadstep, ripple,
  line, loop, short, seq, ea, lvlshift), the model bench (model.py), the start-up measurement
  (startup.py), the device stress scan (stress.py), and the records' decks and scripts (records.py,
  plot_records.py, drift.py, noise.py, trimmed.sp, noise.sp, the curve decks).
  sizing/: gm/ID and delay tables.
- tests/: pytest, tests/cases/ (the co-simulation deck), tests/faults/ (planted faults, each a patch
  that signoff applies to a copy: cf_undersized, mb_half_units and the two logic faults in signoff/ldo.toml, the
  layout's ea_layout_cg_column_unjoined in signoff/ea.toml).
- doc/: design notes (failures, cause and fix, device stress, comparator settling), overload.md
  (the current limit, the anti-windup and the light-load fix), design_review.rst (every case raised
  on the plan or the circuit and the run that covers it), crossings.md, and the README's plots.
- The reference design cited in the plan, "Design of a 5 V-to-3.3 V Fast-Transient
  Flipped-Voltage-Follower LDO for GaN Gate Driver Applications", reports 16.2 dB of rejection at
  100 kHz. This design is not derived from it.
