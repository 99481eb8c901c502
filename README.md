# ilmfastrail

A capless low-dropout regulator IP on SKY130's 5 V devices (nfet/pfet_g5v0d10v5, res_high_po,
cap_mim_m3_1). It makes 3.30 V from a 4.5 to 5.5 V input for a radio's transmit-driver rail that
keys on and off in bursts: 400 to 800 uA, only 10 pF on the rail, -40 to 125 C. A folded
flipped-voltage-follower (FVF) stage with a fast local loop drives the pass gate; a PMOS-input
folded-cascode error amplifier sets the DC value through a slower global loop; a 6-bit SAR trims
the amplifier's offset at power-up, with the amplifier itself as the comparator. A supervisor (VIN
lockout, VDD18 reset, VREF-present detector and a rail window) and a soft start ramp the rail up
once it is trimmed and give the driver a power-good flag, PGOOD, that stays low until then.

```
 VIN ─┬──────────────────────────────┬─────────────────────────────────────────┐
      │ ea (drawn)                   │ fvf                                     │
 VREF ┼─► INP ┐                      │      MPL (20 uA)        MP (pass, 100/0.5)│
      │       ├ OTA ─ AOUT ─S3─ VSET ─► MC gate       X ─────────┤gate          │
  FB ─┼─S1─► INN ┘ ▲    │      │  Cg │  MC: VOUT → F   ▲  MN cascode F → X     │
 VREF ┼─S2─┘  trim DAC  │     Mpd    │  MB: F → VSS    Cf + RZ||CZ: VOUT → X    │
      │ TRIM[5:0]─┘      │     softstart: ramp clamp on VSET   MOFF: X to VIN, MDIS: VOUT to VSS in cal
      │                  ▼            │  MS senses MP: current limit, anti-windup on VSET
      │ lvlshift: AOUT ─► CMP (1.8 V)     CAL ─► CAL_HV, CALB_HV (0 / VIN)   VOUT ─┬─ 5 to 15 pF + load
      │ supervisor: VIN lockout, VDD18 reset, VREF present,     div: 33 units, FB = VOUT / 2.75,
      │             rail window ─► VINOK, RAILOK, PORB (1.8 V)       RAILLO (3.05 V), RAILHI (3.60 V)
 ctrl (1.8 V logic, outside the analog top): CLK, EN, CMP, VINOK, RAILOK, PORB ─► TRIM, TRIMB, CAL, DONE, PGOOD
```

The datasheet, with pins, operating conditions, the electrical table and curves, is [doc/datasheet.md](doc/datasheet.md).

## Results

The figures below come from `signoff run signoff/ldo.toml` on this tree, the run that .ci/run makes
("the sign-off run"), which ended in SIGNOFF PASS (90 of 90 rows, 5 of 5 planted faults caught).
The error amplifier is the **extracted** layout (layout/ea.py, capacitance only); fvf, div,
lvlshift, supervisor and softstart are **schematics** with junction areas and estimated wire loads.
The corners are tt (5.0 V, 27 C), ss_hot (4.5 V, 125 C, high R and C), ss_cold (4.5 V, -40 C, high
R and C) and ff_cold (5.5 V, -40 C, low R and C). The mismatch rows run 8 fixed-seed dies, and die k
is the same die at every corner. "Worst" is the worst value over the corners and dies.

