Design review
=============

Every case raised against the plan or the circuit is listed here with its failing case, its
severity, the fix (or the reason for none) and the run that covers it. "The sign-off run" is
``signoff run signoff/ldo.toml`` (and ``signoff/ea.toml`` for the drawn amplifier) on this tree, the
run that .ci/run makes. Unless a row says otherwise, figures come from that run, with the error
amplifier drawn and extracted (capacitance only) and the other blocks as schematics.

Review of the plan
------------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 6 30 28

   * - tag
     - failing case
     - severity
     - fix
     - covered by
   * - DR1
     - Local loop gain formula wrong and Cf's window narrow. Cf = 1 pF leaves pm_local near 36 to
       40 deg at 400 uA, Cf above 3 pF passes 80 mV of deviation at ss_hot.
     - high
     - T(s) from the node equations at X and VOUT, Cf = 2.25 pF, MP sized for Vov about 0.3 V,
       I_MC = 30 uA (cells/fvf.spice).
     - loop bench at every load and corner (pm_local), loadstep at ss_hot, fault cf_undersized;
       the model bench extracts gm_MP at 400 and 800 uA (model_agreement), fault mb_half_units.
   * - DR2
     - Trim step followed 1/(gm/ID), so range and step could not both hold (ss_cold range 13.6 mV,
       ss_hot step 0.68 mV), and a code found cold over-corrects hot.
     - high
     - Unit current from a replica pair unbalanced by VREF/73 from a res_high_po divider, so the
       step is a fixed voltage.
     - ea bench at every corner (ea_trim_step, ea_trim_range_*, ea_trim_cover over 8 samples). make drift (doc/drift.md):
       16 dies calibrated at one end and run at the other, worst -7.77 mV.
   * - DR3
     - Start-up figures counted the bench's own load edges (t_start 30 to 85 us).
     - medium
     - Window [DONE, first load edge), final value the mean of its last 5 us (benches/startup.py).
     - tests/test_startup.py, rows startup_time and startup_peak.
   * - DR4
     - The whole bench alone would break the 30 minute CI aim.
     - medium
     - 165 us run, tmax 50 ns, kit cells only where logic meets analog.
     - CI wall time in the README.
   * - DR5
     - Rejection and settling leaned on a global gain that ss_hot lacks, MC's well was unstated, and
       the FB pole sat against ff_cold's crossover.
     - high
     - Cg sized for 0.65 MHz at ss_hot, MC's n-well on VOUT, 0.2 pF MIM across the divider's top.
     - ripple at ss_hot (psrr), loop at ff_cold (pm_global).
   * - DR6
     - With VIN before VDD18 or IBIAS nothing held the rail parked (about 4.5 V).
     - high
     - Up-shifter resolves to cal without VDD18, Mpd gated from CAL_HV, clamp on X until IBIAS
       flows.
     - seq bench (seq_peak), lvlshift_default_* and lvlshift_lost_* rows.
   * - DR7
     - EN high before the supplies are valid can latch a wrong code (about 50 mV at VOUT).
     - medium
     - The supervisor's VIN lockout, VDD18 reset and VREF-present detector hold the logic in reset
       (PORB) or waiting (VINOK) until the supplies are valid, so EN may be tied to VDD18.
     - seq cases 16 to 23 (seq_end, seq_porb_vdd18, seq_porb_vref, seq_pgood_bad); whole with EN
       tied to VDD18 (cal_en_tied); supervisor rows at 8 dies a corner.
   * - DR8
     - EN was an asynchronous reset, so one runt parks the rail for about 90 us.
     - high
     - EN sampled twice on the clock, no asynchronous reset.
     - sar bench (logic_bench, logic_reset); fault sar_async_en_reset.
   * - DR9
     - Comparator trip and settling errors were optimistic.
     - medium
     - CMP sampled at the deciding edge, gain >= 70 dB at every corner, AOUT's capacitance bounded.
     - ea_gain (ea.toml and ldo.toml), ea_aout_tau, trimmed_400 and trimmed_800 over 8 samples.
   * - P1
     - The logic could start with EN already high. With no reset pin and no initial values the code,
       CAL and DONE stay unknown and silicon could wake as done with any code.
     - high
     - EN low for at least three rising CLK edges after the supplies are valid (operating
       condition), no initial values in the RTL. Superseded by the supervisor's PORB, an
       asynchronous reset of every flop, so EN may now be tied to VDD18.
     - logic_reset (PORB asserted in every mode); cal_en_tied; en_after_reset_edges still holds
       in the whole bench.
   * - P2
     - A weak pull-up could not hold the pass gate off on a VIN ramp without IBIAS (rail near 4 V).
     - high
     - PMOS clamp MCL from X to VIN, on by default, released through a latch once IBIAS flows.
     - seq bench from all nodes discharged, VIN ramps of 1, 10 and 100 us (seq_peak).

