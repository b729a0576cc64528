# Tool report

Made by `kadlocksizer evaluate`. Each column is one corner. Currents are amplitudes at the stage-1 node of one ring.
The lock relation uses I3 at the smallest drive. The margin P is that of the architecture's Lock range section.

| Figure | tt | ss_1v62_125c | ff_1v98_m40c |
|---|---|---|---|
| core_current_ua | 205.01 | 207.03 | 204.84 |
| f0_ghz | 1.1982 | 1.1976 | 1.1992 |
| core_v | 1.168 | 1.143 | 1.168 |
| stage1_mean_v | 0.531 | 0.546 | 0.518 |
| i_osc_ua | 115.44 | 123.11 | 106.62 |
| q | 4.979 | 3.671 | 5.000 |
| loop_close_ghz | 1.1985 | 1.1976 | 1.1997 |
| loop_gain_at_close | 1.0002 | 1.0001 | 1.0002 |
| drive_v | 0.600 | 0.540 | 0.660 |
| i0_ua | -2.15 | 8.33 | -4.80 |
| i1_ua | 85.87 | 72.43 | 147.07 |
| i3_ua | 37.46 | 25.91 | 59.57 |
| i3_over_i1 | 0.436 | 0.358 | 0.405 |
| i3_smallest_drive_ua | 26.63 | 25.91 | 34.80 |
| i3_over_i1_largest_drive | 0.408 | 0.336 | 0.405 |
| centre_offset_pct | 0.830 | 2.707 | 1.749 |
| half_width_pct | 2.317 | 2.867 | 3.265 |
| edge_below_pct | 2.461 | 3.057 | 3.329 |
| edge_above_pct | 2.165 | 2.665 | 3.196 |
| margin_p_pct | 7.590 | 10.539 | 9.035 |
| shortfall_pct | 5.424 | 7.874 | 5.839 |