| row | limit | worst figure | at | bench |
|---|---|---|---|---|
| output at 800 uA, nominal devices (function_tt, function) | 3.30 V +- 25 mV | 3.2980 V | ff_cold (tt: 3.2981 V) | whole |
| output after calibration, 400 and 800 uA (trimmed_400, trimmed_800) | 3.30 V +- 25 mV | 3.2958 to 3.3004 V | 8 dies, 4 corners | whole |
| output error before trim, code 100000 (printed) | printed | -13.3 to +3.9 mV | 8 dies, 4 corners | untrimmed |
| calibration time | <= 100 us | 78.0 us | all | whole |
| start-up time after DONE (soft start included) | <= 20 us | 13.6 us | ss_hot | whole |
| start-up peak | <= 3.6 V | 3.298 V | tt | whole |
| load-step undershoot / overshoot, 400 <-> 800 uA in 100 ns | <= 80 mV | 20.3 / 19.7 mV | ss_hot | loadstep |
| settling, 1 us after each edge | <= 5 mV | 0.19 / 0.18 mV | ss_hot | loadstep |
| supply rejection, 0.2 V at 100 kHz, 800 uA | >= 24 dB | 56.6 dB | ss_hot | ripple |
| line regulation, 4.5 to 5.5 V, 800 uA | <= 15 mV | 0.13 mV | ss_hot | line |
| phase margin, global loop, 400 and 800 uA | >= 45 deg | 82.1 deg | ff_cold, 800 uA | loop |
| phase margin, local loop, 400 and 800 uA | >= 45 deg | 53.5 deg | ff_cold, 800 uA | loop |
| quiescent current, load excluded, supervisor and soft start included | <= 130 uA at tt | 113.0 uA | tt | whole |
| logic bench failures / unknowns after reset | 0 / 0 | 0 / 0 | Icarus | sar |
| flow: setup / hold slack, route violations | >= 0 / >= 0 / 0 | 5.25 / 0.18 ns, 0 | ss and ff Liberty, 5% derate | flow |
| model against transistors, load-step deviation (model_agreement) | <= 20 % | 16.0 % (tt 9.9 %) | ff_cold | model |
| stretch: deviation 20 mV | printed | 20.3 mV, not met | ss_hot | loadstep |
| stretch: rejection 32 dB | printed | 56.6 dB, met | ss_hot | ripple |

Power good, soft start and the supervisor, the project's own rows from the same run:

| row | limit | worst figure | at | bench |
|---|---|---|---|---|
| EN to PGOOD (en_to_pgood) | <= 130 us | 108.0 us | ss_hot | whole |
| output at PGOOD's rising edge (vout_at_pgood) | 3.30 V +- 25 mV | 3.2957 to 3.3001 V | 8 dies, 4 corners | whole |
| PGOOD high with the output under 2.92 V or over 3.65 V past 5 us (pgood_window) | 0 | 0 | 8 dies, 4 corners | whole |
| calibration with EN tied to VDD18, from VDD18 at 1.62 V, ten clock phases (cal_en_tied) | <= 100 us | 84.0 us | ss_cold | whole |
| rail before DONE, supplies rising in 1 us, from 10 us after they start; on a slower VIN rise the row fails, as the rail follows VIN while VIN is low (rail_off) | <= 0.1 V | 0.43 mV | ss_hot | whole |
| soft-start ramp 10-90 % / floor to within 25 mV (ramp_rise, ramp_settle) | 3 to 15 us / 5 to 15 us | 4.5 to 9.6 us / 6.0 to 13.2 us | ff_cold, ss_hot | whole |
| dip in the ramp / peak at the hand-over (ramp_dip, handover_peak) | <= 10 mV / <= 3.35 V | 0 mV / 3.298 V | all | whole |
| soft-start clamp margin at mid-ramp (pm_clamp) | >= 45 deg | 80.3 deg | ss_cold | loop |
| PGOOD low after a 10 Ohm short (short_pgood) | <= 5 us | 0.10 us | ss_hot | short |
| power sequences, peak output, 23 cases (seq_peak) | <= 3.6 V | 3.312 V | ss_hot, VIN dip | seq |
| output at the end of 12 sequences ending valid (seq_end) | 3.30 V +- 25 mV | 3.2980 to 3.2983 V | all | seq |
| VDD18 / VREF at PORB's rising edges, analog node (seq_porb_vdd18, seq_porb_vref) | >= 1.35 V / >= 1.1 V | 1.62 V / 1.1995 V | ss_hot / ff_cold | seq |
| PGOOD high outside the good mode, 23 sequences (seq_pgood_bad) | 0 | 0 | all | seq |
| VIN lockout rising / falling / hysteresis | 4.05 to 4.35 V / 3.75 to 4.05 V / >= 100 mV | 4.115 to 4.157 V / 3.872 to 3.908 V / 243 mV | 8 dies, 4 corners | supervisor |
| VDD18 reset released / asserted | 1.35 to 1.55 V / >= 1.15 V | 1.437 to 1.449 V / 1.243 V | 8 dies, 4 corners | supervisor |
| RAILOK rising / hysteresis / high trip, at VOUT | 3.00 to 3.10 V / 20 to 80 mV / 3.55 to 3.65 V | 3.029 to 3.060 V / 27 to 39 mV / 3.586 to 3.606 V | 8 dies, 4 corners | supervisor |
| VREF-present trip (not a ratio to VREF) | 0.75 to 1.1 V | 0.85 to 1.04 V | 8 dies, 4 corners | supervisor |

