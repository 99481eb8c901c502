# ilmfastrail datasheet

ilmfastrail is a capless low-dropout regulator on SKY130's 5 V devices. It makes 3.30 V from a 4.5 to
5.5 V input for a transmit-driver rail that keys on and off in bursts, with 400 to 800 uA of load and
only 10 pF on the rail, from -40 to 125 C. A folded flipped-voltage-follower (FVF) stage with a fast
local loop drives the pass device and holds the rail through load edges. A PMOS-input folded-cascode
error amplifier sets the DC level through a slower global loop. At power-up a 6-bit SAR trims the
amplifier's offset, with the amplifier itself as the comparator, so you get the rail within 25 mV of
3.30 V on every die.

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

The IP comes in two parts. The analog top level, cells/ilmfastrail.spice, contains the error
amplifier (ea, drawn), the pass stage (fvf), the feedback divider (div), the level shifters
(lvlshift), the supervisor and the soft start. The logic, rtl/ctrl.sv around the SAR in
rtl/sar_trim.sv, is synthesised on the kit's hd cells and placed outside the analog top. You connect
the two as the pin table shows.

## Pins

Analog top level (cells/ilmfastrail.spice):

| pin | direction | domain | function |
|---|---|---|---|
| VIN | supply | VIN | input, 4.5 to 5.5 V, also the pass device's source |
| VSS | ground | both | ground of both domains and the substrate |
| VOUT | output | VIN | regulated rail, 3.30 V |
| VDD18 | supply | VDD18 | 1.8 V supply of the level shifters' logic side |
| VREF | input | analog | 1.20 V reference for the amplifier and the trim's divider |
| IBIAS | input | VIN | bias current, 5 uA into the pin, every bias in the IP is a copy of it |
| CMP | output | VDD18 | comparator output in calibration, 1 when AOUT is above its trip |
| CAL | input | VDD18 | 1 selects calibration, 0 selects run mode |
| TRIM0 to TRIM5 | input | VDD18 | trim code, binary, TRIM5 is the most significant bit |
| TRIMB0 to TRIMB5 | input | VDD18 | complement of TRIM0 to TRIM5 |
| PORB | output | VDD18 | 0 while VDD18 is under its threshold, VREF is absent, or VIN or IBIAS is absent |
| VINOK | output | VDD18 | 1 while VIN is above the lockout and VREF is present |
| RAILOK | output | VDD18 | 1 while VOUT is inside its window, 3.05 to 3.60 V |

With CAL high, both amplifier inputs sit on VREF, AOUT is disconnected from VSET, VSET is held at
VSS, X is held at VIN and the rail is discharged to 0 V. With CAL low, FB drives the amplifier and
AOUT drives VSET, which the soft start holds under its ramp until the amplifier takes over.

Logic (rtl/ctrl.sv with rtl/sar_trim.sv, 1.8 V, kit hd cells):

| pin | direction | domain | function |
|---|---|---|---|
| clk | input | VDD18 | 100 kHz clock, every register on its rising edge |
| en | input | VDD18 | calibration enable, sampled on clk and filtered over two samples; may be tied to VDD18 |
| cmp | input | VDD18 | from CMP |
| vinok, railok, porb | input | VDD18 | from VINOK, RAILOK, PORB; porb is an asynchronous reset |
| trim[5:0] | output | VDD18 | to TRIM5 to TRIM0 |
| trim_n[5:0] | output | VDD18 | to TRIMB5 to TRIMB0 |
| cal | output | VDD18 | to CAL, high in reset, wait, calibration and lockout |
| done | output | VDD18 | high once the code is found |
| pgood | output | VDD18 | power good, for the driver: the rail is regulating inside its window |

## Operating conditions

