# Tool report

Made by `kadlocksizer evaluate`. Each column is one corner. Currents are amplitudes at the stage-1 node of one ring.
The reference buffer drives the harmonic generator into held stage-1 nodes. The drive is the
fundamental at one clipping device's input, its phase error the largest distance of a drive's
fundamental from its place against the first, and the front end's supply current includes the
mirrors.
Each node has three injectors driven 120 degrees apart, and I0, I1 and I3 are those of their
summed current into the held node under the three drive waveforms at the corner's own reference.
The running rows come from the ring locked at f0 through the same drive, as the harmonic generator
delivers into each swinging stage-1 node (a / b), with the spur of the stage-3 difference from a
coherent FFT over 16 reference periods of the same run.
The lock relation uses I3 at the smallest drive. The margin P is that of the architecture's Lock range section.

| Figure | tt | ss_1v62_125c | ff_1v98_m40c |
|---|---|---|---|
| core_current_ua | 220.89 | 226.84 | 217.79 |
| f0_ghz | 1.1993 | 1.1994 | 1.1996 |
| core_v | 1.182 | 1.164 | 1.179 |
| stage1_mean_v | 0.528 | 0.548 | 0.512 |
| i_osc_ua | 135.52 | 145.10 | 124.00 |
| q | 1.267 | 1.303 | 1.195 |
| loop_close_ghz | 1.1969 | 1.1982 | 1.1973 |
| loop_gain_at_close | 1.0003 | 1.0000 | 1.0011 |
| reference_v | 0.40 | 0.36 | 0.44 |
| drive_v | 0.145 | 0.177 | 0.122 |
| drive_smallest_reference_v | 0.146 | 0.177 | 0.122 |
| drive_largest_reference_v | 0.145 | 0.177 | 0.122 |
| drive_settling_ns | 5.0 | 7.5 | 5.0 |
| drive_phase_error_deg | 0.88 | 9.56 | 10.93 |
| front_end_supply_rest_ma | 0.350 | 0.251 | 0.589 |
| front_end_supply_driven_ma | 0.456 | 0.410 | 0.537 |
| rest_ua | 0.14 | 0.16 | 0.14 |
| i0_ua | 0.04 | -1.15 | 1.21 |
| i1_ua | 0.84 | 10.27 | 6.72 |
| i1_bare_ua | 0.84 | 10.27 | 6.72 |
| i3_ua | 46.34 | 37.09 | 44.74 |
| i3_over_i1 | 55.288 | 3.612 | 6.658 |
| i3_smallest_drive_ua | 46.43 | 37.09 | 44.59 |
| i3_over_i1_largest_drive | 53.855 | 3.427 | 6.658 |
| running_smallest_reference_v | 0.36 | 0.36 | 0.36 |
| running_smallest_i0_ua | 20.85 / 22.34 | 14.34 / 15.55 | 22.07 / 23.59 |
| running_smallest_i1_ua | 0.15 / 0.58 | 6.91 / 6.70 | 5.13 / 5.53 |
| running_smallest_i3_ua | 17.61 / 17.94 | 13.54 / 13.75 | 18.35 / 19.23 |
| running_smallest_i1_over_i_osc | 0.004 | 0.048 | 0.045 |
| spur_smallest_drive_dbc | -55.57 | -30.92 | -32.27 |
| running_largest_reference_v | 0.44 | 0.44 | 0.44 |
| running_largest_i0_ua | 20.84 / 22.18 | 14.18 / 15.48 | 22.29 / 23.49 |
| running_largest_i1_ua | 0.24 / 0.66 | 7.33 / 7.12 | 5.43 / 5.65 |
| running_largest_i3_ua | 17.62 / 17.93 | 13.50 / 13.73 | 18.60 / 19.39 |
| running_largest_i1_over_i_osc | 0.005 | 0.051 | 0.046 |
| spur_largest_drive_dbc | -53.83 | -30.39 | -31.98 |
| centre_offset_pct | -0.041 | -0.444 | +0.388 |
| half_width_pct | 13.515 | 9.807 | 15.039 |
| edge_below_pct | 13.563 | 9.851 | 15.067 |
| edge_above_pct | 13.452 | 9.752 | 15.001 |
| margin_p_pct | 6.350 | 6.984 | 6.896 |
| shortfall_pct | 0.000 | 0.000 | 0.000 |
