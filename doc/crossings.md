# Crossings of the specification's ranges (outside CI)

The four sign-off corners pair process, supply, temperature and passives in fixed ways. The five
crossings below combine the ends of those ranges differently, and the regulator must work at each.

You run them with `make crossings`, outside CI. The target runs `signoff sim` on
build/crossings.toml, a copy of signoff/ldo.toml with the corners of benches/crossing_corners.toml
appended, over the short benches (loadstep, loop, ripple, line, untrimmed, ea, lvlshift, seq, short)
and the whole bench with its logic. Devices are nominal (no mismatch samples), the error amplifier is
extracted from its layout and the other blocks are schematics.

| corner | process | VIN | temperature | passives | logic supply, bias |
|---|---|---|---|---|---|
| ff_hot_lowv | ff | 4.5 V | 125 C | low | 1.62 V, 6 uA |
| ss_cold_lowrc | ss | 4.5 V | -40 C | low | 1.62 V, 4 uA |
| ff_cold_highrc | ff | 5.5 V | -40 C | high | 1.98 V, 6 uA |
| sf_hot | sf | 4.5 V | 125 C | typical | 1.62 V, 4 uA |
| fs_cold | fs | 5.5 V | -40 C | typical | 1.98 V, 6 uA |

Every block kept working at each crossing, and every binding row held. The worst value over the
five crossings, from `make crossings` on this tree (the short bench run by the same command's
`signoff sim build/crossings.toml short`):

| row | worst at the crossings |
|---|---|
| function_tt, function | 3.2978 V (ss_cold_lowrc) |
| startup_time | 1.52 us (sf_hot) |
| startup_peak | 3.2983 V (ff_cold_highrc) |
| deviation_under, deviation_over | 18.7 / 17.2 mV (sf_hot) |
| settle_rise, settle_fall | 0.117 / 0.110 mV (sf_hot) |
| psrr | 58.6 dB (sf_hot) |
| line_regulation | 0.119 mV (ff_hot_lowv) |
| pm_global | 81.6 deg (ff_hot_lowv, 800 uA) |
| pm_local | 50.6 deg (ff_cold_highrc, 800 uA) |
| pm_global_rail | 81.5 deg (ff_hot_lowv, 15 pF, no load) |
| pm_local_rail | 48.7 deg (ff_hot_lowv, 15 pF, no load) |
| deviation_*_rail, settle_*_rail | 18.8 / 17.2 mV, 0.117 mV (sf_hot, 15 pF) |
| light_step_ring_hi, light_step_ring_lo | 3.1e-7 mV (sf_hot, 15 pF) |
| short_current | 2.90 mA (ff_cold_highrc) |
| short_release_peak | 3.2998 V (ff_cold_highrc) |
| limit_clear | 3.2993 V (ss_cold_lowrc) |
| ea_gain | 84.1 dB (sf_hot) |
| ea_trim_step | 0.537 mV (ff_hot_lowv) |
| ea_trim_range_pos, ea_trim_range_neg | +16.65 / -16.65 mV (ss_cold_lowrc) |
| ea_crossover | 0.684 MHz (sf_hot) |
| ea_aout_tau | 9.61 us (fs_cold) |
| lvlshift_run_current | 0.354 uA (ff_cold_highrc) |
| lvlshift_down_delay, lvlshift_up_delay | 0.93 / 8.31 ns |
| lvlshift_default_*, lvlshift_lost_* | CAL_HV 4.4993 V at least, CALB_HV 7.9e-8 V at most (sf_hot) |
| seq_peak | 3.3453 V (ff_hot_lowv, logic woken with code 111111) |
| en_after_reset_edges | 2 us |

Rows stated at typical alone are not binding here, but `signoff sim --corner` holds them to these
corners too, so the run (and `make crossings`) exits non-zero. The error amplifier's own current read
34.1 uA at ff_hot_lowv against its 32 uA budget, which is a tt figure, and the quiescent current read
127.3 uA there (limit 130 uA, at tt). The local margin at the rail range's upper end is lowest here,
48.7 deg at ff_hot_lowv with 15 pF and no load, against 51.7 deg at the sign-off corners.
