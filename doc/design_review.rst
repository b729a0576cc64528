Design review findings
======================

The Design review of the tripler plan lists its findings by round, each with a failing case and the change made to the plan. This table restates each finding in the project's terms, with the case that fails, its severity, what we changed (or why nothing), and the test or run that covers it. Where the covering test arrives with a later part of the work, the part is named as in the order of work of the Tripler architecture.

.. list-table::
   :header-rows: 1
   :widths: 5 25 8 32 30

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1 Lock benches cannot reach the edge
     - A 200 ns calibration and 45 ns steps end a 500 ns sweep at 3.0%, so a 5% band reads 3.0% and a sweep that locks first at 1.2 GHz fails every design.
     - high
     - Secant calibration of at most 5 probes, 40 ns of lock at 1.2 GHz, a phase-continuous move to 2.5%, then 0.5% steps to 5.0%. A sweep that ends locked prints its last step as a bound.
     - ``lock_up`` and ``lock_down`` benches on the whole tripler (part 7).
   * - R2 Removing the pfet clipper does not narrow the band
     - Clippers ahead of class-C injectors flatten the peaks, so removing one widens or shifts the band and the fault survives.
     - high
     - The diode-connected clipping devices are the harmonic generator and mirrors inject their currents. The pfet-clipper fault gets one entry on the side the tool predicts to fail, and ties off the orphaned mirror gate.
     - The pfet-clipper ``[[fault]]`` in ``signoff/tripler.toml`` (part 7).
   * - R3 Reference amplitude range breaks lock and spur
     - A square-law injector sized at 0.4 V gives 27% of its third harmonic at 0.3 V and 2.4 times its fundamental at 0.5 V.
     - high
     - The reference amplitude is 0.40 V plus or minus 10%. Each corner sets ``ref_amplitude`` (0.36 V at ss, 0.44 V at ff). The tool sizes the band at the smallest drive and I3/I1 at the largest.
     - The tool's harmonic-current report at the three CI corners (``runs/tool_report.md``) and the lock benches (part 7).
   * - R4 Start-up is set by the DAC's gate line
     - With every bias off during reset, the DAC gate line slews from ``vdd`` for 14 to 100 ns at ss_1v62_125c. A symmetric reset starts both rings in phase.
     - high
     - The DAC reference and gate line stay biased while ``en`` is low. ``en`` low discharges ``core``, holds ``stage1_a`` low and ``stage1_b`` high, so every start is from one antiphase state.
     - The ring's reset devices and the ``ring_free`` start rows at the three CI corners (``runs/ring_free.md``). The ``startup`` bench over six codes (part 6).
   * - R5 Ring high level against the output buffer's trip point
     - At ff_1v98_125c the ring swings to about 1.0 V while an inverter on 1.98 V trips near 0.93 to 0.99 V, so the output stops.
     - high
     - A differential level shifter driven by both ring phases ahead of the inverter chains.
     - The core node's mean voltage in ``ring_free`` (``runs/ring_free.md``). The level shifter and the benches through it (part 7).
   * - R6 The allowed spur moves edges beyond the 5 degree band
     - A -20 dBc spur gives a period-3 edge pattern of about 10 degrees, read edge by edge as never locked.
     - high
     - The phase is sampled once per reference period for lock time, lock detection and the final value.
     - The period-3 synthetic clock test of the lock detector in ``tests/test_proof.py``, and the lock benches (part 7).
   * - R7 Lock-range margin does not cover the tool's error
     - A predicted 5% band that is 30% short, with 1% calibration residual and 1% centre offset, leaves an edge at 1.5% to 2.5%.
     - high
     - The tool sizes for P = (3% + r + c) / (1 - e) x (1 + k). The DC term I0 is held near zero. Only measured edges sign off.
     - The margin tests in ``tests/test_lockrange.py``, where 5.0% with r = 1%, c = 1%, e = 30% reports a shortfall, and the shortfall column of ``runs/tool_report.md``.
   * - R8 Spur against lock range at I3/I1 = 0.5
     - I3/I1 = 0.5 at a 5% band gives -16 to -18 dBc. -20 dBc needs about 0.8.
     - high
     - A linear cancellation path in the harmonic generator, sized by the tool per corner, for a net I3/I1 of at least 0.8 at the widest-band corner.
     - The tool's I3/I1 report (``runs/tool_report.md``) and the ``locked`` bench's spur row (part 7).
   * - R9 CI budget against 2 cores
     - Counting every run gave 245 to 313 core-minutes, over the 120 minute limit on 2 cores.
     - high
     - A 110 core-minute budget, short bench forms and 0.6 s per simulated ns on the extracted tripler. Each check's seconds go to ``runs/ci_time.csv``.
     - ``runs/ci_time.csv`` from every CI run, and the extracted ring's speed in ``runs/ring_free.md``. The budget measured on the whole extracted block (part 10).
   * - R10 Stepped edges favour the doubled-Q patch
     - A last locked 0.5% step reads 1.45% as 1.0%, so the exact tool errs by 45% and the halved one by 27.5%.
     - medium
     - Each edge is bracketed and refined by bisection to 5% of the predicted edge, the sweep runs to 1.5 times the prediction, and a sweep that ends locked is unfinished.
     - Bracketing tests on the narrow and the capped wide synthetic sweeps, clean and patched, in ``tests/test_proof.py``, and the proof itself (``runs/proof.md``).
   * - R11 Layout and characterisation do not fit one session
     - One layout part with a whole CI run and DRC and LVS loops, and a 17 to 25 core-hour PVT run.
     - medium
     - The layout is split into the DAC array, the rest of the block with the guard-ring check, and the extracted benches. Characterisation runs on 8 cores with ``minutes`` set.
     - The order of work itself (parts 8 to 11).
   * - R12 DNL target fails the 40-sample row once in 17 sets
     - A 1.4% unit sigma gives 0.158 LSB at mid code, so 0.5 LSB is 3.17 sigma.
     - medium
     - Three MSBs segmented into thermometer units and a worst-transition sigma of at most 0.125 LSB.
     - The ``dnl`` bench with 40 mismatch samples and the MSB fault (part 6).
   * - R13 CI budget leaves out the Q check and undercounts the proof
     - Every sweep must reach 9.5% and then refine, so the clean proof costs about 27 core-minutes and the Q check about 22 more, over the budget.
     - high
     - The budget counts the proof and the Q check. Each sweep stops at its first unlocked step, in a first run to 1.5 times the predicted edge and a second to the cap only while still locked. The proof exits at its first miss, and the Q check uses one amplitude.
     - The sweep tests in ``tests/test_proof.py`` and ``runs/ci_time.csv`` from every CI run.
   * - R14 Spur target set at a 6% band while the widest-drive band is about 11%
     - ff_1v98_m40c at 0.44 V has a band of at least 11.4%, where a net I3/I1 of 1.0 gives about -16.4 dBc.
     - high
     - The net I3/I1 target at the largest drive follows the band predicted there, 0.8 x (band / 6%), with 2 dB on top.
     - The tool now reports net I3/I1 and the running spur at both drive extremes (``runs/tool_report.md``). The target itself belongs to the sizing step (part 5), and the ``locked`` bench at ff_1v98_m40c to part 7.
   * - R15 Cancellation sized at a held node leaves a large fundamental in the running ring
     - A canceller matched at the held node left 25.2 uA of 85.75 uA in the running ring at tt.
     - high
     - The tool measures the net I0, I1 and I3 on each stage-1 node in a locked transient at f0 at both drive extremes, and reports them beside the held-node figures.
     - The running rows of ``runs/tool_report.md``. Sizing the strength from them belongs to part 5.
   * - R16 The doubled-Q patch fails as unfinished, not on the comparison
     - With halved predictions a reach of 1.5 times them ends locked inside the true edges.
     - medium
     - Each sweep runs to its first unlocked step, capped at 3 times the predicted edge. The fault entry requires the line that the comparison prints on a miss.
     - The halved-prediction sweep test in ``tests/test_proof.py`` and the ``doubled_q`` ``[[fault]]``, whose ``says`` is that line.
   * - R17 No check catches swapped edges or the sense of the centre offset
     - Swapped edges or a flipped c predict +13.78% and -12.06% at tt, within 30% of both measured edges.
     - medium
     - The proof requires the predicted centre on the measured centre's side where that lies more than a tenth of the half-width from f0. A known DC current checks c by a second simulation, and a patch that flips c must fail the proof.
     - The centre-rule tests in ``tests/test_proof.py``, the centre comparison of ``kadlocksizer q-check`` (``runs/q_check.md``) and the ``flipped_centre`` ``[[fault]]``.
   * - R18 A smaller injection gains nothing once the band is sized at the narrowest corner
     - At ss_1v62_125c and 0.486 V of drive the study's widths give 4.7%, and widths for 6.3% leave no canceller strength that meets -20 dBc.
     - high
     - The injection is sized at the narrowest corner's smallest drive before any remedy is credited.
     - The sizing step (part 5). The tool report already gives the band and its shortfall at the smallest drive.
   * - R19 Signoff never runs the amplitude that limits the canceller from above
     - A strength of x1.15 passes every CI pairing but gives -18.4 dBc at ff_1v98_m40c with a low reference.
     - high
     - The ``spur_fundamental`` row of the locked limits holds at 0.36 V and 0.44 V at every corner, and the tool's worst case uses the same pairs.
     - The locked limits copy in ``signoff/tripler.limits.toml`` and the spur at both drives in ``runs/tool_report.md``. The ``locked`` bench comes with part 7.
   * - R20 A canceller that follows the drive cannot close the gap
     - Zero residue needs x0.94 at 0.594 V and x1.45 at 0.726 V at ff, a gain change of 1.54 for a drive change of 1.22.
     - high
     - That remedy is dropped. The reference buffer holds the amplitude it gives the harmonic generator.
     - The reference buffer with its held amplitude (part 4).
   * - R21 The tool has no spur figure that can choose the strength
     - The spur law missed the study's nine cases by 2.8 to 14.5 dB and ranked them wrongly.
     - medium
     - The tool takes the spur by a coherent FFT over 16 reference periods of its locked transient, and chooses the strength from three strengths and a quadratic fit.
     - The spur FFT tests in ``tests/test_locked.py`` and the spur rows of ``runs/tool_report.md``. The three-strength fit belongs to part 5.
   * - R22 The injection-width fault leaves the canceller at full width
     - With only the mirrors cut, the stage-1 node keeps 0.31 to 0.69 of I_osc at 400 MHz.
     - medium
     - The patch scales the canceller's devices with the mirrors. The chosen three-phase front end has no canceller, so its patch cuts the injector mirrors alone.
     - The injection-width faults with the whole block (part 7).
   * - R23 The 60-degree drive still gives each ring the whole fundamental
     - Without a canceller each stage-1 node keeps 0.31 to 0.63 of I_osc at 400 MHz whatever the phase between the sides, and a canceller fed from the opposite side leaves 1.73 times that, all common mode.
     - high
     - Each node's canceller is driven from its own side's inverted drive, and the tool reports the running fundamental at both nodes against I_osc.
     - The running rows of ``runs/tool_report.md`` and ``runs/front_end/tool_report.md`` at both stage-1 nodes, and the front-end study (``doc/front_end.md``). The 60-degree candidate itself was not built. The chosen three-phase front end cancels each node's fundamental by symmetry and leaves 0.021 to 0.049 of I_osc on each node at the four CI corners and both reference amplitudes.
   * - R24 Source followers cannot give 0.5 V per side at ss_1v62_125c
     - The AGC pair was gain-limited at 0.205 V at ss_1v62_125c with 0.36 V of reference.
     - high
     - The follower is dropped. The swing comes from a stage with gain and a near-rail output, and a candidate is ranked only after a transistor-level run into the real clipper and canceller at ss_1v62_125c and 0.36 V.
     - The drive rows of ``runs/front_end/tool_report.md`` from ``make front-end``, with the limiting buffer into the drawn clipper. The chosen three-phase buffer switches currents from its own bias reference through the clipping devices instead of driving their gates with a sine, and ``make report`` shows what it delivers into the real injectors at ss_1v62_125c and 0.36 V: a held I3 of 37.1 uA, a predicted half-width of 9.81% against P of 6.98%, and a measured band of -13.5% to +7.7% in ``runs/proof.md``.
   * - R25 A passive RC all-pass does not hold 60 plus or minus 10 degrees
     - At ss_1v62_125c plus or minus 20% of RC and a 16% imbalance move a single all-pass from -49.6 to -78.4 degrees.
     - medium
     - The 60 degrees is the difference of two matched all-passes at wRC = 0.577 and 1.732, fed from the same balanced outputs.
     - The 60-degree candidate was not drawn. The chosen three-phase buffer takes its phases from a lag and a lead of 60 degrees and the reference itself, of which the two RC outputs move together with RC, and the injected currents' phase errors stayed under 9 degrees at the CI corners in the prototype runs (``doc/front_end.md``). The drive phase errors of ``runs/tool_report.md``, measured on the switched voltages at the clipping devices, are 0.9 to 10.9 degrees.
   * - R26 A slowly settling amplitude loop breaks the lock-time row at the narrowest band
     - The AGC buffer took 75 to 98 ns to settle, so the lock time became the loop's settling time.
     - medium
     - The drive must be within 2% of its final amplitude and 0.5 degree of its final phase within 20 ns of the reference's start.
     - The settling rows of the buffer runs in ``runs/front_end/tool_report.md`` and ``runs/tool_report.md``, measured on the drive at the clipping device: 15 to 35 ns for the limiting buffer, and for the chosen three-phase buffer on the slowest of its twelve drives 7.5 to 20 ns at the four CI corners and 5 to 20 ns at the thirteen corners of ``runs/pvt/tool_report.md``.
   * - R27 The squaring stages collapse at 1.62 V and -40 C, so ss_1v62_m40c neither locks nor meets the spur
     - At ss_1v62_m40c the self-biased squarers rest at 0.745 V, the level detectors never switch, I3 falls to 11.94 uA, the drive takes 30 ns, the ring does not lock at 0.36 V and the spur is -17.9 dBc at 0.44 V.
     - high
     - The tool evaluates the front end at every corner of the full set, ss_1v62_m40c becomes a CI corner, and the squarers, delay stages and bias are sized until the drive, I3/I1, settling and band hold at the 1.62 V, -40 C corners.
     - ``make report-pvt`` (``runs/pvt/tool_report.md``) at all thirteen corners, on the squaring stages whose pfets rest at a replica's gate voltage. ss_1v62_m40c settles in 20 ns, holds 24.8 uA of I3 and gives -40.8 and -40.0 dBc. Still open and listed in ``signoff/pending``: at 1.62 V and -40 C the stages rest above the detectors' trip, so the tails inject at rest, ff_1v62_m40c does not lock at f0, and the band falls under P at ss_1v62_m40c, tt_1v62_m40c and ff_1v62_m40c.
   * - R28 The front end alone uses the whole simulation-time budget
     - The buffer and six injectors ran at 0.8 to 1.0 s per simulated ns at the tool's 5 ps step, over the 0.6 s/ns that the budget gives the whole extracted block.
     - medium
     - The front end counts in the budget, and the first schematic tripler is timed on a 100 ns locked run at the benches' step.
     - ``make sim-time`` (``runs/ci_time.md``): the schematic ring locked through the redrawn front end runs at 0.461 s/ns at tt at the benches' step without the model load. The whole block is not built, so the budget stays open in ``signoff/pending``.
   * - R29 The reference pin is DC-coupled and the network loads the source directly
     - The divider leg of the RC network draws 0.26 to 0.36 mA of DC from the 50 ohm source, and the network hangs on the source with no buffer.
     - medium
     - ``ref`` is AC-coupled and a linear buffer with a low output impedance drives the network. Its current counts in the supply budget, and the mean current out of the reference source stays under 1 uA at every corner.
     - The reference-current column of ``runs/pvt/tool_report.md``: under 1 nA at all thirteen corners, where the front end before the change drew 300 uA at tt. ``kadlocksizer evaluate`` fails a corner over 1 uA, and a test shows that a copy with the coupling capacitor shorted fails. The buffer takes about 0.10 mA at tt, and the front end 0.65 mA driven there, over the 0.6 mA that the budget gives it (``doc/front_end.md``).
   * - R30 Poly resistors are flat over temperature in the combined library
     - res_xhigh_po of 0.69 by 10 um at tt reads 31.52 and 31.49 kOhm at 27 and 125 C from the combined library, against 31.53 and 27.79 kOhm from the kit's ngspice library, because ngspice 45 drops the coefficients of the voltage-dependent body.
     - high
     - The tool simulates with the coefficients and checks them on one resistor; signoff's gap is a pending row starting with 'tool:'; the network and the bias are made to hold with them.
     - ``tests/test_corners.py`` (the one-resistor deck at -40, 27 and 125 C against the coefficients by hand, and a copy of the tool without them, which fails). ``kadlocksizer:signoff:resistor_temperature`` in ``signoff/pending``. ``make report-pvt`` with the network's and the bias's series pairs of res_xhigh_po and res_high_po: drive phase error 4.9 to 9.7 degrees at every corner, and against the same run without the coefficients (``runs/pvt_flat/tool_report.md``) it moves by 1.7 degrees and the spur by 1.1 dB at most (``doc/front_end.md``, Temperature).

