# Tool report

This run was made in a clone of the project with tests/faults/flat_resistors.patch applied, so that the body of res_xhigh_po is flat over temperature as the kit's combined library leaves it, and its output was copied here from that clone's runs/pvt.

Made by `kadlocksizer evaluate --corners-file signoff/tripler-pvt.limits.toml --corners all --corner-workers 6 --work build/tool_pvt --out runs/pvt`. Each column is one corner. Currents are amplitudes at the stage-1 node of one ring.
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

| Figure | tt | ss_1v62_125c | ss_1v62_m40c | ff_1v98_m40c | tt_1v62_m40c | tt_1v62_125c | tt_1v98_m40c | tt_1v98_125c | ss_1v98_m40c | ss_1v98_125c | ff_1v62_m40c | ff_1v62_125c | ff_1v98_125c |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| core_current_ua | 220.89 | 226.81 | 279.05 | 217.77 | 260.27 | 205.71 | 240.75 | 204.04 | 260.12 | 225.59 | 188.87 | 185.31 | 181.90 |
| f0_ghz | 1.1993 | 1.1994 | 1.1998 | 1.1996 | 1.2000 | 1.1976 | 1.2000 | 1.2000 | 1.2000 | 1.1994 | 1.2000 | 1.2001 | 1.2001 |
| core_v | 1.182 | 1.163 | 1.333 | 1.179 | 1.262 | 1.078 | 1.269 | 1.097 | 1.347 | 1.188 | 1.160 | 0.992 | 1.003 |
| stage1_mean_v | 0.528 | 0.548 | 0.559 | 0.512 | 0.528 | 0.516 | 0.542 | 0.516 | 0.571 | 0.549 | 0.579 | 0.488 | 0.488 |
| i_osc_ua | 135.52 | 145.04 | 169.89 | 124.00 | 157.46 | 131.71 | 138.15 | 130.51 | 150.59 | 143.93 | 131.32 | 118.79 | 117.15 |
| q | 1.267 | 1.303 | 1.238 | 1.196 | 1.232 | 1.299 | 1.227 | 1.297 | 1.243 | 1.302 | 1.166 | 1.291 | 1.289 |
| loop_close_ghz | 1.1969 | 1.1982 | 1.1931 | 1.1973 | 1.1944 | 1.1966 | 1.1969 | 1.1988 | 1.1961 | 1.1978 | 1.1987 | 1.1992 | 1.1992 |
| loop_gain_at_close | 1.0003 | 1.0000 | 1.0017 | 1.0011 | 1.0019 | 1.0001 | 1.0010 | 1.0001 | 1.0009 | 1.0000 | 1.0010 | 1.0003 | 1.0003 |
| reference_v | 0.40 | 0.36 | 0.36 | 0.44 | 0.40 | 0.40 | 0.40 | 0.40 | 0.36 | 0.36 | 0.44 | 0.44 | 0.44 |
| drive_v | 0.146 | 0.175 | 0.112 | 0.123 | 0.118 | 0.170 | 0.117 | 0.182 | 0.116 | 0.180 | 0.119 | 0.165 | 0.189 |
| drive_smallest_reference_v | 0.146 | 0.175 | 0.112 | 0.123 | 0.118 | 0.170 | 0.117 | 0.183 | 0.116 | 0.180 | 0.119 | 0.165 | 0.189 |
| drive_largest_reference_v | 0.145 | 0.175 | 0.112 | 0.123 | 0.118 | 0.170 | 0.117 | 0.182 | 0.115 | 0.179 | 0.119 | 0.165 | 0.189 |
| drive_settling_ns | 7.5 | 15.0 | 17.5 | 7.5 | 12.5 | 10.0 | 10.0 | 12.5 | 15.0 | 15.0 | 10.0 | 7.5 | 7.5 |
| drive_phase_error_deg | 5.52 | 6.14 | 5.95 | 6.12 | 5.98 | 4.62 | 5.49 | 5.94 | 5.89 | 8.11 | 9.50 | 7.22 | 5.01 |
| front_end_supply_rest_ma | 0.546 | 0.432 | 0.352 | 0.745 | 0.428 | 0.530 | 0.574 | 0.787 | 0.463 | 0.637 | 0.541 | 0.664 | 0.998 |
| front_end_supply_driven_ma | 0.651 | 0.564 | 0.421 | 0.785 | 0.465 | 0.636 | 0.654 | 0.875 | 0.579 | 0.750 | 0.534 | 0.740 | 1.075 |
| reference_current_ua | 0.000 | 0.000 | 0.000 | 0.000 | 0.000 | 0.000 | 0.000 | 0.000 | 0.000 | 0.000 | 0.000 | 0.000 | 0.000 |
| rest_ua | 0.14 | 0.15 | -0.80 | 0.14 | -0.92 | 0.21 | 0.05 | 0.36 | -0.06 | 0.26 | 13.96 | 0.30 | 0.55 |
| i0_ua | -3.51 | -2.73 | -2.77 | -4.84 | -2.84 | -0.13 | -2.02 | 1.06 | -0.97 | -1.13 | -6.23 | 3.32 | 4.37 |
| i1_ua | 3.74 | 7.06 | 4.76 | 5.67 | 3.14 | 3.70 | 3.42 | 5.31 | 4.43 | 8.38 | 6.02 | 7.45 | 8.95 |
| i1_bare_ua | 3.74 | 7.06 | 4.76 | 5.67 | 3.14 | 3.70 | 3.42 | 5.31 | 4.43 | 8.38 | 6.02 | 7.45 | 8.95 |
| i3_ua | 41.85 | 33.87 | 26.04 | 41.20 | 29.36 | 36.68 | 35.95 | 42.91 | 32.36 | 36.25 | 31.56 | 36.66 | 48.51 |
| i3_over_i1 | 11.199 | 4.795 | 5.474 | 7.261 | 9.346 | 9.910 | 10.524 | 8.078 | 7.299 | 4.324 | 5.241 | 4.919 | 5.420 |
| i3_smallest_drive_ua | 41.59 | 33.87 | 26.04 | 40.14 | 29.12 | 36.33 | 35.82 | 41.54 | 32.36 | 36.25 | 31.00 | 35.50 | 44.49 |
| i3_over_i1_largest_drive | 10.408 | 4.993 | 5.926 | 7.261 | 9.754 | 9.641 | 9.934 | 7.941 | 7.542 | 4.522 | 5.241 | 4.919 | 5.420 |
| running_smallest_reference_v | 0.36 | 0.36 | 0.36 | 0.36 | 0.36 | 0.36 | 0.36 | 0.36 | 0.36 | 0.36 | 0.36 | 0.36 | 0.36 |
| running_smallest_i0_ua | 17.22 / 18.94 | 12.51 / 13.29 | 7.34 / 6.33 | 18.41 / 20.87 | 8.51 / 8.19 | 15.40 / 16.74 | 17.11 / 18.82 | 23.16 / 26.72 | 15.79 / 17.22 | 18.67 / 21.64 | 2.99 / 3.89 | 18.09 / 20.28 | 29.68 / 34.53 |
| running_smallest_i1_ua | 3.06 / 3.50 | 4.24 / 4.81 | 3.52 / 1.16 | 4.81 / 6.30 | 3.09 / 3.35 | 2.48 / 2.72 | 2.94 / 3.02 | 3.45 / 3.55 | 2.46 / 3.23 | 4.19 / 4.93 | 6.67 / 8.89 | 4.91 / 5.39 | 5.41 / 7.32 |
| running_smallest_i3_ua | 16.48 / 16.53 | 14.32 / 14.58 | 31.14 / 30.25 | 17.50 / 16.99 | 29.94 / 29.36 | 13.56 / 13.51 | 18.27 / 18.36 | 19.20 / 19.17 | 18.68 / 18.82 | 17.61 / 18.00 | 30.57 / 32.10 | 14.37 / 13.88 | 22.70 / 22.12 |
| running_smallest_i1_over_i_osc | 0.026 | 0.033 | 0.021 | 0.051 | 0.021 | 0.021 | 0.022 | 0.027 | 0.021 | 0.034 | 0.068 | 0.045 | 0.063 |
| spur_smallest_drive_dbc | -37.51 | -35.16 | -41.56 | -31.89 | -39.04 | -38.83 | -38.07 | -38.62 | -39.31 | -35.81 | not locked, 1813 degrees | -32.27 | -32.91 |
| running_largest_reference_v | 0.44 | 0.44 | 0.44 | 0.44 | 0.44 | 0.44 | 0.44 | 0.44 | 0.44 | 0.44 | 0.44 | 0.44 | 0.44 |
| running_largest_i0_ua | 17.61 / 18.95 | 12.44 / 13.17 | 7.27 / 6.56 | 18.85 / 21.18 | 8.60 / 8.33 | 15.44 / 16.65 | 17.63 / 18.94 | 23.82 / 26.85 | 16.11 / 17.31 | 19.13 / 21.79 | 3.21 / 3.83 | 18.30 / 20.16 | 30.51 / 34.79 |
| running_largest_i1_ua | 3.54 / 3.83 | 4.11 / 4.82 | 3.33 / 1.42 | 4.77 / 6.18 | 2.84 / 3.23 | 2.63 / 2.97 | 3.34 / 3.25 | 3.89 / 3.86 | 2.45 / 3.37 | 4.21 / 5.18 | 6.38 / 8.13 | 5.14 / 5.47 | 5.77 / 7.11 |
| running_largest_i3_ua | 16.44 / 16.51 | 14.12 / 14.36 | 30.89 / 30.18 | 17.36 / 17.10 | 29.80 / 29.32 | 13.33 / 13.32 | 18.46 / 18.56 | 18.75 / 18.84 | 18.79 / 18.95 | 16.98 / 17.56 | 30.97 / 32.52 | 13.99 / 13.63 | 22.31 / 21.86 |
| running_largest_i1_over_i_osc | 0.028 | 0.033 | 0.020 | 0.050 | 0.020 | 0.023 | 0.024 | 0.030 | 0.022 | 0.036 | 0.062 | 0.046 | 0.061 |
| spur_largest_drive_dbc | -36.58 | -35.24 | -40.92 | -32.29 | -38.76 | -38.10 | -37.50 | -36.94 | -39.10 | -35.10 | not locked, 1788 degrees | -31.85 | -31.88 |
| centre_offset_pct | -1.403 | -0.988 | -0.648 | -1.843 | -0.658 | -0.125 | -0.738 | +0.258 | -0.313 | -0.482 | -5.746 | +1.163 | +1.480 |
| half_width_pct | 12.105 | 8.961 | 6.192 | 13.536 | 7.505 | 10.616 | 10.566 | 12.274 | 8.645 | 9.671 | 10.118 | 11.575 | 14.733 |
| edge_below_pct | 12.153 | 9.006 | 6.204 | 13.564 | 7.507 | 10.792 | 10.568 | 12.271 | 8.648 | 9.719 | 10.115 | 11.566 | 14.724 |
| edge_above_pct | 12.043 | 8.907 | 6.177 | 13.499 | 7.503 | 10.399 | 10.563 | 12.277 | 8.643 | 9.611 | 10.121 | 11.586 | 14.746 |
| margin_p_pct | 8.490 | 7.838 | 7.304 | 9.182 | 7.320 | 6.483 | 7.445 | 6.691 | 6.777 | 7.043 | 15.315 | 8.113 | 8.611 |
| shortfall_pct | 0.000 | 0.000 | 1.127 | 0.000 | 0.000 | 0.000 | 0.000 | 0.000 | 0.000 | 0.000 | 5.200 | 0.000 | 0.000 |
