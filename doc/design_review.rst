.. ---------------------------------------------------------------------------
.. design_review.rst : review of the Sunlath plan and where each case is run
.. ---------------------------------------------------------------------------

=========================
Sunlath design review
=========================

1. Findings on the plan
=======================

The plan was reviewed before design work by reviewers who had only the
requirements and the plan, and who worked concrete cases through it by hand
and with small numeric models. The table below keeps each finding, its
failing case, its severity, the fix that the plan took and the testbench or
run of this project that covers it now. Where nothing covers it yet, the
reason is given and the item is on the pending list.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 28 30

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - Ripple counted as max minus min from 100 to 800 kHz: a Chebyshev LPF1
       (Q 0.864) with a Butterworth LPF2 gave 1.08 dB at best, against 1 dB.
     - high
     - Ripple is defined as for a Chebyshev response (highest gain below the
       corner less the lowest gain from 100 kHz up to that peak). The
       100 to 800 kHz peak-to-peak figure is still printed.
     - response testbench, ``ripple_db`` and ``passband_pp_db`` at minimum
       and maximum gain, every corner
   * - 2
     - f3db at maximum gain fell to 0.949 to 0.971 MHz with the code chosen
       at minimum gain, because the PGA closed-loop poles sit near GBW/11.
     - high
     - The best code minimises the worse f3db error over minimum and maximum
       gain; op-amp GBW at least 60 MHz loaded at ss_hot.
     - ``benches/tune_search.ctl`` (used by every bench), response testbench
       ``f3db_mhz`` at both gains
   * - 3
     - With R1 = 6 kohm the chain reached 33.7 to 36.4 nV/rtHz against 35,
       because the MFB noise gain (2.5 to 2.9 at 500 kHz) was left out.
     - high
     - LPF1 at low impedance (R1 2.67 kohm, R3 1.01 kohm), C1 floating,
       LPF1 op-amp at 0.8 mA class.
     - noise testbench, ``vn_nv`` with each element's share printed
   * - 4
     - Servo current into LPF1's virtual ground reaches the output through
       (1 + sQ1/w0): +0.4 dB at 500 to 800 kHz, and 5.5 to 8.5 nV/rtHz from
       the injection bars.
     - high
     - Injection at node X (junction of R1, R2 and R3); narrow corner at
       most 10 kHz at 46 dB.
     - response and noise testbenches with the servo narrow, stability
       testbench ``pm_servo_deg``
   * - 5
     - Untuned integrator RC (+23 %), wide corner at 122 kHz and wide mode
       ending at 6 us left 23 to 52 mV at 10 us before the integrator's own
       offset.
     - high
     - Integrator capacitor from capbank units on tune[4:0]; wide corner
       225 kHz; 144 cycles of wide mode; input pairs of at least 25 um2.
     - wakeup testbench with 10 mismatch samples at every corner
   * - 6
     - A servo stuck wide (counter that never ends, clock gate that never
       opens, weak buffer) passed every row with a 250 kHz function tone.
     - medium
     - Function tone at 150 kHz and maximum gain, where wide mode costs 3 to
       4.4 dB; the switch time is printed.
     - function rows; own row ``servo_switch_time`` on ``t_narrow_us``
   * - 7
     - A transistor counter's operating point is arbitrary, and wide mode
       cuts 100 kHz by 4.5 to 6.5 dB at 46 dB.
     - high
     - AC and noise testbenches drive the core's servo_wide low themselves.
     - ``benches/chain_ac.inc``; the whole-macro testbenches run their
       tuning search on the core alone (``benches/macro_bench.py``), so no
       AC operating point depends on the counter's state
   * - 8
     - PGA2 at g2 = 0 with a 6 kohm tree and 0.5 pF at the op-amp input
       left 34 to 41 deg of phase margin at ss_cold.
     - medium
     - Lead capacitor of 0.38 pF from each PGA output to its own op-amp
       input.
     - stability testbench at g1 = 0 and g2 = 0, every corner
   * - 9
     - Default tolerances put the simulator's error, coherent with the
       tones, exactly in the 0.5 MHz bin.
     - medium
     - reltol 1e-6, tmax 1 ns, whole 2 us periods, and the floor of the
       same run printed beside the result.
     - iip3 testbench ``iip3_floor_dbv``; ``tests/test_measure.py``; the
       model testbench's tone runs, which fail a stage whose third harmonic
       does not rise 3 +- 0.3 dB per dB
   * - 10
     - About 1,300 PSP devices for 30 us with a 16 MHz clock, estimated at 6
       minutes a run and 40 minutes for the mismatch row.
     - high
     - One wake-up run is timed first and the sequencer's form for the
       mismatch runs follows from it.
     - the CI log's time for each testbench; the timed run is in the
       design notes
   * - 11
     - Flip-flop and driver leakage at ff_hot plus the clock at the input
       buffer came to 3 to 4 uA against a 1 uA share for the logic.
     - medium
     - Power-down split of 4 uA analog, 4 uA logic, 2 uA margin.
     - pd testbench at ff_hot