The overload, rail-capacitance and block rows of the earlier work stand in the same run's table,
build/signoff/ldo/spec/table.md, and the datasheet's electrical table is typed from it. The
supervisor draws 5.45 uA and the soft start about 1.2 uA from VIN at tt, which raised the quiescent
current from 106.6 to 113.0 uA, inside the 120 uA design target. The divider's 33 units and its
0.4 pF feed-forward capacitor left the global margin at 82.1 deg (81.9 before). The stretch
deviation of 20 mV is missed by 0.3 mV. The current limit, its foldback and the anti-windup on VSET
are described in doc/overload.md, and the supervisor, the soft start and the logic's modes in
doc/design-notes.md and doc/datasheet.md.

The whole bench at tt (`make`): the supplies rise at 0 to 1 us, PORB releases a few microseconds
after VDD18, EN rises at 25 us, six decisions follow, DONE rises at 103 us, the rail jumps to the
FVF's floor (1.37 V) and follows the soft start to 3.30 V within 9.1 us, PGOOD rises at 123 us, and
the load steps to 400 uA at 135 us and to 800 uA at 150 us.

![whole bench at tt](doc/whole_tt.png)

The start-up with EN tied to VDD18 (seq case 16 at tt, `make startup-curve`, schematic with the
extracted ea):

![start-up with EN tied to VDD18](doc/startup.png)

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