| condition | value |
|---|---|
| VIN | 4.5 to 5.5 V, ripple and transients included (gate oxide, see below) |
| VDD18 | 1.62 to 1.98 V |
| VREF | 1.20 V, through up to 1 kOhm (the trim's divider draws 0.43 uA) |
| IBIAS | 5 uA into the pin, 4 to 6 uA over the corners |
| clk | 100 kHz |
| load | 0 to 800 uA, edges of 100 ns or slower |
| rail capacitance | 5 to 15 pF |
| constant-current load present at power-up | under 1.3 mA |
| temperature | -40 to 125 C |

### Power-up and calibration

You may bring up VIN, VDD18, VREF, IBIAS and clk in any order, and you may tie en to VDD18. The
supervisor holds the logic in reset (PORB low) until VDD18 is above its release threshold and VREF
is present, and the logic waits until en and VINOK have each been seen high on two clock edges.
Until the code is found the rail is off (0 V), with the load attached. This holds once VIN has
passed its low range. While VIN is still low and IBIAS flows, the off clamp can't hold the pass
device off, so the rail follows VIN part of the way up for as long as VIN stays low. It falls to 0 V
as VIN rises further. PGOOD stays low.

| mode | condition | CAL | rail | PGOOD |
|---|---|---|---|---|
| reset | PORB low: VDD18 under its threshold, VREF absent, or VIN or IBIAS absent | 1 | off | 0 |
| wait | en or VINOK not yet seen high twice | 1 | off | 0 |
| calibration | the SAR runs for 8 clock edges (78 us at 100 kHz) | 1 | off | 0 |
| ramp | done and VINOK | 0 | jumps to about 1.3 V, then follows the soft start to 3.30 V | 0 |
| good | RAILOK and VINOK seen high on two clock edges after the ramp starts | 0 | 3.30 V | 1 |
| lockout | done, VINOK low (VIN under the lockout) | 1, code kept | off | 0 |
| fault | done, RAILOK low (short, overload, rail outside 3.05 to 3.60 V) | 0 | current-limited | 0 |

The logic decides bit 5 at the third clock edge after en and VINOK are seen high (after PORB, with
en tied to VDD18) and bits 4 to 0 at the following five, and done rises at the eighth, so the
calibration time follows the clock. With en tied to VDD18, and VIN, VREF and IBIAS already present,
the calibration time counts from VDD18 reaching 1.62 V, the bottom of its range. The search starts
at PORB's release, which comes at most PORB's delay after that point because the release threshold
is 1.44 V, so a slower VDD18 rise does not lengthen the time. At done the rail jumps to the FVF's
floor (1.25 to 1.46 V) and rises with the soft-start ramp at about 0.3 V/us, and PGOOD rises two
clock edges after RAILOK, about 20 us after done. PGOOD falls without waiting for the clock when
RAILOK or VINOK falls, and returns only after two fresh clock edges. PGOOD reports the window, not
the load-step accuracy: a legal load step that dips 60 mV leaves it high.

A VIN dip under the lockout turns the rail off and keeps the code, and the rail ramps again when
VIN returns, with no new calibration. A VDD18 dip under the reset threshold, or a loss of VREF,
resets the logic and a new calibration follows. To recalibrate by hand, hold en low for two clock
samples and raise it again. The rail is off for about 100 us with the load attached, so your load
must tolerate that.

| threshold | design value | over corners and 8 dies (the sign-off run, supervisor bench, schematic) |
|---|---|---|
| VIN lockout, rising | 4.15 V | 4.115 to 4.157 V |
| VIN lockout, falling | 3.90 V | 3.872 to 3.908 V |
| VDD18 reset, released | 1.44 V | 1.437 to 1.449 V |
| VDD18 reset, asserted | 1.25 V | 1.243 to 1.253 V |
| VREF present | 0.93 V | 0.85 to 1.04 V |
| RAILOK rising, at VOUT | 3.046 V | 3.029 to 3.060 V |
| RAILOK hysteresis | 35 mV | 27 to 39 mV |
| RAILOK high trip, at VOUT | 3.60 V | 3.586 to 3.606 V |
| PORB release delay after VDD18 and VREF are good | 2.8 to 4.3 us | over corners, nominal devices |

![start-up with EN tied to VDD18](startup.png)

The curve is drawn by doc/startup_curve.py from `make startup-curve` (the seq bench's case 16 at
tt, schematic with the extracted ea): VIN rises first, VDD18 follows 100 us later with en tied to
it, PORB rises a few microseconds after VDD18, DONE comes at the eighth clock edge after PORB, the
rail ramps to 3.30 V, and PGOOD follows two clock edges later.

### Limits on use

- Keep a constant-current load present at power-up under 1.3 mA. The current limit folds back while
  VOUT is under about 1 V, and its lowest folded value, at ss_cold with mismatch, is 1.3 mA. A
  resistive load is harmless, because its current falls with VOUT.
- The current limit holds the output within 25 mV up to 1.5 mA (ss_cold) to 2.6 mA (ff_cold). With
  VOUT shorted, the VIN current is 1.7 to 2.9 mA, and the rail recovers without overshoot when the
  short is released (doc/overload.md).
- Keep VIN, ripple and transients included, at or below 5.5 V. Several 5 V devices hold their gate
  oxide at the full input, because the switch drives swing from 0 to VIN (doc/design-notes.md,
  device stress). The ripple bench's 0.2 V on a 5.5 V input (5.7 V peaks) is a test condition only.
- PGOOD, VINOK, RAILOK and PORB are 1.8 V outputs and read 0 while VDD18 is absent. While VDD18
  ramps, PGOOD follows it to about 0.36 V for the first 0.36 us before the output buffer holds it
  low, under a 1.8 V input's low threshold.

## Electrical characteristics

Every analog figure below is from a transistor-level simulation with the kit's models at the corners tt
(5.0 V, 27 C), ss_hot (4.5 V, 125 C, high R and C), ss_cold (4.5 V, -40 C, high R and C) and ff_cold
(5.5 V, -40 C, low R and C). The mismatch rows run 8 fixed-seed dies, and die k is the same die at
every corner. The table is typed by doc/datasheet_table.py from the sign-off run's values.csv, so
rerun `make datasheet` after each sign-off run.

<!-- electrical table: generated by doc/datasheet_table.py from build/signoff/ldo/spec/values.csv; rerun it after a sign-off run -->

Run: `signoff run signoff/ldo.toml`, read from build/signoff/ldo/spec/values.csv. Typical is tt; min and max are taken over the corners (tt, ss_hot, ss_cold, ff_cold) and, where the conditions say so, the mismatch dies, loads and rail capacitances, with where each fell in parentheses.

Netlist: "ea extracted" means the extracted layout of ea (capacitance only) with fvf, div, lvlshift, supervisor, softstart as schematics, whatever the run's own netlist column prints. "schematic" rows simulate schematics alone, and "logic" rows come from the logic's own bench or flow.

**Regulation**

| parameter | conditions | min | typ | max | unit | limit | bench | netlist |
|---|---|---|---|---|---|---|---|---|
| output voltage, nominal devices | 800 uA, after calibration | 3.298 (ff_cold) | 3.2981 | 3.2982 (ss_hot) | V | 3.275 to 3.325 | whole | ea extracted |
| output voltage after calibration | 400 uA, 8 dies | 3.2958 (ss_hot, die 6) | 3.2959 to 3.3002 | 3.3003 (ss_hot, die 5) | V | 3.275 to 3.325 | whole | ea extracted |
| output voltage after calibration | 800 uA, 8 dies | 3.2959 (ff_cold, die 6) | 3.2959 to 3.3002 | 3.3004 (ss_hot, die 5) | V | 3.275 to 3.325 | whole | ea extracted |
| output error before trim | code 100000, 800 uA, 8 dies | -13.255 (ss_cold, die 4) | -12.551 to 2.9028 | 3.8994 (ss_cold, die 1) | mV | printed (-25 to 25) | untrimmed | ea extracted |
| line regulation | VIN 4.5 to 5.5 V, 800 uA | 0.090647 (ff_cold) | 0.095525 | 0.12793 (ss_hot) | mV | <= 15 | line | ea extracted |
| supply rejection | 0.2 V peak at 100 kHz on VIN, 800 uA | 56.579 (ss_hot) | 64.429 | 71.943 (ff_cold) | dB | >= 24, stretch >= 32 | ripple | ea extracted |
| quiescent current | VIN current less the load, IBIAS included | - | 113.02 | - | uA | <= 130 | whole | ea extracted |

**Load transient**

| parameter | conditions | min | typ | max | unit | limit | bench | netlist |
|---|---|---|---|---|---|---|---|---|
| undershoot | 400 -> 800 uA in 100 ns, 10 pF | 6.542 (ff_cold) | 11.093 | 20.306 (ss_hot) | mV | <= 80, stretch <= 20 | loadstep | ea extracted |
| overshoot | 800 -> 400 uA in 100 ns, 10 pF | 5.797 (ff_cold) | 10.035 | 19.673 (ss_hot) | mV | <= 80, stretch <= 20 | loadstep | ea extracted |
| undershoot | as above, 5 and 15 pF | 6.4665 (ff_cold, 5 pF) | 11.191 to 11.201 | 20.426 (ss_hot, 15 pF) | mV | <= 80 | loadstep | ea extracted |
| overshoot | as above, 5 and 15 pF | 5.7242 (ff_cold, 5 pF) | 10.062 to 10.2 | 19.684 (ss_hot, 15 pF) | mV | <= 80 | loadstep | ea extracted |
| settling, 1 us after the edge | 400 -> 800 uA, 10 pF | 0.0002578 (ff_cold) | 0.011933 | 0.1907 (ss_hot) | mV | <= 5 | loadstep | ea extracted |
| settling, 1 us after the edge | 800 -> 400 uA, 10 pF | 0.00027253 (ff_cold) | 0.011828 | 0.17914 (ss_hot) | mV | <= 5 | loadstep | ea extracted |
| settling, 1 us after the edge | 400 -> 800 uA, 5 and 15 pF | 0.00028591 (ff_cold, 15 pF) | 0.011964 to 0.012069 | 0.19077 (ss_hot, 15 pF) | mV | <= 5 | loadstep | ea extracted |
| settling, 1 us after the edge | 800 -> 400 uA, 5 and 15 pF | 0.00029503 (ff_cold, 15 pF) | 0.011653 to 0.011865 | 0.17936 (ss_hot, 5 pF) | mV | <= 5 | loadstep | ea extracted |
| ringing, last 5 us at 100 uA | 0 -> 100 uA, 5 and 15 pF | 4.5698e-08 (ff_cold, 15 pF) | 7.6452e-08 to 8.5595e-08 | 1.7626e-06 (ss_hot, 5 pF) | mV | <= 1 | loadstep | ea extracted |
| ringing, last 5 us at no load | 100 uA -> 0, 5 and 15 pF | 1.9671e-08 (ff_cold, 15 pF) | 2.2744e-08 to 3.4754e-08 | 1.9935e-07 (ss_hot, 5 pF) | mV | <= 1 | loadstep | ea extracted |

**Stability**

| parameter | conditions | min | typ | max | unit | limit | bench | netlist |
|---|---|---|---|---|---|---|---|---|
| phase margin, global loop | 400 and 800 uA, 10 pF | 82.06 (ff_cold, 800 uA) | 82.314 to 82.342 | 82.974 (ss_cold, 400 uA) | deg | >= 45 | loop | ea extracted |
| phase margin, local loop | 400 and 800 uA, 10 pF | 53.535 (ff_cold, 800 uA) | 55.417 to 56.318 | 58.631 (ss_hot, 400 uA) | deg | >= 45 | loop | ea extracted |
| phase margin, global loop | 0 to 800 uA, 5 to 15 pF | 81.942 (ff_cold, 15 pF, 0 uA) | 82.231 to 82.37 | 83.007 (ss_cold, 5 pF, 100 uA) | deg | >= 45 | loop | ea extracted |
| phase margin, local loop | 0 to 800 uA, 5 to 15 pF | 51.355 (ff_cold, 15 pF, 0 uA) | 52.001 to 62.11 | 64.028 (ss_hot, 5 pF, 0 uA) | deg | >= 45 | loop | ea extracted |

**Start-up and calibration**

| parameter | conditions | min | typ | max | unit | limit | bench | netlist |
|---|---|---|---|---|---|---|---|---|
| calibration time | EN to DONE, 100 kHz, 8 dies | 78.001 (ff_cold, die 8) | 78.001 to 78.002 | 78.003 (ss_cold, die 5) | us | <= 100 | whole | ea extracted |
| start-up time | DONE to VOUT within 25 mV | 6.3611 (ff_cold) | 9.143 | 13.565 (ss_hot) | us | <= 20 | whole | ea extracted |
| start-up peak | DONE to the first load edge | 3.2979 (ff_cold) | 3.298 | 3.298 (tt) | V | <= 3.6 | whole | ea extracted |
| peak output over power sequences | 23 sequences, from all nodes discharged | - | 3.3121 | 3.3124 (ss_hot, case 18) | V | <= 3.6 | seq | ea extracted |
| calibration time, EN tied to VDD18 | VDD18 at 1.62 V to DONE, ten clock phases | 73.003 (tt, clkph=3.5e-06) | 73.003 to 82.003 | 84.004 (ss_cold, clkph=4.5e-06) | us | <= 100 | whole | ea extracted |
| rail before DONE | supplies rising in 1 us, from 10 us after they start; on a slower VIN rise the row fails, as the rail follows VIN while VIN is low | 7e-05 (tt) | 7e-05 | 0.00043 (ss_hot) | V | <= 0.1 | whole | ea extracted |
| soft-start ramp, 10 to 90 % | FVF floor to final value | 4.5379 (ff_cold) | 6.5116 | 9.5678 (ss_hot) | us | 3 to 15 | whole | ea extracted |
| soft-start settling | floor to within 25 mV | 6.02 (ff_cold) | 8.7767 | 13.152 (ss_hot) | us | 5 to 15 | whole | ea extracted |
| largest dip in the ramp | below the running maximum | 0 (tt) | 0 | 0 (tt) | mV | <= 10 | whole | ea extracted |
| peak at the hand-over | DONE to the first load edge | 3.2979 (ff_cold) | 3.298 | 3.298 (tt) | V | <= 3.35 | whole | ea extracted |
| soft-start clamp margin | ramp held at 1.0 V | 80.304 (ss_cold) | 82.565 | 83.991 (ff_cold) | deg | >= 45 | loop | ea extracted |

**Power good**

| parameter | conditions | min | typ | max | unit | limit | bench | netlist |
|---|---|---|---|---|---|---|---|---|
| EN to PGOOD | 100 kHz | 98.001 (tt) | 98.001 | 108 (ss_hot) | us | <= 130 | whole | ea extracted |
| output at PGOOD's rising edge | 8 dies | 3.2957 (tt, die 6) | 3.2957 to 3.2998 | 3.3001 (ss_hot, die 5) | V | 3.275 to 3.325 | whole | ea extracted |
| PGOOD high outside 2.92 to 3.65 V | whole bench, 8 dies, spans over 5 us | 0 (tt, die 1) | 0 | 0 (tt, die 1) | count | <= 0 | whole | ea extracted |
| PGOOD fall after a short | 10 Ohm, logic woken in the good state | 0.0835 (ff_cold) | 0.08976 | 0.10088 (ss_hot) | us | <= 5 | short | ea extracted |
| PGOOD before the short | logic woken in the good state | 1.62 (ss_cold) | 1.8 | 1.98 (ff_cold) | V | >= 1.5 | short | ea extracted |
| output at the end of a sequence | 12 sequences ending valid with EN high | 3.298 (ff_cold, case 2) | 3.2981 to 3.2982 | 3.2983 (ss_hot, case 17) | V | 3.275 to 3.325 | seq | ea extracted |
| VDD18 at PORB's rising edges | 21 sequences, analog node | 1.62 (ss_hot, case 1) | 1.8 | 1.98 (ff_cold, case 1) | V | >= 1.35 | seq | ea extracted |
| VREF at PORB's rising edges | 21 sequences, analog node | 1.1995 (ff_cold, case 1) | 1.1996 | 1.1997 (ss_hot, case 4) | V | >= 1.1 | seq | ea extracted |
| PORB rises, VREF at 0 V or IBIAS absent | 2 sequences | 0 (tt, case 20) | 0 | 0 (tt, case 20) | count | <= 0 | seq | ea extracted |
| PGOOD high outside the good mode | 23 sequences | 0 (tt, case 1) | 0 | 0 (tt, case 1) | count | <= 0 | seq | ea extracted |
| calibrations after a VIN dip | 3.5 V for 50 us after DONE | 1 (tt) | 1 | 1 (tt) | count | <= 1 | seq | ea extracted |
| DONE low after a VDD18 dip | 0.8 V for 20 us after DONE | 102.19 (ff_cold) | 102.21 | 102.28 (ss_cold) | us | >= 50 | seq | ea extracted |

**Supervisor**

| parameter | conditions | min | typ | max | unit | limit | bench | netlist |
|---|---|---|---|---|---|---|---|---|
| VIN lockout, rising | 8 dies | 4.115 (ss_hot, die 8) | 4.1176 to 4.151 | 4.157 (ss_cold, die 6) | V | 4.05 to 4.35 | supervisor | schematic |
| VIN lockout, falling | 8 dies | 3.8719 (ss_hot, die 8) | 3.872 to 3.9059 | 3.908 (ss_cold, die 6) | V | 3.75 to 4.05 | supervisor | schematic |
| VIN lockout hysteresis | 8 dies | 242.98 (ff_cold, die 4) | 243 to 246 | 250.32 (ss_cold, die 1) | mV | >= 100 | supervisor | schematic |
| VDD18 reset, released | 8 dies | 1.4374 (ff_cold, die 3) | 1.4376 to 1.4466 | 1.4492 (ss_cold, die 2) | V | 1.35 to 1.55 | supervisor | schematic |
| VDD18 reset, asserted | 8 dies | 1.2434 (ss_hot, die 8) | 1.2435 to 1.2525 | 1.2526 (ff_cold, die 2) | V | >= 1.15 | supervisor | schematic |
| RAILOK rising, at VOUT | 8 dies | 3.0289 (ss_hot, die 2) | 3.0309 to 3.0579 | 3.0599 (ss_cold, die 3) | V | 3 to 3.1 | supervisor | schematic |
| RAILOK hysteresis | 8 dies | 26.664 (ss_cold, die 2) | 33.143 to 36.704 | 38.807 (ss_hot, die 5) | mV | 20 to 80 | supervisor | schematic |
| RAILOK high trip, at VOUT | 8 dies | 3.5861 (tt, die 7) | 3.5861 to 3.6052 | 3.6064 (ss_hot, die 5) | V | 3.55 to 3.65 | supervisor | schematic |
| VREF-present trip | 8 dies | 0.85149 (ss_hot, die 4) | 0.9219 to 0.94187 | 1.0424 (ss_cold, die 8) | V | 0.75 to 1.1 | supervisor | schematic |
| RAILOK fall after a short | VOUT falling from 3.3 V | 0.073344 (ff_cold, die 7) | 0.081715 to 0.087573 | 0.094775 (ss_cold, die 1) | us | <= 1 | supervisor | schematic |
| VINOK, VIN absent | VDD18 present | -2.0619e-06 (ss_cold) | 0.00014049 to 0.00014049 | 0.00027656 (ss_hot) | V | <= 0.2 | supervisor | schematic |
| RAILOK, VIN absent | VDD18 present | -1.1405e-05 (ff_cold) | 0.00017268 to 0.00017268 | 0.00036114 (ss_hot) | V | <= 0.2 | supervisor | schematic |
| PORB, VIN absent | VDD18 present | -1.0103e-05 (ff_cold) | 0.0001661 | 0.00052841 (ss_hot) | V | <= 0.2 | supervisor | schematic |
| VINOK, IBIAS absent | VIN and VDD18 present | 0.00014453 (ss_cold) | 0.00028661 to 0.00028661 | 0.00040737 (ff_cold) | V | <= 0.2 | supervisor | schematic |
| RAILOK, IBIAS absent | VIN and VDD18 present | 0.00014456 (ss_cold) | 0.00028668 to 0.00028668 | 0.00040755 (ff_cold) | V | <= 0.2 | supervisor | schematic |
| PORB, IBIAS absent | VIN and VDD18 present | 0.00013473 (ss_cold) | 0.00026829 to 0.00026829 | 0.00038282 (ff_cold) | V | <= 0.2 | supervisor | schematic |
| VIN current | bias included | - | 5.45 | - | uA | <= 6 | supervisor | schematic |

**Overload**

| parameter | conditions | min | typ | max | unit | limit | bench | netlist |
|---|---|---|---|---|---|---|---|---|
| VIN current in a short | 10 Ohm to VSS, from 2 us after it closes | 1.6833 (ss_hot) | 2.2241 | 2.9065 (ff_cold) | mA | <= 5 | short | ea extracted |
| peak output after the short | 15 us after release | 3.2995 (ff_cold) | 3.2996 | 3.2997 (ss_cold) | V | <= 3.6 | short | ea extracted |
| output voltage at 1.2 mA | code 100000 | 3.2994 (ff_cold) | 3.2996 | 3.2996 (ss_cold) | V | 3.275 to 3.325 | short | ea extracted |

**Error amplifier**

| parameter | conditions | min | typ | max | unit | limit | bench | netlist |
|---|---|---|---|---|---|---|---|---|
| open-loop gain | run mode, VSET at 2.1 V | 84.689 (ss_hot) | 88.354 | 89.246 (ff_cold) | dB | >= 70 | ea | ea extracted |
| gain sign, dVSET/dFB | run mode | -1 (tt) | -1 | -1 (tt) | 1 | -1.5 to -0.5 | ea | ea extracted |
| global crossover estimate | gm_in into Cg, over 2.75 | 0.61238 (ss_hot) | 0.94868 | 1.4148 (ff_cold) | MHz | >= 0.5 | ea | ea extracted |
| trim step | one code, input-referred | 0.52175 (ss_hot) | 0.53143 | 0.53143 (tt) | mV | 0.3 to 0.6 | ea | ea extracted |
| trim range, code 111111 | input-referred | 16.441 (ss_hot) | 16.746 | 16.746 (tt) | mV | 15 to 30 | ea | ea extracted |
| trim range, code 000000 | input-referred | -16.734 (tt) | -16.734 | -16.429 (ss_hot) | mV | -30 to -15 | ea | ea extracted |
| trim margin | 8 dies | 9.73 (ss_cold, die 4) | 10.46 to 18.39 | 18.39 (tt, die 5) | mV | >= 0 | ea | ea extracted |
| VIN current | IBIAS excluded | - | 27.98 | - | uA | <= 32 | ea | ea extracted |
| AOUT time constant in calibration | at the comparator's trip | 9.3799 (ff_cold) | 11.072 | 11.072 (tt) | us | <= 13 | ea | ea extracted |

**Level shifters**

| parameter | conditions | min | typ | max | unit | limit | bench | netlist |
|---|---|---|---|---|---|---|---|---|
| VIN current in run mode | CAL low, AOUT at 2.1 V | 0.09891 (ss_hot) | 0.17853 | 0.3545 (ff_cold) | uA | <= 1 | lvlshift | schematic |
| AOUT to CMP delay | worst edge, hd buffer load | 0.50097 (ff_cold) | 0.67653 | 1.0679 (ss_hot) | ns | <= 100 | lvlshift | schematic |
| CAL to CAL_HV, CALB_HV delay | worst of four, 50 fF | 4.2866 (ff_cold) | 6.3041 | 8.7505 (ss_hot) | ns | <= 100 | lvlshift | schematic |
| CAL_HV, VDD18 absent | VIN ramped up | 4.4998 (ss_hot) | 4.9999 | 5.4999 (ff_cold) | V | >= 4 | lvlshift | schematic |
| CALB_HV, VDD18 absent | VIN ramped up | 7.0544e-09 (ss_cold) | 9.0298e-09 | 2.0419e-08 (ss_hot) | V | <= 0.5 | lvlshift | schematic |
| CAL_HV, VDD18 lost | in run mode | 4.4997 (ss_hot) | 4.9999 | 5.4999 (ff_cold) | V | >= 4 | lvlshift | schematic |
| CALB_HV, VDD18 lost | in run mode | 7.8231e-09 (ff_cold) | 1.3844e-08 | 1.2955e-07 (ss_hot) | V | <= 0.5 | lvlshift | schematic |

**Logic**

| parameter | conditions | min | typ | max | unit | limit | bench | netlist |
|---|---|---|---|---|---|---|---|---|
| bench failures | Icarus, behavioural amplifier | - | 0 | - | count | <= 0 | sar | logic |
| outputs unknown after reset | Icarus | - | 0 | - | count | <= 0 | sar | logic |
| code error under co-simulation | d_cosim with the kit's hd buffers | 0 (tt) | 0 | 0 (tt) | count | 0 to 0 | sarcosim | logic |
| DONE edge after EN | d_cosim, rising CLK edges | 8 (tt) | 8 | 8 (tt) | edges | 8 to 8 | sarcosim | logic |
| PGOOD edge after EN | d_cosim, rising CLK edges | 10 (tt) | 10 | 10 (tt) | edges | 10 to 10 | sarcosim | logic |
| setup slack | ss and ff Liberty, 5% derate | - | 5.2469 | - | ns | >= 0 | flow | logic |
| hold slack | ss and ff Liberty, 5% derate | - | 0.177 | - | ns | >= 0 | flow | logic |
| route violations | detailed routing | - | 0 | - | count | <= 0 | flow | logic |

**Model**

| parameter | conditions | min | typ | max | unit | limit | bench | netlist |
|---|---|---|---|---|---|---|---|---|
| model agreement | load-step deviation, worse edge | 5.3596 (ss_cold) | 10.081 | 15.951 (ff_cold) | % | <= 20 | model | model against transistors |

<!-- end of generated electrical table -->

## Curves

The curves are drawn by doc/datasheet_curves.py from the record-only benches benches/curve_loadstep.sp
and benches/curve_loop.sp, which `make datasheet` runs through build/datasheet.toml (signoff/ldo.toml
with benches/datasheet_benches.toml appended). Every curve is a transistor-level run with the
extracted ea (capacitance only) and the schematics of fvf, div and lvlshift, nominal devices. The
load-step, loop-gain, rejection, noise, drift and residual curves were drawn on the tree before the
supervisor, the soft start and the 33-unit divider and were not redrawn; the start-up curve above is
from this tree.

### Load step

`signoff sim build/datasheet.toml curve_loadstep --corner ss_hot --samples 0`, 400 to 800 uA and
back with 100 ns edges on 10 pF, at ss_hot, the worst corner for deviation in the sign-off run.

![load step at ss_hot](datasheet_loadstep.png)

The rail dips 20.4 mV at 5.054 us, halfway up the rising edge, rebounds 5.6 mV above its final
level at 5.20 us, and stays within 1 mV of it from 5.64 us and within 0.1 mV from 6.14 us. On the
falling edge the rail peaks 19.8 mV high at the end of the edge (15.10 us), dips 5.3 mV under its
final level at 15.21 us, and stays within 1 mV from 15.61 us. Both loads settle to 3.2997 V, so the
load regulation is under 0.01 mV. These match the sign-off run's loadstep figures at ss_hot (20.39
and 19.80 mV).

