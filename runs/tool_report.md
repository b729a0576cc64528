# Tool report

Made by `kadlocksizer evaluate`. Each column is one corner. Currents are amplitudes at the stage-1 node of one ring.
The lock relation uses I3 at the smallest drive. The margin P is that of the architecture's Lock range section.

| Figure | tt | ss_1v62_125c | ff_1v98_m40c |
|---|---|---|---|
| core_current_ua | 191.67 | 192.42 | 192.87 |
| f0_ghz | 1.2000 | 1.2000 | 1.2010 |
| core_v | 1.155 | 1.126 | 1.158 |
| stage1_mean_v | 0.533 | 0.541 | 0.523 |
| i_osc_ua | 98.16 | 104.47 | 91.30 |
| q | 4.746 | 3.647 | 4.621 |
| loop_close_ghz | 1.2003 | 1.2000 | 1.2015 |
| loop_gain_at_close | 1.0002 | 1.0001 | 1.0001 |
| drive_v | 0.600 | 0.540 | 0.660 |
| i0_ua | 1.53 | 3.63 | 1.88 |
| i1_ua | 19.06 | 17.32 | 29.22 |
| i3_ua | 7.79 | 5.39 | 11.74 |
| i3_over_i1 | 0.409 | 0.311 | 0.402 |
| i3_smallest_drive_ua | 5.63 | 5.39 | 6.65 |
| i3_over_i1_largest_drive | 0.386 | 0.298 | 0.402 |
| centre_offset_pct | 0.591 | 1.288 | 0.688 |
| half_width_pct | 0.604 | 0.707 | 0.788 |
| edge_below_pct | 0.606 | 0.708 | 0.702 |
| edge_above_pct | 0.603 | 0.706 | 0.877 |
| margin_p_pct | 7.214 | 8.310 | 7.366 |
| shortfall_pct | 6.611 | 7.604 | 6.664 |
