# Tool report

Made by `kadlocksizer evaluate`. Each column is one corner. Currents are amplitudes at the stage-1 node of one ring.
The ideal stand-in of design/targets.toml drives both clippers in place of the reference buffer.
I0, I1 and I3 are those of the net current of the clipper and canceller into the held node under the
drive waveform at the corner's own reference, and bare is the clipper with its canceller off. The
running rows come from the ring locked at f0 through the same drive, as the mirrors and canceller
deliver into each swinging stage-1 node (a / b), with the spur of the stage-3 difference from a
coherent FFT over 16 reference periods of the same run.
The lock relation uses I3 at the smallest drive. The margin P is that of the architecture's Lock range section.

| Figure | tt | ss_1v62_125c | ff_1v98_m40c |
|---|---|---|---|
| core_current_ua | 219.93 | 220.47 | 220.22 |
| f0_ghz | 1.1993 | 1.1989 | 1.1997 |
| core_v | 1.182 | 1.162 | 1.179 |
| stage1_mean_v | 0.530 | 0.561 | 0.506 |
| i_osc_ua | 135.06 | 145.07 | 122.32 |
| q | 1.270 | 1.308 | 1.199 |
| loop_close_ghz | 1.1969 | 1.1977 | 1.1979 |
| loop_gain_at_close | 1.0003 | 1.0000 | 1.0010 |
| reference_v | 0.40 | 0.36 | 0.44 |
| drive_v | 0.600 | 0.540 | 0.660 |
| drive_smallest_reference_v | 0.540 | 0.540 | 0.540 |
| drive_largest_reference_v | 0.660 | 0.660 | 0.660 |
| drive_settling_ns | stand-in | stand-in | stand-in |
| front_end_supply_rest_ma | stand-in | stand-in | stand-in |
| front_end_supply_driven_ma | stand-in | stand-in | stand-in |
| rest_ua | -0.69 | 5.31 | -5.00 |
| i0_ua | -0.16 | 12.37 | -3.46 |
| i1_ua | 0.25 | 4.76 | 15.72 |
| i1_bare_ua | 57.67 | 50.04 | 91.16 |
| i3_ua | 25.45 | 18.77 | 36.73 |
| i3_over_i1 | 100.437 | 3.946 | 2.336 |
| i3_smallest_drive_ua | 18.31 | 18.77 | 20.86 |
| i3_over_i1_largest_drive | 1.971 | 0.872 | 2.336 |
| running_smallest_reference_v | 0.36 | 0.36 | 0.36 |
| running_smallest_i0_ua | 9.22 / 9.22 | 17.75 / 17.75 | 7.92 / 7.92 |
| running_smallest_i1_ua | 19.48 / 19.48 | 5.40 / 5.40 | 23.51 / 23.51 |
| running_smallest_i3_ua | 12.04 / 12.04 | 11.82 / 11.82 | 19.33 / 19.33 |
| running_smallest_i1_over_i_osc | 0.144 | 0.037 | 0.192 |
| spur_smallest_drive_dbc | -24.53 | -37.09 | -18.63 |
| running_largest_reference_v | 0.44 | 0.44 | 0.44 |
| running_largest_i0_ua | 12.61 / 12.61 | 21.34 / 21.34 | 13.33 / 13.33 |
| running_largest_i1_ua | 5.70 / 5.71 | 21.52 / 21.52 | 9.34 / 9.34 |
| running_largest_i3_ua | 15.50 / 15.50 | 13.34 / 13.34 | 26.55 / 26.55 |
| running_largest_i1_over_i_osc | 0.042 | 0.148 | 0.076 |
| spur_largest_drive_dbc | -29.84 | -21.68 | -34.12 |
| centre_offset_pct | +0.194 | +2.043 | +0.557 |
| half_width_pct | 5.338 | 4.947 | 7.110 |
| edge_below_pct | 5.396 | 5.031 | 7.133 |
| edge_above_pct | 5.275 | 4.853 | 7.084 |
| margin_p_pct | 6.591 | 9.496 | 7.161 |
| shortfall_pct | 1.316 | 4.643 | 0.076 |