### Loop gain

`signoff sim build/datasheet.toml curve_loop --corner tt,ss_hot --samples 0 --at iload=0,4e-4,8e-4`,
10 pF. Each loop is broken at its own probe by double injection, as in the loop bench (the global
loop at the amplifier's FB input, the local loop at the pass device's gate), with the other loop
closed. Solid lines are tt and dashed lines ss_hot.

![loop gain and phase of both loops](datasheet_loop.png)

| loop | corner | gain at 10 Hz, 0 / 400 / 800 uA | crossover, 0 / 400 / 800 uA | phase margin |
|---|---|---|---|---|
| global | tt | 79.4 / 79.4 / 79.4 dB | 0.94 / 0.94 / 0.94 MHz | 82.4 to 82.5 deg |
| global | ss_hot | 75.8 / 75.8 / 75.6 dB | 0.61 / 0.61 / 0.61 MHz | 82.9 to 83.0 deg |
| local | tt | 54.3 / 70.2 / 73.5 dB | 18 / 62 / 73 MHz | 55.1 to 57.7 deg |
| local | ss_hot | 53.4 / 69.5 / 71.0 dB | 12 / 48 / 56 MHz | 58.0 to 58.3 deg |

The global loop is a single dominant pole at the amplifier's output, and its crossover and margin
do not move with the load. The local loop's gain and crossover rise with the load, because the pass
device's transconductance does. Note that at no load the local phase comes within 1 deg of -180 deg
near 1.2 MHz (tt) with 43 dB of gain left, so the loop is conditionally stable there. The sign-off
run's light-load ringing rows (0 <-> 100 uA at 5 and 15 pF) check this in closed loop.