2. Second review
================

A second reading of the plan and the specification found two more cases.
Neither was simulated by the review itself.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 28 30

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 12
     - The integrator's 8 mV offset is in every stage, and LPF1 refers it to
       the input as Vos(1 + 1/G1), so the chain needs 13 to 18 mV of
       correction (3 sigma) where the plan gave 10 mV. A part that exceeds
       the range clips its integrator, and ten samples often hold no such
       part while the servo hides the offset of the rest.
     - high
     - Injection bars of 25 times R1 were sized for at least 24 mV of
       correction within 0.3 V of integrator swing per side. The range is
       measured at every corner, and the integrator's excursion after
       wake-up is held within its linear swing. The CI run measured 32 to
       58 mV at four corners but 17.8 mV at ss_hot, which is open.
     - own rows ``servo_range`` (at least 20 mV at every corner) and
       ``servo_swing`` (wakeup, mean + 3 sigma within 300 mV)
   * - 13
     - Only the response testbench searched for the best code, so an IIP3
       run left at mid-code at ss_cold would sit near 0.81 MHz and read
       about 5 dB better than a tuned part.
     - high
     - Every testbench runs the same search (``benches/tune_search.ctl``) at
       its own corner before its analysis; the stability testbench also
       runs codes 0 and 31.
     - gain, response, noise, iip3, wakeup, function, servo_range and
       stability testbenches

3. Review of the first cut
==========================

