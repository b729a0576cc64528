Design review findings
======================

The Design review of the tripler plan lists twelve findings, each with a failing case and the change made to the plan. This table restates each finding in the project's terms, with the case that fails, its severity, what we changed (or why nothing), and the test or run that covers it. Where the covering test arrives with a later part of the work, the part is named as in the order of work of the Tripler architecture.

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
     - ``lock_up`` and ``lock_down`` benches, with the harmonic generator and buffers (part 4).
   * - R2 Removing the pfet clipper does not narrow the band
     - Clippers ahead of class-C injectors flatten the peaks, so removing one widens or shifts the band and the fault survives.
     - high
     - The diode-connected clipping devices are the harmonic generator and mirrors inject their currents. The pfet-clipper fault gets one entry on the side the tool predicts to fail, and ties off the orphaned mirror gate.
     - The pfet-clipper ``[[fault]]`` in ``signoff/tripler.toml`` (part 8).
   * - R3 Reference amplitude range breaks lock and spur
     - A square-law injector sized at 0.4 V gives 27% of its third harmonic at 0.3 V and 2.4 times its fundamental at 0.5 V.
     - high
     - The reference amplitude is 0.40 V plus or minus 10%. Each corner sets ``ref_amplitude`` (0.36 V at ss, 0.44 V at ff). The tool sizes the band at the smallest drive and I3/I1 at the largest.
     - The tool's harmonic-current report at the three CI corners (``runs/tool_report.md``) and the lock benches (part 4).
   * - R4 Start-up is set by the DAC's gate line
     - With every bias off during reset, the DAC gate line slews from ``vdd`` for 14 to 100 ns at ss_1v62_125c. A symmetric reset starts both rings in phase.
     - high
     - The DAC reference and gate line stay biased while ``en`` is low. ``en`` low discharges ``core``, holds ``stage1_a`` low and ``stage1_b`` high, so every start is from one antiphase state.
     - The ring's reset devices and the ``ring_free`` start rows at the three CI corners (``runs/ring_free.md``). The ``startup`` bench over six codes (part 5).
   * - R5 Ring high level against the output buffer's trip point
     - At ff_1v98_125c the ring swings to about 1.0 V while an inverter on 1.98 V trips near 0.93 to 0.99 V, so the output stops.
     - high
     - A differential level shifter driven by both ring phases ahead of the inverter chains.
     - The core node's mean voltage in ``ring_free`` (``runs/ring_free.md``). The level shifter and the benches through it (part 4).
   * - R6 The allowed spur moves edges beyond the 5 degree band
     - A -20 dBc spur gives a period-3 edge pattern of about 10 degrees, read edge by edge as never locked.
     - high
     - The phase is sampled once per reference period for lock time, lock detection and the final value.
     - The period-3 synthetic clock test of the lock detector in ``tests/test_proof.py``, and the lock benches (part 4).
   * - R7 Lock-range margin does not cover the tool's error
     - A predicted 5% band that is 30% short, with 1% calibration residual and 1% centre offset, leaves an edge at 1.5% to 2.5%.
     - high
     - The tool sizes for P = (3% + r + c) / (1 - e) x (1 + k). The DC term I0 is held near zero. Only measured edges sign off.
     - The margin tests in ``tests/test_lockrange.py``, where 5.0% with r = 1%, c = 1%, e = 30% reports a shortfall, and the shortfall column of ``runs/tool_report.md``.
   * - R8 Spur against lock range at I3/I1 = 0.5
     - I3/I1 = 0.5 at a 5% band gives -16 to -18 dBc. -20 dBc needs about 0.8.
     - high
     - A linear cancellation path in the harmonic generator, sized by the tool per corner, for a net I3/I1 of at least 0.8 at the widest-band corner.
     - The tool's I3/I1 report (``runs/tool_report.md``) and the ``locked`` bench's spur row (part 4).
   * - R9 CI budget against 2 cores
     - Counting every run gave 245 to 313 core-minutes, over the 120 minute limit on 2 cores.
     - high
     - A 110 core-minute budget, short bench forms and 0.6 s per simulated ns on the extracted tripler. Each check's seconds go to ``runs/ci_time.csv``.
     - ``runs/ci_time.csv`` from every CI run, and the extracted ring's speed in ``runs/ring_free.md``. The budget measured on the whole block (part 8).
   * - R10 Stepped edges favour the doubled-Q patch
     - A last locked 0.5% step reads 1.45% as 1.0%, so the exact tool errs by 45% and the halved one by 27.5%.
     - medium
     - Each edge is bracketed and refined by bisection to 5% of the predicted edge, the sweep runs to 1.5 times the prediction, and a sweep that ends locked is unfinished.
     - Bracketing tests on the narrow and the capped wide synthetic sweeps, clean and patched, in ``tests/test_proof.py``, and the proof itself (``runs/proof.md``).
   * - R11 Layout and characterisation do not fit one session
     - One layout part with a whole CI run and DRC and LVS loops, and a 17 to 25 core-hour PVT run.
     - medium
     - The layout is split into the DAC array, the rest of the block with the guard-ring check, and the extracted benches. Characterisation runs on 8 cores with ``minutes`` set.
     - The order of work itself (parts 6 to 9).
   * - R12 DNL target fails the 40-sample row once in 17 sets
     - A 1.4% unit sigma gives 0.158 LSB at mid code, so 0.5 LSB is 3.17 sigma.
     - medium
     - Three MSBs segmented into thermometer units and a worst-transition sigma of at most 0.125 LSB.
     - The ``dnl`` bench with 40 mismatch samples and the MSB fault (part 5).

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
