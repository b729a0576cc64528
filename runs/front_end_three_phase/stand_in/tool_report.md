# Tool report

Made by `kadlocksizer evaluate --targets design/front_end_three_phase_targets.toml --netlist build/front_end_three_phase/ring.spice --clipper-netlist build/front_end_three_phase/injector.spice --work build/three_phase_stand_in --out runs/front_end_three_phase/stand_in`. Each column is one corner. Currents are amplitudes at the stage-1 node of one ring.
The ideal stand-in of the targets file drives the harmonic generator in place of the reference buffer.
Each node has three injectors driven 120 degrees apart, and I0, I1 and I3 are those of their
summed current into the held node under the three drive waveforms at the corner's own reference.
The running rows come from the ring locked at f0 through the same drive, as the harmonic generator
delivers into each swinging stage-1 node (a / b), with the spur of the stage-3 difference from a
coherent FFT over 16 reference periods of the same run.
The lock relation uses I3 at the smallest drive. The margin P is that of the architecture's Lock range section.

| Figure | tt | ss_1v62_125c | ff_1v98_m40c |
|---|---|---|---|
| core_current_ua | 213.67 | 217.36 | 211.99 |
| f0_ghz | 1.1989 | 1.1987 | 1.1995 |
| core_v | 1.176 | 1.155 | 1.174 |
| stage1_mean_v | 0.529 | 0.549 | 0.514 |
| i_osc_ua | 126.26 | 135.57 | 115.67 |
| q | 1.263 | 1.305 | 1.186 |
| loop_close_ghz | 1.1972 | 1.1979 | 1.1979 |
| loop_gain_at_close | 1.0001 | 0.9999 | 1.0007 |
| reference_v | 0.40 | 0.36 | 0.44 |
| drive_v | 0.600 | 0.540 | 0.660 |
| drive_smallest_reference_v | 0.540 | 0.540 | 0.540 |
| drive_largest_reference_v | 0.660 | 0.660 | 0.660 |
| drive_settling_ns | stand-in | stand-in | stand-in |
| drive_phase_error_deg | stand-in | stand-in | stand-in |
| front_end_supply_rest_ma | stand-in | stand-in | stand-in |
| front_end_supply_driven_ma | stand-in | stand-in | stand-in |
| rest_ua | 0.04 | 0.38 | 0.01 |
| i0_ua | -9.83 | 0.57 | -16.85 |
| i1_ua | 0.00 | 0.00 | 0.00 |
| i1_bare_ua | 0.00 | 0.00 | 0.00 |
| i3_ua | 36.51 | 25.07 | 52.53 |
| i3_over_i1 | 11218606.271 | 1265280.107 | 5099502.955 |
| i3_smallest_drive_ua | 25.87 | 25.07 | 27.99 |
| i3_over_i1_largest_drive | 2365581.889 | 5544831.774 | 5099502.955 |
| running_smallest_reference_v | 0.36 | 0.36 | 0.36 |
| running_smallest_i0_ua | 4.13 / 4.13 | 8.52 / 8.52 | 4.99 / 4.99 |
| running_smallest_i1_ua | 0.00 / 0.00 | 0.00 / 0.00 | 0.00 / 0.00 |
| running_smallest_i3_ua | 3.00 / 3.00 | 6.30 / 6.30 | 5.01 / 5.01 |
| running_smallest_i1_over_i_osc | 0.000 | 0.000 | 0.000 |
| spur_smallest_drive_dbc | -132.64 | -116.61 | -137.24 |
| running_largest_reference_v | 0.44 | 0.44 | 0.44 |
| running_largest_i0_ua | 2.12 / 2.12 | 6.17 / 6.17 | 3.46 / 3.46 |
| running_largest_i1_ua | 0.00 / 0.00 | 0.00 / 0.00 | 0.00 / 0.00 |
| running_largest_i3_ua | 5.80 / 5.80 | 4.38 / 4.38 | 7.50 / 7.50 |
| running_largest_i1_over_i_osc | 0.000 | 0.000 | 0.000 |
| spur_largest_drive_dbc | -111.66 | -124.73 | -108.02 |
| centre_offset_pct | -3.915 | +0.063 | -6.540 |
| half_width_pct | 8.111 | 7.087 | 10.200 |
| edge_below_pct | 8.195 | 7.186 | 10.241 |
| edge_above_pct | 8.013 | 6.973 | 10.149 |
| margin_p_pct | 12.437 | 6.385 | 16.563 |
| shortfall_pct | 4.424 | 0.000 | 6.414 |