### Supply rejection against frequency

`make psrr` draws this figure from the Verilog-A model (models/ilmfastrail.va), with its parameters
taken from block runs at each corner, from 1 Hz to 10 MHz at 800 uA and 10 pF. The circles are AC
runs of the transistors (extracted ea) at the same corners. The record, with the command that made
it, is doc/psrr.md.

![rejection against frequency](psrr.png)

| corner | model, 100 kHz | transistors, 100 kHz | model, 1 Hz | model, 10 MHz |
|---|---|---|---|---|
| tt | 65.1 dB | 64.3 dB | 78.9 dB | 7.7 dB |
| ss_hot | 57.5 dB | 56.5 dB | 74.5 dB | 6.2 dB |
| ss_cold | 62.5 dB | 61.2 dB | 76.0 dB | 7.7 dB |
| ff_cold | 73.6 dB | 71.6 dB | 79.7 dB | 9.3 dB |

The model reads within 2 dB of the transistors at 100 kHz. Both show a sharp peak of the rejection
near 40 kHz, where two paths from VIN to the rail cancel. Which paths these are has not been
analysed. Above the
global crossover the rejection falls with the local loop's gain, and near 10 MHz little is left.

### Output noise density

`make noise` estimates the output noise from ngspice's `.noise` analysis of the transistors (extracted
ea) in run mode at 800 uA and 10 pF, nominal devices. The logic is static in run mode. It is an
estimate from `.noise` (ngspice has no periodic noise analysis), and VREF and IBIAS are taken as
noiseless. The record is doc/noise.md.

