# Crossings of the specification's ranges (outside CI)

Run by `make crossings` (signoff sim on build/crossings.toml, a copy of signoff/ldo.toml with the five
corners of benches/crossing_corners.toml appended), on the schematic, nominal devices (no mismatch
samples): the short benches (loadstep, loop, ripple, line, untrimmed, ea, lvlshift, seq) and the whole
bench with its logic.

| corner | process | VIN | temperature | passives | logic supply, bias |
|---|---|---|---|---|---|
| ff_hot_lowv | ff | 4.5 V | 125 C | low | 1.62 V, 6 uA |
| ss_cold_lowrc | ss | 4.5 V | -40 C | low | 1.62 V, 4 uA |
| ff_cold_highrc | ff | 5.5 V | -40 C | high | 1.98 V, 6 uA |
| sf_hot | sf | 4.5 V | 125 C | typical | 1.62 V, 4 uA |
| fs_cold | fs | 5.5 V | -40 C | typical | 1.98 V, 6 uA |

Every block kept working at each crossing, and every binding row held (worst value over the five):

| row | worst at the crossings |
|---|---|
| function_tt | 3.297846 V (ss_cold_lowrc) |
| function | 3.297846 V (ss_cold_lowrc) |
| startup_time | 1.4414 us (sf_hot) |
| startup_peak | 3.29834 V (ff_cold_highrc) |
| deviation_under | 21.2935 mV (sf_hot) |
| deviation_over | 17.9063 mV (sf_hot) |
| settle_rise | 0.0946637 mV (sf_hot) |
| settle_fall | 0.0884169 mV (sf_hot) |
| psrr | 59.2131 dB (sf_hot) |
| line_regulation | 0.116858 mV (ff_hot_lowv) |
| pm_global | 82.90761 deg (ff_hot_lowv iload=0.0008) |
| pm_local | 68.9956 deg (ff_hot_lowv iload=0.0004) |
| ea_gain | 83.9896 dB (sf_hot) |
| ea_trim_step | 0.536984 mV (ff_hot_lowv) |
| ea_trim_range_pos | 16.6745 mV (ss_cold_lowrc) |
| ea_trim_range_neg | -16.6555 mV (ss_cold_lowrc) |
| ea_crossover | 0.725241 MHz (sf_hot) |
| lvlshift_run_current | 0.354516 uA (ff_cold_highrc) |
| lvlshift_down_delay | 1.28122 ns (sf_hot) |
| lvlshift_up_delay | 8.30571 ns (sf_hot) |
| lvlshift_default_calhv | 4.49964 V (sf_hot) |
| lvlshift_default_calbhv | 1.5838e-08 V (sf_hot) |
| lvlshift_lost_calhv | 4.49932 V (sf_hot) |
| lvlshift_lost_calbhv | 7.93009e-08 V (sf_hot) |
| seq_peak | 3.299116 V (ff_cold_highrc seqcase=1) |
| en_after_reset_edges | 2 us (ff_hot_lowv) |

Rows stated at typical alone are not binding here, but `signoff sim --corner` holds them to these
corners too, so the run (and `make crossings`) exits non-zero: the error amplifier's own current read
34.1 uA at ff_hot_lowv against its 32 uA budget, which is a tt figure; the quiescent current read
124.2 uA there (limit 130 uA, at tt). The stretch row for a 20 mV undershoot was missed at sf_hot (21.3 mV), as it
is at ss_hot. Also run, with the supply alone moved to the ripple bench's span (signoff sim
signoff/ldo.toml loop loadstep ripple --at vdd=4.3,5.7 at the four sign-off corners): undershoot
24.6 mV and overshoot 21.1 mV at ss_hot 4.3 V, rejection 57.1 dB at ss_hot 5.7 V, pm_global 83.0 deg,
pm_local 68.3 deg at ff_cold 4.3 V.