The first cut (the whole chain in transistors at typical) was read as a
design review: its netlists, operating points at the five corners, the CI
logs of the benches, and short runs at tt and ss_cold of copies of its decks.
The table below keeps each finding with its fix in this project and the run
that covers it. Findings not yet mended are on the pending list under
``first_cut_review``.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 28 30

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - C1
     - The function bench stopped with "timestep too small" at four corners
       and one wake-up sample at 0.57 us, with iref fed from an ideal
       current source; a stopped run printed p_active_mw = -0.
     - high
     - The 10 uA reaches iref through a PMOS mirror on its own copy of the
       supply. Every transient bench compares its last time point with its
       stop time and prints no figure from a stopped run. The awake nodesets
       are gone.
     - function at every corner, wakeup's 55 runs, pd and iip3 testbenches
   * - C2
     - The transistor sequencer took 22 CPU minutes a run and miscounted in
       the chain's time steps.
     - high
     - The function and wake-up benches run yosys's mapped gate netlist,
       written as Verilog, in d_cosim with the kit's cell models, behind kit
       buffers as transistors on pd, en and servo_wide. The d_cosim view
       takes clk as a digital node, and the function bench places the kit
       buffer on clk ahead of it. The power-down
       bench keeps the sequencer in transistors. The block bench
       benches/blocks/sequencer_wake.sp runs the transistor netlist with
       reltol 1e-4 and a 0.5 ns step limit and fails unless servo_wide falls
       144 cycles after the synchroniser.
     - function, wakeup and servo_switch_time; the block bench, run at
       typical outside CI (144.002 cycles)
   * - C3
     - Ideal clock, pd and bench gating inside the macro.
     - medium
     - clk and pd come through 1 kohm onto 20 fF, the function and
       power-down benches with a 2 ns pulse clock into the kit buffer on
       clk, and the macro's subcircuit holds no testbench part. The
       wake-up bench clocks the sequencer from a digital d_osc for its CI
       time and has no clk pin (design notes, Section 3.12).
     - function and pd testbenches; what each testbench covers of the
       clock pin is tabled in the design notes, Section 3.12, with the
       wake-up bench's stops at node nref under 50 ns steps, which fell
       while the restart guards fired after release (D5)
   * - C4
     - Gain, f3db, the tuning search and the function gain were divided by
       the voltage at the pins, 0.7 to 0.8 dB below the source.
     - high
     - Every gain is taken against the source's open-circuit voltage,
       v(sp) - v(sn), in the gain, response, IIP3 and function benches and
       in the tuning search. LPF1's drawn R1 is the designed R1 less half
       the 500 ohm source, so the source's resistance completes it.
     - gain, response, function and iip3 testbenches
   * - C6
     - The integrator's capacitor arrays leaked about 29 nA into the 4 Mohm
       virtual ground at ss_hot, and the range was 17.8 mV.
     - high
     - The arrays are turned so that their switches sit on the integrator's
       outputs, and the wide-mode switch is at the sense end of its bar
       (design notes, Section 2.5).
     - servo_range at every corner, wakeup_offset and servo_swing
   * - C5
     - Active power 4.22 mW at tt, the servo's op-amp at 20 uA because its
       fixed nulling resistor lay below 1/gm of the output stage at 2.5 uA.
     - high
     - Triode PMOS nulling resistors biased from a replica of the output
       stage, with NMOS in parallel for ss_cold (design notes, Section
       1.7). At 2.5 uA the servo's output common mode cycled at ff_cold
       (design notes, Section 1.9), so the servo's op-amp runs at 10 uA,
       and the 3.0 mW target is missed. Open.
     - function (power at every corner), active_power
   * - C7
     - LPF1's output common mode up to 0.716 V, a 10 uA CMFB imbalance, the
       input pair in triode at ss_hot.
     - medium
     - Load shares that add up to the pair's current, one CMFB tail source
       per side, wider cascodes (design notes, Section 1.8). LPF1's common
       mode is within 20 mV at three corners but +51 mV at ss_hot and
       -30 mV at ff_cold, so open.
     - benches/blocks/opamp_bias.sp, run at every corner outside CI
   * - C8
     - A second stable state held off by a restart guard with no
       hysteresis.
     - medium
     - Not mended: the guard stays, with a 2 pF capacitor (C10) on its
       sense node that delays it after release, because its firing at
       release set the servo integrator cycling in a wake-up run; weaker
       pull-downs, tried first, slowed every operating point at ss_hot
       (design notes, Section 3.8). Start-up from the dead state, from a
       supply ramp and from power-down release is run at every corner with
       mismatch samples (design notes, Sections 1.10 and 3.8); with C10 and
       four samples a corner the released integrator settled in every
       sample, and the misses were the resistive stage's operating point at
       ss_hot and one integrator ending 52 mV low at ff_cold on its
       common-mode error.
     - make startup, outside CI; the wake-up testbench in CI (its 55 runs
       finished and met in the CI run of commit 746b9fd); open
   * - C9
     - Stability misses (43.2 and 43.9 deg); tune 0 and 31 only at minimum
       gain; the bench read only ngspice's exit code.
     - high
     - The stability bench also runs tune 0 and 31 at maximum gain and
       fails on any ngspice error line (sunlath.measure.ngspice_errors).
       With the reworked op-amp and the drawn cell's wire loads, signoff sim
       runs gave 46.46 deg (differential, ff_hot), 52.09 deg (common mode,
       ff_cold) and 51.83 deg (servo, ff_cold) at worst over ff_hot and
       ff_cold, short of the 50 deg aim in the differential loop. On the
       drawn cell as extracted the servo's loops first missed (42.91 deg
       differential at ff_hot, 43.91 deg common mode at ff_cold), so the
       Miller capacitors became 4.0 pF with 13 and 5 nulling fingers
       (design notes, Section 4.6). Every testbench now simulates the
       extracted cell, and the CI run of commit 3de64a7 gave 48.18 deg
       (differential, ss_cold), 50.47 deg (common mode, ff_cold) and
       50.87 deg (servo, ss_hot) at worst, short of the 50 deg aim in the
       differential loop.
     - stability testbench at every corner, on the extracted op-amp
   * - C10
     - Equation (11) preferred G1 = 0 dB, but the build used 6 dB because
       LPF2's capacitor set admitted only unity gain.
     - high
     - scripts/allocate.py takes the least current of equation (11) whose
       predicted noise is 20 % under the noise row and writes the values;
       LPF2's capacitor units follow its gain. G1 is 3.5 dB.
     - ``make allocate`` (quoted in the README), tests/test_allocate.py,
       the noise testbench
   * - C11
     - Slips in the measurement code went through the tests.
     - medium
     - Tests of two unity crossings in both orders, unequal tones in both
       orders, a phase margin read at 20 points a decade, truncated and NaN
       records, a missing name and the ngspice error scan. Two copies of
       measure.py, one with the phase interpolation reversed and one taking
       the best margin instead of the worst, each failed the new tests.
     - pytest
   * - C12
     - IIP3 reading 20.25 dBV against a floor of 23.0 dBV.
     - low
     - The reading was a numerical product (design notes, Section 3.9).
       The window moved to 5 to 7 us with the steps held at 1 ns. A second
       tone level 6 dB up showed a slope of 3.16 at typical, and the floor
       then lay 11.4 dB over the reading; every run prints that margin.
       With the servo's slower narrow loop, the output's settling DC is
       taken out before the spectrum (design notes, Section 3.10).
     - iip3 testbench (iip3_floor_dbv, floor_margin_db)
   * - C13
     - Figures without their run.
     - low
     - Each figure in the README and the datasheet names the run that made
       it (the CI run of a commit, a signoff sim run with its date, or a
       make target), and the datasheet's results table is written by
       scripts/results_table.py with the command and commit of its run. The
       design notes were not read through for this.
     - README and doc/datasheet.rst; the design notes are open