![output noise density](noise.png)

| corner | 1 kHz | 100 kHz | 1 MHz | 10 Hz to 1 MHz | poly resistors' share |
|---|---|---|---|---|---|
| tt | 533 nV/rtHz | 148 nV/rtHz | 103 nV/rtHz | 134.8 uV rms | 41.4 % |
| ss_hot | 586 nV/rtHz | 187 nV/rtHz | 108 nV/rtHz | 158.7 uV rms | 39.1 % |
| ss_cold | 503 nV/rtHz | 136 nV/rtHz | 87 nV/rtHz | 121.3 uV rms | 40.6 % |
| ff_cold | 488 nV/rtHz | 118 nV/rtHz | 90 nV/rtHz | 111.4 uV rms | 43.8 % |

Below about 10 kHz the error amplifier's flicker noise dominates. The feedback divider gives almost
all of the resistors' share. The kit gives the fully-on 5 V NMOS switch S1 a negative thermal noise,
so the figures read low by up to 3.2 % in rms (ff_cold). doc/noise.md gives both values.

### Trim drift over temperature

`make drift` calibrates 16 mismatch dies of the transistors (extracted ea) at -40 C and at 125 C
with the logic, then runs each code at the other end on the same die. Every die stays inside
3.30 V +- 25 mV. The worst error is -7.77 mV (calibrated at 125 C, run at -40 C), and the code moves
by at most two steps. The record is doc/drift.md.

### Calibration residual

`make residual` runs the SAR search on the model over 1000 dies at tt and reads the output at
800 uA after trim. Each model die draws its input offset, trim unit and divider ratio from normal
distributions whose means and spreads were measured on 16 mismatch dies of the transistors
(extracted ea) by the model bench's block runs. The record is doc/residual.md.

![calibration residual](residual.png)

| input offset sigma | trim unit, mean and sigma | residual sigma | worst residual | outside 3.30 V +- 25 mV |
|---|---|---|---|---|
| 3.02 mV | 0.263 mV, 0.033 mV | 1.68 mV | -6.73 mV | 0 of 1000 |

The divider's ratio (sigma 174 ppm, about 1.6 mV at the output) is the largest part of the
residual, because the calibration does not see the divider.

### Layout of the error amplifier

ea is drawn by layout/ea.py and is 207 x 136 um. Its extracted netlist (capacitance only) stands in
every transistor-level figure above.

![ea layout](ea_layout.png)
