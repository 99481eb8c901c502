# Review table: the plan's faults DR1 to DR9 and the runs that show each fixed

The findings are those of the plan's design review (ilmfastrail design review of the architecture,
tags DR1 to DR9). "The sign-off run" is `signoff run signoff/ldo.toml` on this tree (schematic, kind models: every
block as transistors, no block drawn yet), the run that .ci/run makes. Figures are from the schematic.

| tag | finding, in short | fix in the design | shown by | status |
|---|---|---|---|---|
| DR1 | local loop: wrong gain formula, narrow Cf window, deviation budgeted at the wrong corner | T(s) from the node equations (cells/fvf.spice header); Cf = 2.25 pF; MP Vov ~0.3 V; I_MC = 30 uA | loop bench at 400 and 800 uA, every corner: pm_local 69.0 deg at worst (ff_cold, 400 uA); loadstep at ss_hot: 23.9 mV under, 20.5 mV over; fault cf_undersized (0.2 pF) drops pm_local to 16.9 deg | shown on the schematic; extracted runs wait for the drawn ea |
| DR2 | trim step followed 1/(gm/ID); range and step could not both hold; a code found cold over-corrects hot | Iu from a replica pair at the input's density, unbalanced by VREF/73 from a res_high_po divider (cells/ea.spice) | ea bench, every corner: step 0.522 to 0.531 mV, range +-16.44 mV at worst (ss_hot); ea_trim_cover over 8 samples a corner | step and range shown; the drift target (calibrate at -40 C, run at 125 C) is pending |
| DR3 | start-up figures counted the bench's own load edges | window [DONE, first load edge), final = mean of its last 5 us (benches/startup.py) | tests/test_startup.py: a late excursion after the load edge leaves t_start and peak unchanged, one inside the window moves them; missing DONE and a short window fail | shown |
| DR4 | the whole bench alone would break the CI aim | 165 us run, tmax 50 ns, kit cells only at the logic's pins | one whole-bench mismatch sample at ss_cold: 15.5 s (run-folder times, 6 jobs in parallel); .ci/run on a clean clone, 193 s and 216 s in two runs on 8 cores | shown |
| DR5 | rejection and settling leaned on a global gain that ss_hot lacks; MC's well unstated; FB pole | Cg = 3.6 pF for 0.65 MHz at ss_hot; MC's n-well on VOUT; 0.2 pF MIM across the divider's top units | ripple at ss_hot: 57.3 dB (the lowest of four corners); pm_global at ff_cold: 83.0 deg | shown on the schematic |
| DR6 | with VIN before VDD18 or IBIAS nothing held the rail parked | up-shifter resolves to cal without VDD18 (detector, lvlshift); Mpd gated from CAL_HV; clamp on X until IBIAS flows (fvf) | seq bench, five sequences from all nodes discharged, every corner: peak 3.299 V at worst; lvlshift rows: CAL_HV at VIN, CALB_HV < 0.2 uV with VDD18 absent or lost | shown |
| DR7 | EN high before the supplies are valid can latch a wrong code | operating condition (README, rtl/sar_trim.sv): EN rises after the supplies and three CLK edges; EN low re-arms | seq cases 2 and 5 (EN tied high): rail at or below 3.30 V; the row en_after_reset_edges holds the whole bench to the condition | limit stated; the VIN lockout and VDD18 reset are pending (pgood) |
| DR8 | EN was an asynchronous reset; one runt drops the rail | EN sampled twice on the clock; no asynchronous reset | sar bench: runts in reset, search and run change nothing (1831 checks, 0 failures, 0 unknowns); fault sar_async_en_reset caught (1138 failures) | shown |
| DR9 | comparator trip and settling errors optimistic | CMP sampled at the deciding edge, a whole period after the trial; EA gain >= 70 dB; AOUT 24 fF in cal | ea bench: gain 84.6 dB at worst (ss_hot); trimmed rows over 8 samples at four corners: 3.2964 to 3.3013 V | shown on the schematic |