Cases from the second review
============================

A second reading of the plan raised three cases. We ran the shortest simulation that shows each one. The figures are in ``runs/plan_cases.md`` with the commands that made them.

.. list-table::
   :header-rows: 1
   :widths: 5 25 30 40

   * - Case
     - Failing case
     - What the simulation showed
     - Disposition
   * - 1 A static code loses lock when temperature or supply changes after calibration
     - A die calibrated at 27 C keeps its code while it warms to 125 C.
     - The ring and the clipper at rest at a fixed 205 uA, tt, schematic: 8.6% slow at -40 C and 7.6% fast at 125 C against 27 C at 1.8 V, while the supply moves it by at most 1.5% at one temperature. A constant core current therefore loses a 3% lock band over temperature.
     - Still open. The DAC's reference has to track the ring over temperature, and a bench that holds one calibrated code over supply and temperature at each process comes with the DAC. Both are on the pending list.
   * - 2 The supply budget omits the unselected DAC units
     - With a base of 34 LSB and code 64 at tt, 63 unselected units of 6.1 uA waste 0.39 mA and the block draws 2.09 mA.
     - The arithmetic holds. Nothing to simulate until the DAC exists.
     - Not built yet. The DAC's row on the pending list carries the rule that the static code switches off the unselected units and ``en`` steers only the selected units and the base.
   * - 3 The lock test can read a slow slip as lock
     - A true edge of 2.9%, locked at 2.5% and stepped to 3.0%, creeps slowly through the bottleneck of Adler's equation.
     - Adler's equation alone: 9.0 degrees of drift over 8 measured periods after 10 settling periods, under the 10 degree limit, so the step reads as locked. With 12 settling and 16 measured periods the same step drifts 22.6 degrees, a step 3% past the edge 17.6 degrees, and steps locked at 97% and 99% of the edge 1.6 and 2.2 degrees.
     - The tool's proof already judges each step over 12 settling and 16 measured periods. The lock benches are not built yet, and their pending rows carry the rule.
