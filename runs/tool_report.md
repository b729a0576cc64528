# Tool report

Made by `kadlocksizer evaluate`. Each column is one corner. Currents are amplitudes at the stage-1 node of one ring.
The reference buffer drives the harmonic generator into held stage-1 nodes. The drive is the
fundamental at one clipping device's input, its phase error the largest distance of a drive's
fundamental from its place against the first, and the front end's supply current includes the
mirrors. The settling is that of the slowest drive. The reference current is the largest magnitude
of the mean current out of the reference source, at rest and at each reference amplitude.
Each node has three injectors driven 120 degrees apart, and I0, I1 and I3 are those of their
summed current into the held node under the three drive waveforms at the corner's own reference.
The running rows come from the ring locked at f0 through the same drive, as the harmonic generator
delivers into each swinging stage-1 node (a / b), with the spur of the stage-3 difference from a
coherent FFT over 16 reference periods of the same run.
The lock relation uses I3 at the smallest drive. The margin P is that of the architecture's Lock range section.

| Figure | tt | ss_1v62_125c | ss_1v62_m40c | ff_1v98_m40c |
|---|---|---|---|---|
| core_current_ua | 220.89 | 226.77 | 278.70 | 217.77 |
| f0_ghz | 1.1993 | 1.1994 | 1.1998 | 1.1996 |
| core_v | 1.182 | 1.163 | 1.333 | 1.179 |
| stage1_mean_v | 0.528 | 0.548 | 0.559 | 0.512 |
| i_osc_ua | 135.52 | 145.00 | 169.33 | 123.96 |
| q | 1.267 | 1.303 | 1.236 | 1.196 |
| loop_close_ghz | 1.1969 | 1.1981 | 1.1932 | 1.1973 |
| loop_gain_at_close | 1.0003 | 1.0000 | 1.0017 | 1.0011 |
| reference_v | 0.40 | 0.36 | 0.36 | 0.44 |
| drive_v | 0.146 | 0.177 | 0.110 | 0.120 |
| drive_smallest_reference_v | 0.146 | 0.177 | 0.110 | 0.120 |
| drive_largest_reference_v | 0.145 | 0.177 | 0.110 | 0.120 |
| drive_settling_ns | 7.5 | 15.0 | 20.0 | 10.0 |
| drive_phase_error_deg | 5.52 | 6.15 | 7.60 | 5.53 |
| front_end_supply_rest_ma | 0.546 | 0.466 | 0.330 | 0.697 |
| front_end_supply_driven_ma | 0.651 | 0.593 | 0.403 | 0.741 |
| reference_current_ua | 0.000 | 0.000 | 0.000 | 0.000 |
| rest_ua | 0.14 | 0.16 | -0.78 | 0.13 |
| i0_ua | -3.51 | -2.45 | -3.07 | -4.40 |
| i1_ua | 3.74 | 6.71 | 5.04 | 5.73 |
| i1_bare_ua | 3.74 | 6.71 | 5.04 | 5.73 |
| i3_ua | 41.85 | 35.46 | 24.79 | 39.20 |
| i3_over_i1 | 11.199 | 5.285 | 4.920 | 6.843 |
| i3_smallest_drive_ua | 41.59 | 35.46 | 24.79 | 38.30 |
| i3_over_i1_largest_drive | 10.408 | 5.477 | 5.309 | 6.843 |
| running_smallest_reference_v | 0.36 | 0.36 | 0.36 | 0.36 |
| running_smallest_i0_ua | 17.22 / 18.94 | 12.94 / 13.52 | 6.88 / 5.99 | 17.47 / 19.70 |
| running_smallest_i1_ua | 3.06 / 3.50 | 4.15 / 4.52 | 3.68 / 1.54 | 4.93 / 6.02 |
| running_smallest_i3_ua | 16.48 / 16.53 | 14.23 / 14.46 | 30.52 / 29.67 | 17.00 / 16.58 |
| running_smallest_i1_over_i_osc | 0.026 | 0.031 | 0.022 | 0.049 |
| spur_smallest_drive_dbc | -37.51 | -35.53 | -40.76 | -31.97 |
| running_largest_reference_v | 0.44 | 0.44 | 0.44 | 0.44 |
| running_largest_i0_ua | 17.61 / 18.95 | 12.84 / 13.41 | 6.81 / 6.24 | 17.96 / 20.00 |
| running_largest_i1_ua | 3.54 / 3.83 | 3.99 / 4.55 | 3.50 / 1.80 | 4.94 / 5.93 |
| running_largest_i3_ua | 16.44 / 16.51 | 14.08 / 14.29 | 30.28 / 29.62 | 16.89 / 16.73 |
| running_largest_i1_over_i_osc | 0.028 | 0.031 | 0.021 | 0.048 |
| spur_largest_drive_dbc | -36.58 | -35.63 | -40.02 | -32.31 |
| centre_offset_pct | -1.403 | -0.893 | -0.759 | -1.675 |
| half_width_pct | 12.105 | 9.388 | 5.924 | 12.919 |
| edge_below_pct | 12.153 | 9.433 | 5.936 | 12.948 |
| edge_above_pct | 12.043 | 9.333 | 5.911 | 12.882 |
| margin_p_pct | 8.490 | 7.690 | 7.478 | 8.918 |
| shortfall_pct | 0.000 | 0.000 | 1.568 | 0.000 |