Other targets: `make rtl` (build/rtl/ctrl_cosim.vvp), `make startup-curve` (doc/startup.png), `make gds` (build/gds/ea.gds), `make
sizing` (gm/ID, ID/W, gm/gds and fT tables of both 5 V devices at the four corners, and the level
shifter's delay against load, in build/sizing/), `make crossings` (doc/crossings.md), and the
records outside CI, `make psrr`, `make residual`, `make drift`, `make noise` and `make datasheet`.

## Model and records

models/ilmfastrail.va is a Verilog-A model of the whole regulator, compiled by OpenVAF, whose
inputs include the trim bits and the input offset. The model bench (benches/model.py) takes its
parameters from block runs of the extracted ea and the schematic fvf and div at each corner, then
runs the model and the transistors on the same load step. Its equations and extraction are in
doc/design-notes.md (the behavioural model). The records below run outside CI, and each page names
the command that made it. They were made on the tree before the supervisor, the soft start and the
33-unit divider and were not rerun with them. The divider's units changed, so the noise record's
divider share and the model's divider parameters will move when they are rerun.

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
signoff/ea.toml end in SIGNOFF PASS, with every planted fault caught. signoff/pending holds the
items of the later light-load and drawing work (R10, R12 to R20 of the design review, and the
blocks still to be drawn), none of which fails in the run.

CI wall time: .ci/run on a clean clone with an empty HOME took 1252 s on this tree, and 1153 s and
1516 s in two runs on the tree before it, on 8 cores (pytest, the GDS,
and the sign-off runs of signoff/ea.toml and signoff/ldo.toml with their planted faults, the model
bench included; .ci/run prints its own time on its last line). That is inside the 30 minutes CI aims
at, but over the plan's 15-minute budget, because the seq bench's 23 cases (one of them 1.15 ms
long) and the ten clock phases of the whole bench with EN tied to VDD18 run at every corner. The
spec check of signoff/ldo.toml took 1138 s of the 1252 s (1050 s and 1406 s in the earlier runs).

Mismatch die k is the same die in the whole and the untrimmed benches, because the regulator is the
first instance of both decks. Both print fvf's MC threshold shift (dvt_mc_mv), and the eight tt dies
read the same values in both (-0.71, 3.37, 1.04, 0.77, 0.26, -2.63, 4.06, -1.49 mV).

The crossings of the ranges (fast and hot at low supply, slow and cold against low passives, fast
and cold against high passives, sf hot, fs cold) are run by `make crossings`, outside CI, and
recorded in doc/crossings.md. That record is from the tree before the supervisor and the soft start,
and was not rerun with them.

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
| PGOOD, PORB, VINOK, RAILOK | 1.8 V outputs, 0 while VDD18 is absent |

- The supplies may come up in any order, and EN may be tied to VDD18. PORB holds the logic in
  reset until VDD18 is above its release threshold and VREF is present, and calibration starts
  once EN and VINOK have each been seen high on two clock edges.
- Calibration takes 8 rising CLK edges (78 us at 100 kHz), so its time follows the clock. With EN
  tied to VDD18 it counts from VDD18 reaching 1.62 V, so a slower VDD18 rise does not lengthen it.
  The rail is off (0 V) until DONE once VIN has passed its low range (while VIN is low, the rail can
  follow it part of the way), then ramps under the soft start, and PGOOD rises two clock edges after
  RAILOK.
- EN low for two clock samples re-arms the calibration, and the rail is off for about 100 us with
  the load attached. A VIN dip under the lockout turns the rail off with the code kept; a VDD18 dip
  under the reset threshold or a loss of VREF resets the logic and recalibrates.
- Several 5 V devices hold their gate oxide at the full input, because the switch drives swing from
  0 to VIN (doc/design-notes.md, device stress). VIN, ripple and transients included, must stay at
  or below 5.5 V for the gate oxide. The ripple bench's 0.2 V on a 5.5 V input (5.7 V peaks) lies
  beyond that and is a test condition only.

## Layout of the tree

- cells/: ea, fvf, div, lvlshift, supervisor, softstart (one block a file, hand-written SPICE,
  except two regular arrays in ea.spice that cells/ea_arrays.py typed out, as its comments say) and
  the top ilmfastrail.spice.
- layout/: ea.py (the drawn ea), devgen.py (the kit's Magic generators), draw.py (primitives),
  plot_layout.py (doc/ea_layout.png).
- rtl/: ctrl.sv (reset, lockout and PGOOD around the SAR), sar_trim.sv, the d_cosim wrapper
  ctrl_cosim.sv (with the bench-only wake pins) and ctrl_io.spice (the logic with the kit's hd
  cells where it meets the analog). tb/: the logic's Icarus bench. flow/: the kit's ORFS flow on
  ctrl.
- models/: the Verilog-A model. benches/: plain ngspice decks (whole, untrimmed, loadstep, ripple,
  line, loop with its copy of the top loop_top.spice, short, seq, supervisor, ea, lvlshift), the
  model bench (model.py), the start-up and power-good measurements (startup.py, pgood.py), the
  device stress scan (stress.py), and the records' decks and scripts (records.py,
  plot_records.py, drift.py, noise.py, trimmed.sp, noise.sp, the curve decks).
  sizing/: gm/ID and delay tables.
- tests/: pytest, tests/cases/ (the co-simulation deck), tests/faults/ (planted faults, each a patch
  that signoff applies to a copy: cf_undersized, mb_half_units, sup_por_tap_low and the two logic
  faults in signoff/ldo.toml, the layout's ea_layout_cg_column_unjoined in signoff/ea.toml).
- doc/: design notes (failures, cause and fix, device stress, comparator settling), overload.md
  (the current limit, the anti-windup and the light-load fix), design_review.rst (every case raised
  on the plan or the circuit and the run that covers it), crossings.md, and the README's plots.
- The reference design cited in the plan, "Design of a 5 V-to-3.3 V Fast-Transient
  Flipped-Voltage-Follower LDO for GaN Gate Driver Applications", reports 16.2 dB of rejection at
  100 kHz. This design is not derived from it.