Review of the first whole regulator
-----------------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 6 30 28

   * - tag
     - failing case
     - severity
     - fix
     - covered by
   * - R1
     - No current limit, and the amplifier winds up. A 10 Ohm short at tt draws 38 mA from VIN,
       VSET reaches 5.46 V and VOUT peaks at 5.48 V on release.
     - high
     - Current limit with foldback on MP and a pull-down on VSET driven by the limit's excess
       (doc/overload.md).
     - short bench at every corner (short_current, short_release_peak, limit_clear).
   * - R2
     - Local loop under 45 deg at light load (39 deg at no load, 41 to 44 deg at 10 uA).
     - high
     - RZ (4.5 kOhm) bypassed by CZ (0.4 pF) in series with Cf.
     - loop bench at 0, 10 uA, 100 uA, 400 uA and 800 uA (pm_global_rail, pm_local_rail).
   * - R3
     - Rail capacitance unstated, and 100 pF gives pm_local of 21 to 34 deg and a 100 uA step rings.
     - medium
     - Stated range 5 to 15 pF (README), benches take cl as a parameter.
     - pm_*_rail at 5, 10 and 15 pF, deviation_*_rail and settle_*_rail at 5 and 15 pF.
   * - R4
     - A 0 V source and a shorted port pair in ea, and no dummies at the VREF divider's ends, so LVS
       of the drawn cell fails.
     - high
     - NB port and VNB removed (the top ties fvf's NB to IBIAS), dummies at both ends of the
       divider, loop probes only in fvf and the top.
     - LVS of the drawn ea (signoff/ea.toml).
   * - R5
     - Benches power the logic up in a state silicon can't take, and silicon may wake with DONE = 1 and
       code 111111 or 000000.
     - medium
     - Bench-only preload through the co-simulation wrapper's wake pins (rtl/sar_trim.sv keeps no
       initial value).
     - seq cases 6 to 15 (seq_peak).
   * - R6
     - Several 5 V devices hold their gate oxide at the full input, 5.7 V at the ripple bench's
       peaks.
     - medium
     - No cheap fix (full 0/VIN gate drive). Stated as an operating condition in the README, and the
       list stands in doc/design-notes.md.
     - benches/stress.py over whole, ripple, seq, loadstep and line at ff_cold.
   * - R7
     - "32 samples" were 8 dies at four corners.
     - low
     - Wording in the README, and the residual over many dies from the model.
     - README; make residual (doc/residual.md, 1000 model dies).
   * - R8
     - AOUT settles in about one clock period in cal, so a decision could depend on the previous
       trial.
     - medium
     - Bound tau <= T / ln(1 + 4 dV / V_step) (doc/design-notes.md), AOUT kept short in the layout.
     - ea_aout_tau on the extracted ea at every corner.
   * - R9
     - Re-arm parks the rail for about 80 us with the load attached, and calibration time follows
       the clock, unstated.
     - low
     - Stated in the README's operating conditions. With the supervisor the rail is off, not
       parked, during a re-arm (about 100 us).
     - README, datasheet.

