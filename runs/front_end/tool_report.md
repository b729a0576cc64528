# Tool report

Made by `kadlocksizer evaluate --netlist build/front_end/ring.spice --clipper-netlist build/front_end/clipper.spice --buffer-netlist build/front_end/ref_buffer.spice --work build/front_end/tool --out runs/front_end`. Each column is one corner. Currents are amplitudes at the stage-1 node of one ring.
The reference buffer drives both clippers into held stage-1 nodes. The drive is the fundamental at
one clipping device's input, and the front end's supply current includes the clippers' mirrors.
I0, I1 and I3 are those of the net current of the clipper and canceller into the held node under the
drive waveform at the corner's own reference, and bare is the clipper with its canceller off. The
running rows come from the ring locked at f0 through the same drive, as the mirrors and canceller
deliver into each swinging stage-1 node (a / b), with the spur of the stage-3 difference from a
coherent FFT over 16 reference periods of the same run.
The lock relation uses I3 at the smallest drive. The margin P is that of the architecture's Lock range section.

| Figure | tt | ss_1v62_125c | ff_1v98_m40c |
|---|---|---|---|
| core_current_ua | 273.09 | 281.49 | 268.03 |
| f0_ghz | 1.1997 | 1.1991 | 1.1999 |
| core_v | 1.226 | 1.222 | 1.215 |
| stage1_mean_v | 0.525 | 0.575 | 0.487 |
| i_osc_ua | 193.65 | 211.12 | 172.79 |
| q | 1.289 | 1.315 | 1.246 |
| loop_close_ghz | 1.1941 | 1.1964 | 1.1958 |
| loop_gain_at_close | 1.0001 | 0.9994 | 1.0014 |
| reference_v | 0.40 | 0.36 | 0.44 |
| drive_v | 0.559 | 0.453 | 0.652 |
| drive_smallest_reference_v | 0.557 | 0.453 | 0.651 |
| drive_largest_reference_v | 0.559 | 0.455 | 0.652 |
| drive_settling_ns | 35.0 | 15.0 | 32.5 |
| front_end_supply_rest_ma | 0.410 | 0.279 | 0.830 |
| front_end_supply_driven_ma | 0.498 | 0.394 | 0.709 |
| rest_ua | -4.63 | 4.31 | -15.34 |
| i0_ua | -2.33 | 6.65 | 15.82 |
| i1_ua | 51.47 | 5.08 | 58.11 |
| i1_bare_ua | 71.11 | 63.29 | 149.42 |
| i3_ua | 28.91 | 17.27 | 52.40 |
| i3_over_i1 | 0.562 | 3.400 | 0.902 |
| i3_smallest_drive_ua | 30.81 | 17.27 | 53.37 |
| i3_over_i1_largest_drive | 0.531 | 0.717 | 0.902 |
| running_smallest_reference_v | 0.36 | 0.36 | 0.36 |
| running_smallest_i0_ua | 15.48 / 8.24 | 15.00 / 12.88 | 35.69 / 3.73 |
| running_smallest_i1_ua | 29.40 / 39.08 | 8.07 / 20.55 | 52.20 / 62.02 |
| running_smallest_i3_ua | 31.71 / 47.92 | 11.32 / 23.91 | 71.29 / 80.82 |
| running_smallest_i1_over_i_osc | 0.202 | 0.097 | 0.359 |
| spur_smallest_drive_dbc | -21.82 | -38.77 | -9.44 |
| running_largest_reference_v | 0.44 | 0.44 | 0.44 |
| running_largest_i0_ua | 16.04 / 9.24 | 12.68 / 10.93 | 44.49 / 13.50 |
| running_largest_i1_ua | 44.05 / 49.64 | 20.60 / 24.03 | 57.06 / 72.40 |
| running_largest_i3_ua | 28.37 / 42.72 | 10.57 / 20.32 | 67.65 / 77.36 |
| running_largest_i1_over_i_osc | 0.256 | 0.114 | 0.419 |
| spur_largest_drive_dbc | -17.72 | -28.76 | -9.62 |
| centre_offset_pct | +0.752 | +0.589 | +9.851 |
| half_width_pct | 6.171 | 3.110 | 12.394 |
| edge_below_pct | 6.197 | 3.182 | 12.400 |
| edge_above_pct | 6.142 | 3.033 | 12.386 |
| margin_p_pct | 7.468 | 7.211 | 21.766 |
| shortfall_pct | 1.326 | 4.178 | 9.379 |