4. Review of the reworked op-amp
================================

The op-amp's nulling resistor became a triode MOS biased from a replica of
the output stage (design notes, Section 1.7), so the cell was reviewed again.
It was reviewed
by a reviewer with no part in the rework, given only the specification and
the cell's schematic and netlist. The reviewer built stand-in stages (not the
project's networks: resistive stages of 5 kohm with no lead capacitors,
multiple-feedback biquads of 5 kohm, an integrator of 100 kohm and 40 pF)
and ran them at the five corners, with 30 mismatch seeds where stated. The
findings below are open unless the last column names what covers them; none
has been mended yet, and all are on the pending list under
``opamp_review``.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 28 30

   * - No.
     - Failing case
     - Severity
     - Fix proposed
     - Covered by
   * - R1
     - The resistor body node sub! is not a port of the cell. Run alone, it
       floats: every operating point reports a singular matrix, and the
       power-down current reads 317 nA at ss_cold against 0.07 nA with the
       body tied to vss.
     - high
     - A body terminal on the cell, tied to vss, so the netlist needs no
       global node.
     - The project's benches declare sub! global and tie it to ground, so
       their figures are not affected; the cell itself is open (LVS of the
       drawn cell must tie the body to the substrate).
   * - R2
     - Resistive stages lose margin with load capacitance at fixed Miller
       capacitance: 44.0 deg with 1 pF and 10.0 deg with 20 pF at 10 uA,
       ff_cold, and a sustained 412 mV oscillation at 20 uA with 20 pF.
       0.5 pF across each feedback resistor gave 68.7 deg with 1 pF.
     - high
     - Lead capacitors on the gain stages' feedback resistors, a Miller
       capacitance that follows the bias, and a bound on each stage's load.
     - The project's PGAs have lead capacitors, and the stability testbench
       runs every stage in its own network (46.98 deg at worst, ff_hot);
       the load bound is open.
   * - R3
     - At ss_hot and 20 uA the input pair and cascode have 0.28 V between
       gatep and the tail and M3 is 114 mV out of saturation; M12 is out of
       saturation at most corners and M5 at ff_hot. A biquad's loop gain
       falls from 55.2 dB at tt to 40.6 dB at ss_hot.
     - medium
     - A lower VSG of M18 to raise gatep, a lower VGS of M13, headroom for
       M12.
     - open (design notes, Section 1.8)
   * - R4
     - The CMFB absorbs bias-mirror errors: M9 carries 0.46 to 0.87 of
       ibias against 0.5, and over 30 seeds the output common mode lies
       -52 to -19 mV off at ff_cold and 10 uA, +36 to +69 mV at ss_hot and
       20 uA.
     - medium
     - Mirrors at equal VDS (cascoded or longer), a smaller share on the
       CMFB devices.
     - open
   * - R5
     - With the CMFB path cut, the rest of the common-mode loop is
       regenerative (+18 dB at tt), because the tail source M14 has a low
       output resistance. For a source common mode under 0.2 V the restart
       guard's inverter sits between its levels.
     - medium
     - A cascoded or longer tail source, so that the CMFB wins without the
       guard.
     - open (finding C8)
   * - R6
     - The restart guard fires at every power-down release and drives both
       outputs toward the supply: at tt the output common mode reaches
       1.18 V and the supply 2.65 mA peak, settling in 0.53 us; the servo
       integrator at ss_cold settles after 5.8 us.
     - medium
     - vcmfb preset to its operating level in power-down, or the guard
       delayed after en.
     - The wake-up testbench (offset from 10 us, mismatch, every corner)
       measures the result. The guard is now delayed after release by a
       2 pF capacitor on its sense node (design notes, Section 3.8), but in
       make startup's deck with it the released stages' output common mode
       still peaks at 0.75 to 1.31 V, so the excursion itself is open.
   * - R7
     - Power-down leakage at ff_hot is 0.90 uA an op-amp, mostly in M30, M31
       and the guard's MD3 and MD4, 4.5 uA for five op-amps.
     - low
     - A switch in the guard's pull-down path, longer devices.
     - pd_current (8.8 uA at ff_hot in a signoff sim run against 10 uA)
   * - R8
     - The CMFB loads M7 and M8 are not degenerated and carry 37 % of the
       input noise power (4.26 nV/rtHz at 20 uA and tt).
     - low
     - Degenerate M7 and M8 as M5 and M6 are, or move the share to M5 and
       M6.
     - The noise row (28.8 nV/rtHz at tt against 35)
   * - R9
     - The replica's sink MR leaves saturation at ss_cold above 10 uA and at
       ss_hot at 20 uA, where the untracked NMOS MZ3 sets the nulling
       resistance; it spans 1.0 to 2.6 times 1/gm of M18, and the
       integrator's margin is 47.6 deg at ff_hot.
     - low
     - More headroom for the replica sink, a nulling resistance of at
       least 2/gm at ff_hot.
     - stability_dm (the servo's op-amp at ff_hot)

The reviewer found sound: start-up from all nodes at 0 V and from 200 us
supply ramps at every corner in the servo, resistive and biquad stages,
including a cascade with bias arriving 30 to 50 us after the supply; the
biquad loops (61 deg at least); the input offset (0.31 to 0.36 mV sigma); the
state of every node in power-down. Slew rate, distortion, supply rejection,
the project's own networks, the crossed corners and extracted layout were not
looked at.

5. Review of the repairs
========================

The repaired chain was reviewed again from its CI logs and from copies of its
decks. Findings D3 and D4 of that review are mended, and each is listed
below with the run that covers it. D1, D2 (withdrawn), D5, D6 and D7 are on the
pending list under ``repairs_review``.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 28 30

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - D3
     - Every operating point of the chain fell back to gmin stepping, and
       CI took 633 CPU minutes on 8 cores, over five hours on two.
     - high
     - Each bench run seeds its later operating points from its first one,
       each capacitor-bank plate at the level its switch drives it to, and
       drops the seeds where two seeded operating points of its tuning
       search fall back (design notes, Sections 3.13 and 3.14). The
       function testbench stops its clock pulses at 11 us and takes 100 ns
       steps (design notes, Section 3.12). The wake-up testbench clocks the
       sequencer from a digital d_osc, with steps under 10 ns from 0.4 to
       2.5 us and a 100 ns limit after it; with 50 ns throughout, two
       ss_cold runs stopped at node nref while the restart guards fired
       after release (D5, design notes, Sections 3.12 and 3.15).
     - .ci/run prints each run's CPU time and their sum, and fails over
       200 CPU minutes: 155.7 in the CI run of commit 14c2cfa (make test
       22.3 minutes on 8 cores, no run's seeds dropped) and 164.3 in that
       of 05245ae, against 633 before the repair; on a slower machine
       312.8 in that of 3887464 and 186.1 in that of ceec647 (design
       notes, Section 3.15)
   * - D4
     - make layout ran on $PYTHON_EXE or the project's Python, which had no
       klayout, so a clean clone with only PATH, PDK_ROOT and an empty HOME
       stopped there.
     - medium
     - klayout from PyPI in requirements.txt, and every script on the
       project's Python.
     - The CI run of commit 2633e67, made with only PATH, PDK_ROOT and an
       empty HOME, which built and extracted the layout

6. Findings of the sign-off
===========================

The fault below was found by the sign-off once the noise row was judged at
every corner.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 28 30

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - S1
     - Noise 35.58 nV/rtHz at ss_hot, maximum gain, against 35; the
       allocation's margin was set at tt.
     - high
     - LPF1 on its low-R1 root, allocation at ss_hot.
     - noise row at every corner