Review of the overload change
-----------------------------

The change in doc/overload.md was read against the specification, with concrete cases worked by
simulation on its prototype, before it was built.

.. list-table::
   :header-rows: 1
   :widths: 6 30 6 30 28

   * - tag
     - failing case
     - severity
     - fix
     - covered by
   * - C1
     - The loop bench's reason for wrapping the phase was wrong. Above about 12 pF at no load the
       local return ratio at XG turns over and its phase passes +180 deg near 3 MHz with 26 dB of
       gain left (ff_cold, 15 pF, 400 points a decade), so the loop is conditionally stable there and
       a wrapped margin alone can't show an encirclement. The closed loop was stable (a 20 uA pulse
       at 12.5 and 15 pF left 1.3e-11 V after 2 us).
     - low
     - Reason corrected in benches/loop.sp and doc/overload.md, and a closed-loop check added.
     - loadstep 0 <-> 100 uA at 5 and 15 pF, every corner (light_step_ring_hi, light_step_ring_lo).
   * - C2
     - The power-up load bound named the wrong corner. A 1.6 mA constant-current load from power-up
       held the rail at 0.20 V at ss_cold and started in 1.64 us at ss_hot. With mismatch the
       ss_cold folded limit is about 1.3 mA (worst of 8 samples 1.39 mA).
     - low
     - doc/overload.md and the README state the bound at ss_cold, 1.3 mA, above the 800 uA load.
     - short bench over 8 samples (exploration), README operating conditions.
   * - C3
     - Note, not a fault. Releasing a 2.3 mA overload in 10 ns at ff_cold overshoots to 3.473 V (under
       3.6 V), far outside the 100 ns load edges.
     - note
     - None.
     - short_release_peak (10 Ohm short released at every corner).

Cases worked that held were the 10 Ohm short at the four corners and the five crossings (1.68 to
2.90 mA, peak after release 3.2998 V at most), soft overloads of 3 Ohm to 2.2 kOhm (largest VIN
current 3.91 mA at 400 Ohm, ff_cold, no oscillation of the limit), the limit's knee (regulating at
1.5 mA in the worst ss_cold sample), the parked rail and start-up into 400 uA, 800 uA and 1.2 mA
(VSET at 0.69 uV at most while parked, 3.275 V reached 0.74 to 1.64 us after CAL falls), and the 60
points of the rail-range margin rows. That review did not work the load step at the range ends, the
whole and seq benches, rejection, line, mismatch of the margins and the extracted ea. These are
covered by the sign-off run.

Review of the drawn amplifier, the model and the datasheet
----------------------------------------------------------

R11 is closed by the supervisor. The other findings belong to the light-load and drawing work and
stand open in signoff/pending.

