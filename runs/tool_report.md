# Tool report

Made by `kadlocksizer evaluate`. Each column is one corner. Currents are amplitudes at the stage-1 node of one ring.
The ideal stand-in of the targets file drives the harmonic generator in place of the reference buffer.
I0, I1 and I3 are those of the net current of the clipper and canceller into the held node under
the drive waveform at the corner's own reference, and bare is the clipper with its canceller off.
The running rows come from the ring locked at f0 through the same drive, as the harmonic generator
delivers into each swinging stage-1 node (a / b), with the spur of the stage-3 difference from a
coherent FFT over 16 reference periods of the same run.
The lock relation uses I3 at the smallest drive. The margin P is that of the architecture's Lock range section.

| Figure | tt | ss_1v62_125c | ff_1v98_m40c |
|---|---|---|---|
| core_current_ua | 211.84 | 211.28 | 213.27 |
| f0_ghz | 1.1988 | 1.1981 | 1.1995 |
| core_v | 1.175 | 1.153 | 1.174 |
| stage1_mean_v | 0.531 | 0.559 | 0.510 |
| i_osc_ua | 125.75 | 134.38 | 115.02 |
| q | 1.263 | 1.303 | 1.190 |
| loop_close_ghz | 1.1971 | 1.1972 | 1.1982 |
| loop_gain_at_close | 1.0002 | 1.0000 | 1.0009 |
| reference_v | 0.40 | 0.36 | 0.44 |
| drive_v | 0.600 | 0.540 | 0.660 |
| drive_smallest_reference_v | 0.540 | 0.540 | 0.540 |
| drive_largest_reference_v | 0.660 | 0.660 | 0.660 |
| drive_settling_ns | stand-in | stand-in | stand-in |
| drive_phase_error_deg | stand-in | stand-in | stand-in |
| front_end_supply_rest_ma | stand-in | stand-in | stand-in |
| front_end_supply_driven_ma | stand-in | stand-in | stand-in |
| rest_ua | 0.06 | 5.38 | -3.77 |
| i0_ua | 0.04 | 12.66 | -7.14 |
| i1_ua | 0.00 | 9.01 | 4.97 |
| i1_bare_ua | 47.57 | 46.33 | 67.87 |
| i3_ua | 21.79 | 17.08 | 30.58 |
| i3_over_i1 | 7156.184 | 1.895 | 6.158 |
| i3_smallest_drive_ua | 15.22 | 17.08 | 14.95 |
| i3_over_i1_largest_drive | 1.937 | 0.740 | 6.158 |
| running_smallest_reference_v | 0.36 | 0.36 | 0.36 |
| running_smallest_i0_ua | 7.84 / 7.84 | 17.08 / 17.08 | 3.32 / 3.32 |
| running_smallest_i1_ua | 17.45 / 17.45 | 6.33 / 6.33 | 27.97 / 27.97 |
| running_smallest_i3_ua | 8.27 / 8.27 | 10.52 / 10.52 | 11.41 / 11.40 |
| running_smallest_i1_over_i_osc | 0.139 | 0.047 | 0.243 |
| spur_smallest_drive_dbc | -25.23 | -34.61 | -16.81 |
| running_largest_reference_v | 0.44 | 0.44 | 0.44 |
| running_largest_i0_ua | 10.82 / 10.82 | 20.73 / 20.73 | 6.88 / 6.88 |
| running_largest_i1_ua | 4.26 / 4.26 | 24.42 / 24.42 | 11.49 / 11.49 |
| running_largest_i3_ua | 10.62 / 10.62 | 12.02 / 12.02 | 15.52 / 15.52 |
| running_largest_i1_over_i_osc | 0.034 | 0.182 | 0.100 |
| spur_largest_drive_dbc | -31.40 | -20.87 | -31.33 |
| centre_offset_pct | -0.008 | +2.175 | -1.238 |
| half_width_pct | 4.790 | 4.877 | 5.461 |
| edge_below_pct | 4.888 | 5.029 | 5.498 |
| edge_above_pct | 4.682 | 4.710 | 5.420 |
| margin_p_pct | 6.299 | 9.704 | 8.231 |
| shortfall_pct | 1.616 | 4.995 | 2.811 |
