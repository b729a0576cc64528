# Tool report

Made by `kadlocksizer evaluate --targets design/front_end_three_phase_targets.toml --netlist build/front_end_three_phase/ring.spice --clipper-netlist build/front_end_three_phase/injector.spice --buffer-netlist build/front_end_three_phase/ref_buffer_three_phase.spice --work build/front_end_three_phase/tool --out runs/front_end_three_phase`. Each column is one corner. Currents are amplitudes at the stage-1 node of one ring.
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
| core_current_ua | 212.82 | 217.51 | 211.01 |
| f0_ghz | 1.1988 | 1.1987 | 1.1994 |
| core_v | 1.175 | 1.154 | 1.173 |
| stage1_mean_v | 0.529 | 0.546 | 0.515 |
| i_osc_ua | 124.98 | 134.36 | 114.32 |
| q | 1.262 | 1.304 | 1.185 |
| loop_close_ghz | 1.1972 | 1.1979 | 1.1981 |
| loop_gain_at_close | 1.0001 | 0.9999 | 1.0006 |
| reference_v | 0.40 | 0.36 | 0.44 |
| drive_v | 0.129 | 0.115 | 0.136 |
| drive_smallest_reference_v | 0.129 | 0.115 | 0.136 |
| drive_largest_reference_v | 0.129 | 0.115 | 0.136 |
| drive_settling_ns | 10.0 | 20.0 | 7.5 |
| drive_phase_error_deg | 9.38 | 21.09 | 11.51 |
| front_end_supply_rest_ma | 0.203 | 0.133 | 0.394 |
| front_end_supply_driven_ma | 0.422 | 0.326 | 0.581 |
| rest_ua | 0.00 | 0.01 | 0.00 |
| i0_ua | -2.65 | -3.49 | 13.90 |
| i1_ua | 3.25 | 2.07 | 5.78 |
| i1_bare_ua | 3.25 | 2.07 | 5.78 |
| i3_ua | 21.10 | 7.08 | 15.48 |
| i3_over_i1 | 6.495 | 3.428 | 2.677 |
| i3_smallest_drive_ua | 21.12 | 7.08 | 15.41 |
| i3_over_i1_largest_drive | 6.502 | 3.511 | 2.677 |
| running_smallest_reference_v | 0.36 | 0.36 | 0.36 |
| running_smallest_i0_ua | -1.09 / -1.38 | -2.89 / -2.63 | 14.99 / 16.60 |
| running_smallest_i1_ua | 2.76 / 4.78 | 1.93 / 5.81 | 6.93 / 5.47 |
| running_smallest_i3_ua | 20.28 / 21.17 | 4.80 / 2.46 | 49.34 / 49.11 |
| running_smallest_i1_over_i_osc | 0.038 | 0.043 | 0.061 |
| spur_smallest_drive_dbc | -32.82 | not locked, 474 degrees | -30.44 |
| running_largest_reference_v | 0.44 | 0.44 | 0.44 |
| running_largest_i0_ua | -1.13 / -1.32 | -3.21 / -2.93 | 14.97 / 16.54 |
| running_largest_i1_ua | 2.70 / 4.84 | 1.79 / 5.63 | 6.71 / 5.63 |
| running_largest_i3_ua | 20.18 / 21.34 | 4.20 / 2.52 | 49.32 / 49.33 |
| running_largest_i1_over_i_osc | 0.039 | 0.042 | 0.059 |
| spur_largest_drive_dbc | -32.95 | not locked, 460 degrees | -30.12 |
| centre_offset_pct | -1.018 | -1.219 | +4.906 |
| half_width_pct | 6.696 | 2.021 | 5.687 |
| edge_below_pct | 6.786 | 2.124 | 5.732 |
| edge_above_pct | 6.594 | 1.913 | 5.635 |
| margin_p_pct | 7.885 | 8.201 | 13.995 |
| shortfall_pct | 1.291 | 6.287 | 8.360 |