.. list-table::
   :header-rows: 1
   :widths: 6 30 6 30 28

   * - tag
     - failing case
     - severity
     - fix
     - covered by
   * - R10
     - A 0 -> 800 uA step undershoots 84.5 mV (10 pF) and 88.9 mV (15 pF) at ss_hot.
     - high
     - Open: light-load rows and a minimum MP current or more pull-down at X.
     - pending (r10_light_load).
   * - R11
     - The power-up the supervisor must guard: the rail sits at 1.13 to 1.25 V while VDD18 lags,
       the logic's unknown state runs the rail with an undefined code, EN tied to VDD18 never
       recalibrates, and nothing tells the driver when the rail is good.
     - high
     - supervisor (VIN lockout, VDD18 reset, VREF present, rail window), softstart, the off clamp
       in fvf, and ctrl with PORB, VINOK, RAILOK and PGOOD.
     - whole (rail_off, en_to_pgood, vout_at_pgood, pgood_window, cal_en_tied, ramp rows), seq
       cases 16 to 23, short (short_pgood), supervisor rows, sar bench.
   * - R12
     - 0 V probes VPG and VLP sit in design cells, so LVS of a drawn fvf or top can't match.
     - medium
     - Open: MP as its own cell, probes only in the loop bench's copy of the top.
     - pending (r12_probes).
   * - R13
     - div (w = 2) and RZ (w = 1) are at widths the kit's generator does not draw.
     - medium
     - div now has 33 units at w = 2.85 (kit width). RZ is open.
     - loop at every corner (pm_global, pm_global_rail); RZ pending (r13_rz_width).
   * - R14
     - The ss_cold operating point needs the transient fallback at 800 uA.
     - medium
     - Open.
     - pending (r14_operating_point).
   * - R15
     - mb_half_units is caught by 2 mV.
     - low
     - Open, with R10's light-load rows.
     - pending (r10_light_load).
   * - R16
     - The ring rows read solver noise and can't tell 10 deg from 60 deg.
     - medium
     - Open: a damping figure in the first 2 us after a light step.
     - pending (r16_damping).
   * - R17
     - The low-frequency rejection is the amplifier's supply sensitivity, and ripple and line run on
       nominal devices only.
     - low
     - Open.
     - pending (r17_rejection_dies).
   * - R18
     - Junction areas at F and MP's source, and wire estimates that a drawing would count twice.
     - low
     - Open, with the drawn fvf, pass and div.
     - pending (r18_layout_details).
   * - R19
     - Documents overstate or repeat figures.
     - low
     - Open.
     - pending (r19_documents).
   * - R20
     - The model's slope factors sit on a bound, c_x_vout is zeroed by a sign, and only the
       deviation is compared.
     - medium
     - Open.
     - pending (r20_model_fit).

Review of the supervisor plan
-----------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 6 30 28

   * - tag
     - failing case
     - severity
     - fix
     - covered by
   * - S1
     - Every threshold is a ratio to VREF, so PORB and VINOK release early when VREF rises with
       VDD18 or arrives late.
     - high
     - A VREF-present detector (an NMOS threshold at 0.1 uA, 0.85 to 1.04 V) ANDed into PORB and
       VINOK, and a release delay of 2.8 to 4.3 us on PORB.
     - seq cases 21 (VREF with VDD18) and 22 (VREF late): seq_porb_vdd18 and seq_porb_vref, read on
       the analog PORB node; sup_vref_trip.
   * - S2
     - A PGOOD row held to +-25 mV fails by construction, because a legal load step dips 60 mV.
     - medium
     - PGOOD reports the window (RAILOK): counted only with the output under 2.92 V or over 3.65 V
       past 5 us, and the output within 25 mV at PGOOD's rising edge.
     - whole (pgood_window, vout_at_pgood over 8 dies a corner), seq_pgood_bad.
   * - S3
     - With EN tied high, calibration can pass 100 us (the synchronizer's two edges, then EN's two).
     - medium
     - The EN and VINOK sample flops are reset by PORB itself and sample from the first edge, so
       DONE comes at the eighth edge after PORB.
     - whole with EN tied to VDD18 over ten clock phases (cal_en_tied); sar bench.
   * - S4
     - The soft-start clamp is a loop with two high-impedance nodes and no compensation.
     - medium
     - The OTA's current goes into a diode mirrored 20-fold into the sink, so VSET (Cg) is the only
       dominant node.
     - loop with the ramp held at 1.0 V, broken at softstart's VSET port (pm_clamp).
   * - S5
     - A short between two clock edges lets PGOOD return without a fresh qualification.
     - low
     - A fall of RAILOK or VINOK clears the qualification flops asynchronously.
     - sar bench (a 3 us RAILOK pulse between edges), short (short_pgood).
   * - D1
     - While VIN is low and IBIAS flows, the rail follows VIN part way; the EN-tied calibration time
       named no starting point.
     - low
     - Both stated; the time counts from VDD18 at 1.62 V.
     - Documents; rail_off and cal_en_tied conditions.
