# Tool report

Made by `kadlocksizer evaluate`. Each column is one corner. Currents are amplitudes at the stage-1 node of one ring.
I0, I1 and I3 are those of the net current of the clipper and canceller into the held node under the
corner's own drive, and bare is the clipper alone. The running rows come from the ring locked at f0,
as the mirrors and canceller deliver into each swinging stage-1 node (a / b), with the spur of the
stage-3 difference from a coherent FFT over 16 reference periods of the same run.
The lock relation uses I3 at the smallest drive. The margin P is that of the architecture's Lock range section.

| Figure | tt | ss_1v62_125c | ff_1v98_m40c |
|---|---|---|---|
| core_current_ua | 206.17 | 203.96 | 209.11 |
| f0_ghz | 1.1983 | 1.2000 | 1.1994 |
| core_v | 1.169 | 1.145 | 1.170 |
| stage1_mean_v | 0.531 | 0.558 | 0.510 |
| i_osc_ua | 118.35 | 125.68 | 109.01 |
| q | 1.258 | 1.298 | 1.184 |
| loop_close_ghz | 1.1972 | 1.1995 | 1.1986 |
| loop_gain_at_close | 1.0002 | 1.0001 | 1.0008 |
| drive_v | 0.600 | 0.540 | 0.660 |
| rest_ua | -0.69 | 5.37 | -5.07 |
| i0_ua | -0.18 | 12.69 | -3.61 |
| i1_ua | 0.29 | 4.97 | 16.02 |
| i1_bare_ua | 58.66 | 50.77 | 93.29 |
| i3_ua | 25.88 | 19.08 | 37.53 |
| i3_over_i1 | 88.660 | 3.839 | 2.343 |
| i3_smallest_drive_ua | 18.56 | 19.08 | 21.18 |
| i3_over_i1_largest_drive | 1.961 | 0.867 | 2.343 |
| running_smallest_drive_v | 0.540 | 0.540 | 0.540 |
| running_smallest_i0_ua | 9.40 / 9.40 | 18.26 / 18.26 | 7.98 / 7.98 |
| running_smallest_i1_ua | 19.81 / 19.81 | 5.57 / 5.57 | 23.92 / 23.92 |
| running_smallest_i3_ua | 12.41 / 12.41 | 12.22 / 12.22 | 19.82 / 19.82 |
| running_smallest_i1_over_i_osc | 0.167 | 0.044 | 0.219 |
| spur_smallest_drive_dbc | -24.02 | -37.17 | -17.81 |
| running_largest_drive_v | 0.660 | 0.660 | 0.660 |
| running_largest_i0_ua | 12.91 / 12.91 | 22.06 / 22.06 | 13.54 / 13.54 |
| running_largest_i1_ua | 5.93 / 5.93 | 21.88 / 21.88 | 9.67 / 9.67 |
| running_largest_i3_ua | 16.04 / 16.04 | 14.05 / 14.05 | 27.27 / 27.27 |
| running_largest_i1_over_i_osc | 0.050 | 0.174 | 0.089 |
| spur_largest_drive_dbc | -29.36 | -21.12 | -34.67 |
| centre_offset_pct | +0.194 | +2.221 | +0.525 |
| half_width_pct | 6.232 | 5.846 | 8.201 |
| edge_below_pct | 6.362 | 5.842 | 8.244 |
| edge_above_pct | 6.086 | 5.850 | 8.151 |
| margin_p_pct | 6.591 | 9.775 | 7.110 |
| shortfall_pct | 0.505 | 3.933 | 0.000 |
