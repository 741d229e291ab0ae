.. ---------------------------------------------------------------------------
.. design_notes.rst : design failures met on Sunlath, with cause and fix
.. ---------------------------------------------------------------------------

=====================
Sunlath design notes
=====================

Each failure below was seen in a simulation of this project. The note gives
what was seen, its cause and the fix that is now in the design or benches.

1. Op-amp
=========

1.1 Second stable state with the outputs at ground
--------------------------------------------------

Seen
   The whole chain had no DC solution at typical. Newton, gmin stepping and
   source stepping all failed, even for one op-amp in a resistive inverting
   stage (10 kohm in, 10 kohm back). A transient operating point converged,
   but LPF2 and PGA2 sat with both outputs near 0 V and their input pairs
   starved.

Cause
   With resistive feedback the op-amp's input common mode follows its
   output common mode. Once both outputs are low, the inputs sit near
   0.3 V, the NMOS pair turns off, the fixed PMOS loads pull both
   first-stage nodes to the supply and the output PMOS turn off. That
   state holds itself, and the CMFB cannot leave it because it only
   adds load current, which pushes the same way. The cascode bias leg made
   it worse: it was fed from the CMFB reference diode, so a low output
   common mode raised the current that it drew from the tail and starved
   the pair further.

Fix
   The cascode leg is fed from a degenerated copy of the PMOS bias leg, so
   it no longer depends on the output common mode. A restart guard
   (MD1 to MD8 in the op-amp schematic) compares a copy of the CMFB current
   with 0.2 times ibias. Below that, both first-stage nodes are pulled low,
   the output stage turns on and the loop leaves the dead state. In
   normal operation the guard's gate sits at the ground rail. The
   inverting-stage case now converges with plain Newton at every corner and
   at 2.5, 10 and 20 uA of bias.

1.2 Common-mode oscillation with a CMFB-only load
-------------------------------------------------

Seen
   A version that drove the whole first-stage load from the CMFB
   oscillated rail to rail in common mode at ss_cold in a power-up
   transient.

Cause
   The load gates (about 640 um2 of gate) on the CMFB diode made a pole
   near 4 MHz inside a common-mode loop that crossed near 60 MHz.

Fix
   The load is split again into a fixed part, mirrored from the bias leg,
   and a CMFB part. The CMFB devices are 1 um long to cut their gate
   capacitance by four.

1.3 Common-mode range at ss_hot with 20 uA of bias
--------------------------------------------------

Seen
   At ss_hot with 20 uA of bias (LPF1's current) the output common mode
   rose to 0.75 V and the swing test collapsed.

Cause
   The PMOS loads could not carry the input pair's 200 uA per side at
   1.08 V and 125 C. The CMFB diode was at the end of its range.

Fix
   The CMFB share of the load was widened (55 um at 1 um length, 2.75 times
   the CMFB diode) and the fixed share cut to four times ibias, so the CMFB
   has the range it needs. The output common mode now stays within 60 mV
   of 0.6 V at every corner and bias.

1.4 Restart guard on in normal operation
----------------------------------------

Seen
   A first guard compared a copy of the CMFB reference-side current with a
   fixed threshold. At typical it was partly on and pulled the output common
   mode up by 60 to 110 mV. Once scaled correctly, it failed to trip in the
   dead state at ss_cold.

Cause
   In the dead state the CMFB tail at ss_cold drops into triode, so the
   reference-side current rises only to 1.4 times its balance value, too
   close to any threshold that is safe in normal operation.

Fix
   The guard senses the other side of the CMFB pair, whose current falls to
   zero in the dead state, and an inverter drives the pull-downs. The margin
   is then the whole range from 0.4 of balance to zero.

1.5 CMFB loop phase margin
--------------------------

Seen
   Once the stability testbench broke the CMFB loop correctly, its phase
   margin at typical was 33 to 35 deg in LPF1 and LPF2 and 22 deg in the
   servo, against 45.

Cause
   The sense node sat behind 100 kohm (the two sense resistors in parallel)
   with the 0.3 pF gate of the CMFB pair and only 0.1 pF of lead
   capacitance, a pole near 3 MHz inside a loop that crossed near 10 MHz.

Fix
   Lead capacitors of 1 pF across each sense resistor, whose zero cancels
   that pole, and the CMFB pair's degeneration back to 3.2 kohm, which
   lowers the crossover. The CMFB margin is now 51 deg or more at typical and
   44 deg at worst (LPF2, ff_cold).

1.6 Servo integrator phase margin
---------------------------------

Seen
   The servo op-amp's differential loop, in the integrator, had 29 deg of
   margin at typical with 2.5 uA of bias, and 34 deg at ff_hot with 10 uA.

Cause
   At 2.5 uA the output stage's 1/gm is about 2.5 kohm against the
   0.65 kohm nulling resistor, so the Miller zero lies in the right half
   plane near the crossover. The integrator also feeds back with a factor
   near one, the hardest case for the op-amp.

Fix
   The servo op-amp first ran at 20 uA, as LPF1's does, for 0.9 mA in place
   of 0.13 mA, with 52 deg at typical and 44 deg at ff_hot. Section 1.7 put
   it back at 2.5 uA.

1.7 Nulling resistor that tracks the output stage
-------------------------------------------------

Seen
   With the servo op-amp back at 2.5 uA, a fixed nulling resistor cannot
   serve both its bias and LPF1's 20 uA. At 2.5 uA and typical, 1/gm of the
   output device M18 measured 1.16 to 1.22 kohm.

Fix
   The nulling resistors are triode PMOS (MZ1, MZ2, fifteen 2 um fingers)
   whose gate vz comes from a replica leg: MA, one finger of M18 at its
   current density, and MB, one finger of MZ, fed with half of ibias. Their
   on-resistance then follows 1/gm of M18 with the bias. The Miller
   capacitors grew from 2.6 to 3.6 pF and M18/M19 to 200 um. The servo's
   op-amp runs at 2.5 uA (MP5 in the bias block is one 2 um finger), and
   active power at typical fell from 4.22 to 3.23 mW in a signoff sim run
   of the function testbench (3.232 mW from an operating point).

Two failures were met on the way. A single 40 um finger for MZ against
MB's 2 um finger gave thresholds of 0.58 and 0.38 V and an on-resistance
about 20 times too high, so MZ is built from MB's own fingers. At ss_cold
above 10 uA the replica ran out of headroom, since vz sits two PMOS
source-gate drops below VDD: the on-resistance rose to 4 to 8 times 1/gm of
M18, and the margin in unity feedback fell to -11 deg at 20 uA. NMOS MZ3 and
MZ4 (gate on en) in parallel take over there, because their gate drive grows
where the PMOS loses it.

1.8 CMFB imbalance and cascode headroom
---------------------------------------

Seen
   LPF1's output common mode was 0.653, 0.670 and 0.716 V at tt, ss_cold
   and ss_hot, and its input pair's VDS was 143 mV against VDSAT 168 mV at
   ss_hot.

Cause
   The fixed load share was mirrored through degenerated PMOS and the tail
   through plain NMOS, so the CMFB carried a 10 uA imbalance. One tail
   under both CMFB degeneration resistors dropped 128 mV at 20 uA and
   pushed M26 toward triode.

Fix
   The fixed loads (M5, M6, 4.5 times ibias) and the CMFB loads (M7, M8,
   5.5 times) now add up to the pair's current, M14 is 20.5 times because
   M13 returns 0.5 times into the tail, and each CMFB degeneration resistor
   has its own tail source (M26, M38). The cascodes M3 and M4 grew to
   150 um. A 2x CMFB tail with a 1:6 mirror was tried first and halved the
   vcmfb pole: the chain's CM margin fell to 7 to 36 deg. The op-amp block
   testbench (benches/blocks/opamp_bias.sp) then gave LPF1's output common
   mode within 20 mV of 0.6 V at tt, ss_cold and ff_hot, but +51 mV at ss_hot
   and -30 mV at ff_cold. At ss_hot with 20 uA the tail (0.34 V), VDSAT of
   M1 (0.17 V) and VDSAT of M3 (0.2 V) add up to more than gatep (0.59 V),
   so M3 is 0.1 V into triode. At 2.5 uA the common mode sits 15 to 38 mV
   low, because M9 in the pbias leg runs at a VDS of about 0.7 V against
   0.25 V for M16, and drain-induced barrier lowering makes that leg 46 %
   high. Both remain open.

1.9 Servo's common mode cycling at 2.5 uA, ff_cold
--------------------------------------------------

Seen
   In the clean-clone CI run of commit ef10095, with the op-amp of
   Sections 1.7 and 1.8, G1 = 3.5 dB and the servo's turned arrays, the
   function testbench stopped at 14.0 us at ff_cold ("timestep too small",
   trouble reported at node iref), and four of the eleven wake-up runs at
   ff_cold stopped between 5.2 and 13.1 us the same way. Every other row
   was met at every corner: worst gain error -0.43 dB, step 1.93 dB, f3db
   0.950 to 1.038 MHz, ripple 0.48 dB, noise 28.85 nV/rtHz, IIP3 36.6 dBV,
   active power 3.23 mW, power-down current 8.82 uA and servo range 37.2 mV.
   The rework was taken out of the build until the cause was found.

Cause
   The servo integrator's op-amp at 2.5 uA. A copy of the function
   testbench's deck at ff_cold (tune code 26), run again with every node
   saved, stopped at the same 14.02 us. Its servo output common mode cycled
   from the power-down release on, between about 0.3 V and the supply with
   a period near 0.3 us, and the supply current peaked at 6.7 mA. Each fall
   of the output common mode drags the op-amp's inputs with it through the
   40 pF integrating capacitors, because the only other path to them is the
   4 Mohm input resistors. The tail then collapses, the input pair starves,
   and the restart guard fires and drives both outputs to the supply, from
   where the next fall starts. The stop came at one of the guard's firings.
   The node that ngspice named was not involved. Four more copies of the
   deck, each run to 4 or 5 us, gave the following. With the guard's two
   pull-down devices taken out of the servo's op-amp, the integrator fell
   into the dead state at release and came out of it after 3 us, once its
   inputs recovered through the resistors. With 40 pF from each input to
   ground and the guard in, the common mode still cycled. At 5 uA it cycled,
   and at 10 uA it settled 0.4 us after release. The first cut did not show
   a stop in CI with its servo at 20 uA, and its servo_swing row was met at
   ff_cold, but its function runs were not checked for the cycle.

Fix
   ib5 is 10 uA (MP5 four 2 um fingers). The function testbench now prints
   the peak-to-peak of the servo's output common mode from 15 to 35 us and
   fails above 50 mV, and the wake-up testbench's servo_swing row (300 mV)
   catches the same cycle there. A signoff sim run of the function bench at
   ff_cold then finished with 0.0008 mV of servo common-mode movement and
   0.24 dB of gain error. Active power at typical rises by about 0.4 mW
   over the 3.23 mW of the 2.5 uA servo, so the 3.0 mW target is missed.
   The integrator's common mode at 2.5 uA needs either an input common-mode
   path that does not run through the integrating capacitors or an output
   stage whose sinks the CMFB controls. Neither is built.

1.10 Start-up runs with the restart guard
-----------------------------------------

The guard stays, so ``make startup`` (scripts/opamp_startup.py with
benches/blocks/opamp_startup.sp) starts the op-amp at every corner with ten
mismatch samples each, in a resistive stage at 20 uA (5 kohm, 0.6 V source
common mode) and a stand-in integrator (100 kohm, 40 pF). Three cases run:
the dead state (outputs at ground, gatep, gaten and vcmfb at the supply, en
released at 100 ns), a 10 us supply ramp with en high, and release from
power-down at 1 us. A case fails when its output common mode lies more than
50 mV from 0.6 V anywhere in its last microsecond.

With the integrator at 2.5 uA, 191 of the 200 dead-state and ramp cases
passed and no run stopped. The nine misses were the resistive stage at
ss_hot, at 651 to 667 mV, which is the operating point of Section 1.8 and
not a failed start. Released from power-down, the integrator cycled in 9 of
10 samples at tt and in every sample at ff_cold and ff_hot, with a period of
0.29 us and its output common mode between 0.26 and 1.32 V, as in Section
1.9. A copy of the cell without the guard's pull-downs started in every case
at tt and ff_cold, and the released integrator settled in 8.7 and 9.2 us.
Three testbench faults were met on the way. A vcm node shared through one
100 kohm resistor carried the integrator's swing into the other stage's
CMFB, so each op-amp now has its own. At ss_cold the operating point failed
and ngspice's fallback to a transient operating point dropped the .ic values,
so the dead state was never set. rshunt mends that, and the runner rejects
the fallback.

With the integrator at the servo's 10 uA, the runner was stopped after 35 of
its 50 runs (tt, ss_cold and ss_hot in full, five samples at ff_cold, none at
ff_hot) to leave the machine to a CI run. Every dead-state and ramp case of
the integrator passed, and the resistive stage missed five cases at ss_hot
on its operating point as before. Released from power-down, the stand-in
integrator still cycled in 6 of 10 samples at tt and in all five at ff_cold.
The servo's own network, with 4 Mohm input resistors, did not cycle in the
macro's runs at 10 uA (Section 1.9), but the cell's release in an integrator
is not safe.

Removing the guard's pull-downs alone is not the fix either. The runner's
deck with MD3 and MD4 deleted from a copy of the cell and the integrator at
2.5 uA, run for mismatch sample 1 at each corner, started the integrator in
every case at every corner (settled 4.6 to 15.5 us after its start), but the
resistive stage stayed in the dead state at ss_cold in all three cases
(580 mV off) and ended 62 to 142 mV off at tt, ss_hot and ff_hot. A cell
without the guard needs a common-mode loop that wins from the dead state,
such as the longer or cascoded tail source of finding R5.

2. Kit and netlists
===================

2.1 Wrong kit from the environment
----------------------------------

The shell on this machine sets PDK to another kit. Netlisting and sign-off
then looked for the wrong models. The Makefile sets PDK to ihp-sg13g2 and
exports it, and every bench names its kit through the sign-off
configuration.

2.2 Floating resistor bodies
----------------------------

The xschem symbol of rppd ties its body to the net sub!, which the leaf
netlists leave local to each subcircuit. Each deck that includes them
declares ``.global sub!``.

2.3 LPF2 admitted only unity gain
---------------------------------

The allocation could not move G1 from 6 dB, because LPF2's C1 per side over
C2 was 4, and a multiple-feedback section needs at least 4 Q^2 (1 + K),
which is 4 only at K = 1. LPF2's capacitor units are now chosen for its gain
by scripts/network.py: C1 of 3 units and C2 of 1 above 0 dB.

2.4 The noise row moves G1 off equation (11)'s choice
-----------------------------------------------------

Equation (11) prefers G1 = 0 dB, but there the prediction of the noise at
500 kHz is 40 nV/rtHz, against 35. With fixed capacitors LPF1's resistors
grow as its gain falls (R1 3.9 kohm at 3.5 dB against 2.4 kohm at 6 dB), and
PGA1's noise is divided by less gain. The allocation therefore takes the
least current whose predicted noise is 20 % under the row. With no margin it
chose 1.5 dB, predicted at 34.0 nV/rtHz, and the noise testbench at typical
read 35.74 nV/rtHz there. The prediction reads about 5 % low, most of it in
LPF1's op-amp, whose flicker noise it leaves out.

2.5 Servo virtual-ground leakage
--------------------------------

Seen
   servo_range read 17.8 mV at ss_hot in CI (16.4 mV in a signoff sim run
   of the same netlist), against 20 mV. gp sat at 0.754 V against 0.650 V
   at outp, and the servo op-amp's input pair was in triode (VDS 81 mV
   against VDSAT 175 mV).

Cause
   The integrator's capacitor arrays had their switch junctions on the
   4 Mohm virtual ground, which leaked 23 nA per side at 125 C.

Fix
   The arrays are turned, so their switches face the op-amp outputs, and
   the wide-mode switch sits at the sense end of its bar, so its charge at
   the mode change goes into the chain output. The leakage into gp fell to
   0.19 nA and gp sits within 1 mV of outp. In signoff sim runs of
   servo_range the range became 40.8, 29.4, 23.2, 53.3 and 49.9 mV at tt,
   ss_cold, ss_hot, ff_cold and ff_hot, and the wake-up bench at ss_hot
   with its ten samples gave 1.79 mV of offset and 157 mV of servo swing.
   The margin left at ss_hot is set by the op-amp's 0.72 V output common
   mode there, whose gain falls as its high side nears the supply.

2.6 Noise over the row at ss_hot
--------------------------------

Seen
   Once the noise row was judged at every corner, signoff sim of the noise
   testbench at commit 3558ec3 read 35.58 nV/rtHz at ss_hot, maximum gain
   and code 4, against 35. It read 28.85 at tt, 26.73 at ss_cold, 24.00 at
   ff_cold and 33.07 at ff_hot.

Cause
   At ss_hot LPF1's R3 gave 33 % of the noise power, R1 15 %, R2 11 % and
   the six noisiest devices of LPF1's op-amp 29 %. kT is a third higher at
   125 C than at 27 C, and the worst-case rppd is 12 % higher again. The
   allocation had asked for 28 nV/rtHz predicted at tt, and that margin did
   not cover the corner. LPF1 also took the root of its equations with the
   larger R1 (3.87 kohm on chip, R2 6.17 kohm), whose op-amp noise gain at
   500 kHz is 3.43.

Fix
   LPF1 takes the other root: R1 1.20 kohm on chip, R2 2.17 kohm and R3
   2.47 kohm, with an op-amp noise gain of 2.00. The servo's injection bar
   follows R1. scripts/allocate.py now runs its op-amp bench at ss_hot and
   scales each rppd's noise power by the corner's temperature and the
   resistance of a 100 um bar in the same bench, and still asks for 20 %
   under the row. It chose G1 = 3.5 dB again, predicted at 27.85 nV/rtHz
   at ss_hot, so LPF2 and the PGAs are unchanged. signoff sim runs of the
   noise testbench at commit 3887464 read 23.89, 22.71, 28.94, 20.17 and
   26.97 nV/rtHz at tt, ss_cold, ss_hot, ff_cold and ff_hot.

3. Testbenches
==============

3.1 One-point noise analysis
----------------------------

The noise bench failed at typical with "indexing a scalar". A one-point
``.noise`` run makes a scalar spectrum and no integrated-noise plot, so the
following sweep's spectrum is plot noise2, not noise3. The bench now reads
the scalar directly and selects noise2.

3.2 Stability bench without its leaf cells
------------------------------------------

The stability bench is a command bench for the op-amp cell, so the netlist
that sign-off passes to it holds only the op-amp. The bias, capacitor array
and tap-select cells were missing from its deck. It now adds the leaf
netlists from build/ for every cell that the passed netlist does not define.

3.3 Loop breaks that left loops closed
--------------------------------------

The first stability runs read nonsense: a CMFB loop gain of -20 dB and
differential loop gains of a few dB at 10 kHz. The chain's input sources
still carried the tuning search's AC drive, which added to every probe, and
the common-mode break at the op-amp pins left the CMFB closed, because the
sense resistors sit on the op-amp's side of the pins. The bench now zeroes
the input drive, and its copy of the op-amp takes the sense network to two
extra ports that the stages tie to the network side of the break, so one
break cuts every loop. The op-amp loops are swept from 100 kHz, above the
servo's narrow corner, because below it the servo's loop adds to theirs;
the servo loop itself is swept from 10 Hz.

3.4 ngspice control-language traps
----------------------------------

``ac lin 2`` between two equal frequencies gives one point, not two, so the
gain bench sweeps one frequency at a time. Vectors made while an AC plot is
current vanish when that plot is destroyed, so the tuning search creates its
vectors in the const plot first.

3.5 Wake-up run time
--------------------

One wake-up run at typical, with the sequencer as kit transistors and the
tuning search run on the whole macro, was stopped after 11.5 minutes of CPU
with the search still unfinished. Each AC operating point of the macro had to
settle the sequencer's flip-flops, failed Newton, gmin and source stepping
and fell back to a transient operating point. The search now runs on the core
alone (``benches/macro_bench.py``). The 30 us transient then took 21.8 CPU
minutes with the sequencer as transistors and 4.8 with it in d_cosim (Icarus),
so the wake-up and function benches run the sequencer in d_cosim, as the plan
requires for a run over 2 minutes. The power-down bench keeps the sequencer
as transistors, because its run is 4 us long.

Most of the remaining time goes to the clock, because a pulse source forces
time points at each edge on the whole core. A full-swing sine forces none,
but it was fed with no source impedance and has no clock edges, so the
benches now drive clk from a pulse through 1 kohm. The times below are for
the macro with its kit buffer on clk. On the function deck at typical,
ngspice alone took 477 s with 500 ps edges, 410 s
with 2 ns edges and 300 s with the old sine (22,648, 19,745 and 9,015 time
points). The function and power-down benches use 2 ns edges. With the pulse,
the eleven wake-up runs at ff_cold (nominal and ten samples) took 124.6 CPU
minutes, 21.5 minutes on 8 cores, and one of them alone took 462 s of
transient. The row's 55 runs would then take about 620 CPU minutes, near
80 minutes of an 8-core CI run on their own, so the wake-up bench keeps a
sine, now through 1 kohm, until its runs are made cheaper. A source shaped as
the tanh of a sine, which has real edges and forces no time points, was
slower still (556 s). A run with a minimum breakpoint spacing of 3 ns had not
finished after the same 462 s and was stopped.

The kit buffer on clk costs nearly as much. In a CI run with the sine fed
through the macro's clk buffer, each wake-up run took 7.4 to 12.3 minutes on
8 busy cores, 2.3 to 4.5 of them in the tuning search. The buffer's output
edges force short steps on the whole core just as a pulse source does. That
run was stopped at 29 of 55 wake-up runs, and the d_cosim view of the macro
now leaves the clk buffer out, so clk goes straight to its bridge. The pd
buffer, which switches once, stays. In the CI run of commit 0e8cef7 the same
samples then ran 1.2 to 2.0 times faster, 5.7 minutes a run on average (314
CPU minutes for 55 runs), and the whole of make test took 70 minutes.
Section 3.12 gives the clocks that have since replaced the sine and the
pulse at the bridge.

3.6 Transistor sequencer miscounts with coarse time steps
---------------------------------------------------------

With the default time-step tolerance, a 0.5 ns step across a gated clock
edge took the transistor counter from 30 to 20, and in another run servo_wide
fell 6.4 us late. Icarus on the same gate netlist counts correctly, so the
fault is the simulation's accuracy, not the logic. The servo's switch time
and the function gain are therefore read from benches that run the gate
netlist in d_cosim.

3.7 KLU solver
--------------

The KLU solver took a third off each operating point of the chain, but it
reported a singular matrix at the floating plates of the off capacitor bits
and aborted the operating point of one code pair at typical and one at
ff_cold in the gain testbench. With rshunt = 1e12 (1 Tohm from every node)
the singular matrix is gone. On single operating points of the chain at
typical, ss_cold and ff_cold (copies of the response deck), KLU with rshunt
took 7 to 22 % off the default solver's time and gave the same outputs
within 1 uV. KLU with source stepping in place of gmin stepping halved the
stability bench's time at ff_hot with the same margins, but in the gain and
servo-range benches source stepping failed on 3 to 11 operating points of a
run and each fell back to a transient operating point, which was slower.
The AC testbenches and the tuning search therefore take KLU with rshunt and
the default gmin stepping (benches/op_solver.inc), and the transient
testbenches keep the default solver.

3.8 Transient stops at the reference input
------------------------------------------

Seen
   In the CI run the function testbench stopped with "timestep too small"
   between 1.6 and 3.3 us at typical, ss_cold, ff_cold and ff_hot, each time
   on a clock breakpoint, and one wake-up run (ff_cold, sample 3) stopped
   the same way at 0.57 us. A stopped run still printed p_active_mw = -0
   from an empty window.

Cause
   The benches fed iref from an ideal current source, whose compliance is
   unlimited, and node iref held 0.567 V throughout. The transistor
   sequencer's fast nodes added to the stiffness.

Fix
   The 10 uA now reaches iref through a PMOS mirror (8/2 um) on its own copy
   of the supply, so i(vdd) is the macro's alone. The function bench runs the
   sequencer's gate netlist in d_cosim, behind a kit buffer on pd, and the
   awake nodesets that contradicted the power-down start are gone.
   Every transient bench compares the last time point with its stop time
   and prints no figure from a run that stopped. A signoff sim run of the
   function bench at typical (with a 500 ps pulse clock through the clk
   buffer) then finished, with a gain error of 0.277 dB and 4.22 mW.

Seen again
   In the CI run of commit 27b5baa one of the 50 wake-up runs (ff_cold,
   sample 9) stopped with "timestep too small" at 7.94 us, at node nref,
   the gate of the testbench's reference mirror, which held only the two
   mirror gates and a current source.

Tried
   Each on that run's deck, run alone with ngspice: 1 pF on nref (stopped
   at 7.98 us, at nref), gmin 1e-11 (7.74 us), rshunt 1e12 (5.89 us), a 5 ns
   step limit (14.2 us) and 10 Mohm from nref to ground (15.8 us). Trapezoidal
   integration finished that run (167 s), but in a signoff sim run of the
   wake-up bench with it, tt sample 1, which gear had finished, stopped at
   0.57 us at nref.

Cause
   Not the testbench. A copy of that run's deck, run again to 8.1 us with
   the servo's nodes saved, stopped at the same 7.94 us with nref and iref
   steady (0.777 V and 0.504 V) for the last 60 ns. The servo integrator's
   output common mode had cycled between about 0.2 V and the supply with a
   period near 0.12 us from the release on, as in Section 1.9: the restart
   guard fired at the release (finding R6), drove both outputs up, the
   40 pF integrating capacitors carried the fall that followed onto the
   op-amp's inputs, the tail starved and the guard fired again. With the
   servo at 10 uA most samples escape this, and this one did not. The node
   that ngspice named was again not involved.

First fix (commit fcc37eb)
   The guard's pull-downs MD3 and MD4 were made 1 um wide and 1 um long in
   place of 4 um and 0.5 um, eight times weaker. The sizes were chosen with runs
   on copies of the cell:

   - A short deck with the stand-in integrator of Section 1.10 (100 kohm,
     40 pF, 10 uA) released from power-down alone, three samples at tt and
     ff_cold: with 4 / 0.5 um (as drawn before) the output common mode had
     not settled 18 to 20 us after release (0.58 to 0.71 V off) in 1 of 3
     samples at tt and in 3 of 3 at ff_cold.
   - The same deck with the resistive stage added, two samples at tt,
     ff_cold and ss_cold: with 0.5 / 2 um and with no pull-downs the
     integrator settled in every sample, and without pull-downs the
     resistive stage stayed dead at ss_cold.
   - ``make startup``'s deck (dead state, supply ramp and release, both
     stages), ten samples at every corner, with 0.5 / 2 um: the resistive
     stage stayed dead at ss_cold in 15 of its 20 dead-state and ramp cases
     (gatep 0.87 V, the guard firing but too weak).
   - That deck, two samples at tt, ss_cold and ff_cold: 2 / 1 um left the
     released integrator 427 mV off at ff_cold sample 2; 1 / 0.5 um and
     1 / 1 um passed every case.

   With 1 / 1 um the full start-up deck (dead state, supply ramp and
   release, both stages) at the five corners with ten samples each passed
   every case except the resistive stage at ss_hot, whose output common
   mode sits 50 to 66 mV high, the operating point of Section 1.8 and not a
   failed start. The CI run's deck at ff_cold sample 9 with the new sizes
   finished: 0.217 mV offset, 57.4 mV servo swing, servo switch at
   9.126 us. The layout takes the new sizes from its device table (Magic
   DRC 0 errors, LVS matched, signoff/opamp.toml SIGNOFF PASS). A signoff
   sim run of the whole wake-up testbench (five corners, ten samples each,
   2026-12-24) then finished all 55 runs: wakeup_offset 0.796 mV (ff_hot,
   mean + 3 sigma), servo_swing 71.9 mV (ff_cold), servo switch 9.125 to
   9.133 us; and a signoff sim run of the function testbench at ff_cold
   gave 0.244 dB and 4.116 mW.
   At the servo's planned 2.5 uA the short release deck with 1 / 1 um
   still left the integrator 0.30 to 0.37 V off at ff_cold in 3 of 3
   samples (it settled at tt), so the servo stays at 10 uA and the active
   power at typical stays over its 3.0 mW target.

Seen in CI
   The CI run of commit fcc37eb finished every wake-up run and met every
   row it reached, but the gain and stability testbenches at ss_hot ran
   past signoff's 30-minute limit, so five rows had no value. With the weaker
   pull-downs most operating points at ss_hot failed both of ngspice's gmin
   stepping methods and fell back to source stepping. The first 4 minutes of
   that gain deck, run alone, reached 36 operating points, none by source
   stepping, with 4 / 0.5 um, and 14, 13 of them by source stepping, with
   1 / 1 um. The strong pull-downs keep the dead state out of the
   operating-point search.

Fix
   MD3 and MD4 are back at 4 / 0.5 um, and a 2 pF MIM capacitor C10
   (28 x 46 um, narrower than the 30 um at which top metal needs slots)
   from okcm to vdd delays the guard instead, as finding R6 proposed. In
   power-down MD6 holds okcm at the supply; after release MD2's current must
   discharge C10 before the guard's inverter switches, so the guard fires
   only if the common-mode loop has not taken over by then, and then
   slowly. At DC the capacitor is open, and the same 4-minute run of the
   gain deck at ss_hot reached 36 operating points, none by source
   stepping. Runs on copies of the cell with an ideal 2 pF:

   - the short release deck with the stand-in integrator, four samples at
     tt, ff_cold and ff_hot: settled in every sample, 1.7 to 12 us after
     release, with the output common mode at most 46 mV off at the end;
   - with 5 pF the same;
   - the CI run's failing deck (ff_cold, sample 9): finished, 0.228 mV
     offset, 57.9 mV servo swing.

   With C10 drawn (Magic DRC 0 errors, signoff/opamp.toml SIGNOFF PASS,
   67826 um2 against 67602), runs of 2026-12-24:

   - ``make startup``'s deck with four samples a corner: the released
     integrator settled in every sample, 0.8 to 8.0 us after release and
     at most 44 mV off at the end. The misses were the resistive stage at
     ss_hot (58 to 63 mV high, the operating point of Section 1.8) and one
     dead-state integrator at ff_cold that ended 52 mV low (548 mV), where
     the same sample's other two integrator copies ended at 557 and
     570 mV: that copy's common-mode error under mismatch, not a failed
     start. A released stage's output common mode still peaks at 0.75 to
     1.31 V (finding R6).
   - signoff sim of the function testbench at tt and ff_cold: 0.299 dB and
     3.671 mW, 0.244 dB and 4.116 mW.
   - signoff sim of the whole wake-up testbench (five corners, ten
     samples each): 54 of 55 runs finished and met (offset 0.09 to 2.03 mV
     over the samples, servo swing 3.7 to 64.2 mV, servo switch 9.125 to
     9.133 us). The added capacitor draws its own mismatch, so each sample
     number now draws other values than in earlier runs. At ss_cold sample 7
     the tuning search's operating point at code 0 and maximum gain (its
     second) failed: gmin and source
     stepping failed, then ngspice's transient operating point stopped
     with "timestep too small", and the bench reported the error, so
     wakeup_offset and servo_swing had no value. That run's search deck,
     run again with ngspice with C10 wired from okcm to okcm (so that every
     instance draws the same mismatch), failed gmin and source stepping as
     before, but then the transient operating point finished and the
     search went on: C10 takes part in the fallback's failure. Mended as
     follows.

Cause (tuning search)
   Copies of that search deck, cut to its first operating points and run
   with ngspice: ngspice's transient operating point starts, by default,
   with every source at its full value. At code 0 and maximum gain it
   stopped at once with C10 from okcm to vdd and with C10 from okcm to
   vss, and finished with C10 shorted. Ordering the search otherwise did
   not help: with code 31 first, another of code 0's operating points
   failed the same way, and with maximum gain first the first one failed.

Fix (tuning search)
   The AC testbenches' solver include ramps the supplies over 10 us in that
   transient, as at power-up (the last figure of ngspice's optran). The
   failing point then finished with C10 to vdd and to vss, and the chain's
   output at 100 kHz agreed with the shorted case to 6 digits. Gmin and
   source stepping are unchanged, so only an operating point that reaches
   the fallback can change. A signoff sim run of the whole wake-up
   testbench (five corners, ten samples each, 2026-12-24) then finished
   all 55 runs and met every row: wakeup_offset 2.398 mV (ss_hot, 3 sigma
   of 10 samples), servo_swing 79.18 mV (ff_cold, 3 sigma), servo switch
   9.1253 to 9.1324 us.

   The same fallback made the gain testbench slow: in the last CI run on
   record, with C10, it took 1792 s at ss_cold against signoff's 30-minute
   limit, and a signoff sim run of it on 2026-12-24 (1313 s on a busy
   machine) had 7 operating points that failed both gmin stepping methods
   and went on to source stepping and the transient. The chain's AC
   include now also starts every op-amp's restart guard off (a nodeset of
   lowcm at 0, as in the awake chain). A copy of that deck cut to those
   points took 303 s against 517 s without the nodeset, run side by side
   with ngspice, with no fallback, the same tuning code and the same gains
   to 6 digits. The wake-up run above was made before this nodeset; the
   search deck of its ss_cold sample 7, run again with it, chose the same
   code 4 (one operating point still reached the transient, which
   finished). With both changes, signoff sim runs of 2026-12-24: gain at
   ss_hot 807 s (gain_error -0.182 dB, steps 1.934 to 2.034 dB, no
   operating point by source stepping), stability at ss_hot 795 s (56.68,
   63.5 and 50.1 deg), function at tt 0.2992 dB and 3.671 mW. The CI run
   of commit 746b9fd, which has both changes, then finished all 55 wake-up
   runs with the same three figures and met every row that is built
   (SIGNOFF OPEN, make test 5426 s, gain at ss_cold 1286 s).

3.9 IIP3 read from a numerical product
--------------------------------------

Seen
   The IIP3 bench read 21.0 dBV at typical against its own floor of
   23.0 dBV. A second run with both tones 6 dB up raised the product by
   only 5.9 dB, a slope of 0.98 where a third-order product has 3, so the
   reading was no distortion of the chain.

Cause
   Two errors, each proportional to the tones. The time step followed the
   signal, and its error folded into the product's bin: with the step held
   at 1 ns (trtol = 1e6) the product fell from -119.7 to -127.4 dBV at the
   output, still with a slope of 0.96. The rest was the filters' ringing
   from the tones' start, 0.27 us time constant, which still leaked into
   the bin of a window opening at 3 us.

Fix
   The window is 5 to 7 us, with the steps held at 1 ns. In copies of the
   deck at typical, the product then fell to -161.8 dBV, the slope between
   the two levels was 2.74, the reading 42.1 dBV and the floor 54.6 dBV.
   With the window moved but the steps left free, the reading stayed at
   23.2 dBV on a floor of 23.0 dBV. After the op-amp rework, a signoff sim
   run at typical with both levels read 43.19 dBV on a floor of 54.56 dBV,
   with a slope of 3.16. The second level doubled the bench's run time, so
   the bench now prints the floor's margin over the reading
   (floor_margin_db) instead, and a margin under 10 dB marks a
   floor-limited reading.

3.10 IIP3 read through the servo's settling
-------------------------------------------

Seen
   With the servo's narrow corner at 2 kHz (Section 4.7), the CI run of
   commit 2fd7abb read IIP3 of 28.10 to 28.73 dBV at the five corners,
   where a signoff sim run of the same op-amp with the 8 kHz servo had read
   43.44 dBV at typical. The product's bin (0.5 MHz, the window's first)
   and the next bin stood in a ratio of 2 to 1, as a ramp gives.

Cause
   The output's DC drifts through the window. A copy of the typical deck
   that wrote the servo's nodes showed its integrator output moving from
   6.2 to 18.2 uV between 2 and 7 us, with its input at about 10 nV. The
   tones' start puts a pulse of about 5 mV for a microsecond on the output.
   The integrator's 16 Mohm input is 20 bars of 1.55 mm, and scaled from
   the model's 14.1 fF for a 60 by 2 um bar (Section 4.6) their body
   capacitance is about 1.8 pF per side, so the line delivers that charge
   over some 15 us (its RC/2, an estimate that was not simulated apart).
   The 4 Mohm of shorter bars had a sixteenth of that delay.

Fix
   iip3_post.py takes out the mean over one window length (2 us) around
   each point before the spectrum. That mean holds none of the window's
   harmonics, so the tones and the product keep their levels, and the
   record now runs to 8 us. A signoff sim run at typical then read
   40.84 dBV on a floor of 72.88 dBV, and the same record read without the
   drift removal gave 28.10 dBV again. The drift is the circuit's own
   response to a tone burst starting from rest, not distortion.

3.11 Sequencer hidden by a folder name with capitals
----------------------------------------------------

Seen
   The CI run of commit 2fd7abb, in a clone at /tmp/ci1.i6Kj/p, stopped
   every function and wake-up run before its transient: "build/sequencer.vvp
   is missing, run make cosim", with the file in place. Earlier runs, in
   folders whose names had no capitals, had passed.

Cause
   ngspice lowercases the path in fopen and in d_cosim's sim_args. A short
   deck showed the second case to be worse than a stop: given a path with
   capitals, d_cosim loaded no sequencer, warned of mismatched port counts
   and ran on with en held low.

Fix
   macro_bench.py links build/sequencer.vvp into each run folder, and the
   decks name it there as sequencer.vvp. A run whose log shows the warning
   of mismatched port counts fails. The CI run that followed was made in a
   clone at a path with capitals on purpose.

3.12 Clock of the whole-macro transients
----------------------------------------

The d_cosim view of the macro takes clk as a digital node that goes straight
into the sequencer, and each whole-macro testbench drives that node its own
way. The wake-up testbench uses an XSPICE d_osc at 16 MHz, whose events never
reach the analog solver, so the core is stepped only as the analog circuit
needs, within the step limits of Section 3.15. The function testbench drives
the macro's kit buffer on clk with a 2 ns pulse through 1 kohm onto 20 fF, and a bridge passes the buffer's output
to the sequencer. Its pulses end at 11 us, after 176 periods, because the
sequencer gates its own clock after the count and every edge forces short
steps on the whole core. The deck fails the run if servo_wide is still high
at 15.5 us. The clock that each testbench gives the sequencer is listed in
the table below.

=============================  ===============================  ==========  ===============
Testbench                      Clock                            clk buffer  Sequencer
=============================  ===============================  ==========  ===============
wakeup                         d_osc, whole run                 no          gate netlist
function                       2 ns pulse, up to 11 us          yes         gate netlist
pd                             2 ns pulse, whole run (4 us)     yes         kit transistors
blocks/sequencer_wake and _pd  100 ps pulse, whole run          no          kit transistors
=============================  ===============================  ==========  ===============

The wake-up testbench's step limit was first set at 50 ns, from the study
that follows, then at 10 ns for the reason given at the end of this
section, and is now 100 ns with steps under 10 ns around release
(Section 3.15). The servo integrator keeps
the wide loop's settling, about 1 us long, as charge, and the offset follows
the time points that traced it. On the deck of tt sample 1 with the d_osc
clock, a 1 us limit read 0.301 mV against 0.379 mV with 10 ns. Limits of 1,
2, 5, 10, 50 and 100 ns read 0.380, 0.375, 0.366, 0.379, 0.375 and 0.386 mV,
a spread of 20 uV with no trend. The spread comes from the time points, not
from the tolerance. At 10 ns a digital clock gave 0.3795, 0.3800 and
0.3805 mV with reltol 1e-3, 1e-4 and 1e-5, while the old deck with its sine
clock gave 0.3696 and 0.3694 mV with 1e-3 and 1e-4. The old deck with the
sine left on a node that drives nothing and the sequencer clocked from d_osc
gave 0.3712 mV, so the clock's own timing does not move the offset, and the
offset is known to about 20 uV against its limit of 30 mV. The function
testbench limits its steps to 100 ns, which gives the 150 kHz tone 67 points
a period for the linear interpolation in function_post.py. The tone at the
pins then reads 0.9993 mV in place of 1.0000 mV, and the gain, a ratio of
two such readings, moves by 0.0006 dB.

The times and figures below are from the typical decks of the CI run of
commit 321dc54 in /tmp/ci3.nb16/p (the wake-up deck of mismatch sample 1),
run again by hand on 2026-12-25 with ngspice and /usr/bin/time in
/work/runs/wake/base and /work/runs/wake/fbase, and from copies of the same
decks whose testbench part was taken from commit f2542fb, in
/work/runs/wake/after_wakeup and /work/runs/wake/after_function. Each is the
user CPU time of one ngspice thread on a shared 8-core machine. The wake-up
runs are compared in the table below.

=============================  =======  =============  ==============  =============
Wake-up deck                   CPU (s)  vos_peak (mV)  vint_peak (mV)  t_narrow (us)
=============================  =======  =============  ==============  =============
sine through 1 kohm, 10 ns     266.4    0.3696         40.756          9.1320
d_osc, 50 ns                   27.1     0.3752         40.738          9.1252
=============================  =======  =============  ==============  =============

The same sine deck and the tt sample-1 deck of the CI run of commit 4910727
(d_osc, 10 ns, the testbench as it stands) were run again side by side on
2026-12-25 with ngspice and /usr/bin/time (/work/runs/wake12), while a CI run
loaded the other cores. They are compared in the table below.

=============================  =======  =============  ==============  =============
Wake-up deck                   CPU (s)  vos_peak (mV)  vint_peak (mV)  t_narrow (us)
=============================  =======  =============  ==============  =============
sine through 1 kohm, 10 ns     234.9    0.3696         40.756          9.1320
d_osc, 10 ns                   72.2     0.3794         40.753          9.1252
=============================  =======  =============  ==============  =============

t_narrow is 6.8 ns earlier with d_osc because the old deck's bridge saw each
crossing of the sine at the first time point after it. The old deck with its
sequencer clocked from d_osc gave 9.1252 us as well. The function runs are
compared in the table below.

=============================  =======  =============  =============  ================
Function deck                  CPU (s)  gain_err (dB)  p_active (mW)  servo_cm_pp (mV)
=============================  =======  =============  =============  ================
pulse at the bridge, 10 ns     459.8    -0.0724        3.6708         0.0107
kit buffer to 11 us, 100 ns    204.8    -0.0730        3.6708         0.0108
=============================  =======  =============  =============  ================

With the kit buffer and pulses over the whole run at 10 ns, the function deck
took 763.2 s and gave the same gain and 3.6712 mW, the buffer's switching
adding 0.4 uW. With a digital clock and 100 ns steps it took 29.9 s, but no
testbench in CI would then switch the kit buffer on clk with the sequencer in
d_cosim. A wake-up deck whose digital clock stopped at 11.05 us made 608 time
points against 595 and took no less time, because digital events do not set
analog time points, so the wake-up clock runs to the end.

In the CI run of commit 2633e67 the d_osc wake-up deck, with 50 ns steps,
stopped with "timestep too small" at node nref, the reference mirror's input,
1.32 us into the nominal run and 1.31 us into sample 5 at ss_cold. The same
two decks run again by hand stopped at the same node and times, and with 1 pF
added from nref to its supply they stopped at 1.37 and 0.98 us. With the step
limit at 10 ns (tran 2n, as with the sine) both ran to the end, in 86.1 and
64.8 CPU seconds, with offsets of 0.0017 and 0.4905 mV against 0.0037 and
0.4932 mV from the sine deck (signoff sim of 2026-12-25) and t_narrow
9.1253 us. The ss_cold deck was then run to 2.5 us with 10 ns steps and its
op-amps' restart-guard sense nodes (lowcm) written out (/work/runs/nref2/b10,
2026-12-25). LPF1's guard fires at 1.0 us, its sense node at 0.77 V, and
those of LPF2, PGA2 and the servo rise from 3 mV at 1.20 us to 0.65 to
0.66 V at 1.35 us and are back at 0 V by 1.6 us. The 50 ns deck run again
with its waveforms written (/work/runs/nref2/a) stopped at 1.319 us with the
same three sense nodes rising from 3 mV to 0.37 to 0.39 V over its last five
time points. nref is the node that ngspice named; the logs show the stop
falling while the guards fire after release, the release through the
op-amps' dead state of finding D5 of the review of the repairs, which the
issue on margins mends, but do not show that the firing causes it. The
wake-up testbench therefore kept d_osc with a 10 ns limit over the whole
run, until Section 3.15 held it only around release. At typical its runs then
took 96 to 124 CPU seconds each, search included (signoff sim of commit
63cbf4e with this deck, 2026-12-25, nominal and two samples).

Two attempts to spend fewer steps on the wake-up transient failed. A source
driving nothing, with a corner every 10 ns from release to 3 us, and a 50 ns
limit after it cut the time points of three decks (ss_cold nominal and
sample 5, tt sample 1) from 3238 to about 1880 and their time by about a
quarter, and all three ran to the end. In a signoff sim run of the whole
testbench with it (/work/runs/wk, 2026-12-25), 5 of 55 runs stopped with
"timestep too small" at node nref, inside the window: ss_cold samples 1, 8
and 6 at 0.933, 0.929 and 1.270 us, ff_cold sample 1 at 1.057 us and ff_hot
sample 6 at 1.077 us. Every one of these runs had finished with the 10 ns
limit in the CI runs; why steps held under 10 ns by breakpoints stop where
the 10 ns limit does not was not found. With KLU the tt sample-1 deck took
65.9 CPU seconds against 75.6 s, but the ss_cold deck's power-down
operating point failed every method, with and without rshunt
(/work/runs/prof and /work/runs/nref2). Both were dropped.

3.13 Operating points seeded from the first
-------------------------------------------

Every operating point of the chain fell back to gmin stepping, about 10 s of
a 12 s solve at typical, and the benches need several hundred of them. Each
bench run now solves its circuit's first operating point as before, writes
every circuit node of it as a nodeset (2386 nodes in the AC testbenches) and
runs its deck with them (sunlath/ngspice.py). Device-internal nodes take no
nodeset, because ngspice ignores one on such a node. Every bench of
signoff/sunlath.toml is therefore a command, and benches/run_deck.py runs the
plain decks. The seeds are the run's own and are written to its run folder
only.

The gain testbench was run with and without the seeds at two corners. The
runs without them are those of the CI run of commit 321dc54
(/tmp/ci3.nb16/p, wall time on 8 busy cores), and the runs with them are
signoff sim runs of commit f6cd1bc on 2026-12-25 (/work/runs/seed/gain_tt and
gain_ss_cold, CPU time). The results are compared in the table below.

=========  ======  ==============  =========  ==================================
Corner     Seeds   Fell back       Time (s)   Tuning code, 88 gains
=========  ======  ==============  =========  ==================================
tt         no      102 of 102      904        14
tt         yes     0 of 102        125.3      14, every gain equal to 6 digits
ss_cold    no      102 of 102      1060       5
ss_cold    yes     0 of 102        144.9      5, every gain within 1e-4 dB
=========  ======  ==============  =========  ==================================

With the seeds, the gain testbench fell back on none of 102 operating points
at ss_hot and on one at ff_cold, and took 102.3 and 119.3 CPU seconds. At
ff_hot a change of tuning code failed Newton from the seeds, until the
capacitor banks' plates were seeded at their driven level (Section 3.14). The capacitor
banks' plates float when their bit is off, and at ff_hot their leakage holds
them 0.504 V higher than with the bit on (first operating point against one
at code 31 and maximum gain). In the response deck at ff_hot, 14 of 16
operating points fell back from the seeds. Seeds without the plates and
without the nodes at a supply rail left one fallback, but the run took as
long as one with no seeds (117 against 110.6 CPU seconds), and the same
seeds at typical took 104.4 s against 22.3 s with every node seeded. A larger
Newton iteration limit (400 and 1000) and starting every operating point in
gmin stepping did not help. The gain testbench at ff_hot with every node
seeded took about 25 s an operating point against 12 s without seeds, both
run by hand side by side. Every seeded deck runs the tuning search first,
and the search visits both ends of the tuning and gain codes. A run whose
seeded search falls back twice is therefore stopped and run again without
its seeds, with the seeded log kept beside it. One fallback is let pass,
because in a signoff sim run of the servo-range testbench at typical one
operating point of the seeded search fell back on a singular matrix at a
device's internal node. Later fallbacks are only counted,
because the servo-range testbench's sweep falls back past the servo's limits
at every corner (16 to 21 operating points in the CI run of commit 2633e67),
and each run prints op_fallbacks. In that CI run no wake-up run outside
ff_hot fell back in its search (44 runs), and every run at ff_hot did.

At typical every figure of the gain, response, noise, stability, function
and wake-up testbenches was the same with the seeds, in signoff sim runs of
2026-12-25 against the CI run of commit 321dc54. Two differ. servo_range
reads 47.647 mV against 47.672 mV, 0.05 %. IIP3 reads 43.109 dBV against
40.839 dBV, with the output's third-order product at -163.8 dBV against
-159.2 dBV. The IIP3 deck run through benches/run_deck.py without its seeds
gave 40.839 dBV again, so the change comes from the seeded operating point.
The transient starts there, and the differential output at its first point
is -8.7 nV with the seeds against +10.8 nV without, both well inside the
solver's 1 uV tolerance. A product of 10 nV at the output is at the scale of
that starting point, so IIP3 is known to a few dB at 43 dBV, against its
limit of -6 dBV.

3.14 Bank plates seeded at their driven level
---------------------------------------------

In the CI run of commit 4910727 every seeded run at ff_hot fell back twice in
its tuning search and was run again without its seeds. Each ff_hot run's CPU
time less the mean of the same testbench at the other four corners comes to
47.8 of that run's 207.4 testbench CPU minutes: wake-up 1024.8 s over its 11
runs, stability 760.3 s, gain 674.6 s, response 123.3 s, IIP3 112.3 s,
function 105.5 s and servo range 65.1 s.

The first operating point, whose nodes are the seeds, is solved at code 0,
every bit off. An off bit's plate floats, and at ff_hot leakage holds it at
1.073 to 1.093 V, while the bank's bot node, to which the switch joins the
plate when the bit is on, is at 0.607 V (wake-up search of sample 1 at
ff_hot). Copies of that seeded search deck, cut to codes 0 and 31, were run
by hand with ngspice on 2026-12-25 (/work/runs/ffhot); they are compared in
the table below.

=========================  ==================  ===========  =======
Plate seeds                Gate seeds (t, tb)  Fell back    CPU (s)
=========================  ==================  ===========  =======
first operating point      code 0              2 of 4       29.9
none                       code 0              0 of 4       28.3
0.6 V                      code 0              0 of 4       10.6
=========================  ==================  ===========  =======

The whole search with the plates at 0.6 V fell back on none of its 14
operating points, took 20.2 CPU seconds against about 105 s of wall time
for the unseeded search of the CI run, and gave every code's f3db error of that run
to 6 digits. On the nominal ff_hot deck the same seeds left one fallback, at
code 31 and minimum gain, and so did plates seeded from an operating point
with every bit on, where that fallback went on to source stepping. Leaving
the gate nodes t and tb unseeded, whose level the code sets, left one
fallback on the nominal deck as well, but made the gain testbench at typical
about three times slower: 38 of its 102 operating points in 150 s against
all of them in 104.5 s with the gates seeded (/work/runs/tt3). The gates
therefore keep their seeds.

sunlath/ngspice.py now walks the deck's subcircuit hierarchy, includes
followed, to every capbank instance and seeds each of its plates at the
first operating point's level of the node on its bot port. At the other
corners an off plate already sits within a few millivolts of that level
(1.5 mV at typical). The ff_hot runs before and after are compared in the
table below: before from the CI run of commit 4910727, after from signoff
sim runs of this change on 2026-12-25 (/work/runs/s12), eight runs side by
side on eight cores, each with one ngspice thread.

================  ===========  ==========  ===========  ==========================
ff_hot run        Before (s)   After (s)   Fell back    Figures
================  ===========  ==========  ===========  ==========================
gain              792.0        142.3       3            within 1e-5 dB
stability         892.0        133.5       0            the same
response          156.6        40.2        1            the same
iip3              319.5        190.3       0            38.746 against 38.722 dBV
function          313.3        249.0       1            the same
servo_range       176.4        108.0       5            52.2401 against 52.2408 mV
wakeup nominal    218.7        111.9       1            the same
wakeup sample 1   179.6        96.2        0            the same
wakeup sample 2   202.1        114.7       1            the same
================  ===========  ==========  ===========  ==========================

The gain testbench at typical took 126.8 s against 118.8 s, with every gain
within 3e-6 relative. IIP3 at ff_hot moves by 0.024 dB for the reason given
in Section 3.13 for typical: its third-order product is at the scale of the
seeded starting point.

The CI run of commit 366d96f (/tmp/ci15.NLpD/p, a clean clone with only
PATH, PDK_ROOT and an empty HOME) was compared with that of commit 4910727
on all 1774 figures that the testbenches print. Every figure but IIP3 agreed
within 1e-4 relative, but for the gain errors at ss_cold, which are near
zero and moved by at most 4e-6 dB, and one phase margin at ss_cold, 70.91
against 70.92 deg. IIP3 moved at every corner, because the plates' seeds
moved the transient's starting point, as tabled below; its limit is -6 dBV.

========  ===========  ===========
Corner    4910727      366d96f
========  ===========  ===========
tt        43.109 dBV   41.064 dBV
ss_cold   36.774 dBV   37.233 dBV
ss_hot    39.293 dBV   38.273 dBV
ff_cold   44.900 dBV   42.034 dBV
ff_hot    38.722 dBV   38.746 dBV
========  ===========  ===========

The IIP3 deck at typical with the chain's solver options (KLU and rshunt, as
in the gain testbench) was still in its transient after 6.4 CPU minutes,
against 243 s for the whole run without them in that CI run, and was
stopped (/work/runs/iip3klu). The IIP3 and wake-up testbenches keep
ngspice's default solver.

The servo range's fallbacks are those of its sweep
past the servo's limits. The one fallback of the response and function
runs, and the first of the gain run's three, is the search's first operating
point at code 31, as is the nominal wake-up run's; that of wake-up sample 2
is its first at code 15.

3.15 CPU budget on a slower machine
-----------------------------------

Seen
   The CI run of commit 3887464, on a clean clone on an eight-core machine
   (AMD EPYC at 2.0 GHz), summed 312.8 testbench CPU minutes against the
   budget of 200, with wake-up 170.2, function 32.8 and iip3 30.1. The same
   decks had summed 161.3 in the CI run of commit 023c3e5. The noise
   testbench's runs took 125 s each, where one had taken 66 s.

Cause
   Each run simply took about twice the CPU time on this machine, and more
   with eight runs at once: the tt wake-up run took 85.9 CPU seconds with
   six others running and 68.8 s alone. Three costs were the project's own.
   The wake-up transient kept a 10 ns step limit for all 30.5 us, although
   the limit serves only the release (3237 time points at tt, 2051 of them
   after 10 us). Every bench run's tuning search took seven evaluations of
   two AC analyses. noise_post.py compared each of the 24000 noise vectors
   with every other, 65 s a run.

Fix
   ngspice takes one step limit for a whole run, so the wake-up limit is
   100 ns and a pair of 10 MHz sines on 1 pF, driving nothing of the macro,
   holds the steps under 10 ns by their truncation error from 0.4 to
   2.5 us. Unlike the breakpoints of Section 3.12, the sines force no
   first-order restart at each step. The tt deck took 743 time points and
   29.7 s of analysis against 3237 and 87.3 s. A signoff sim run of the
   whole testbench with the sines to 3 us, all 55 runs, ran every run to the
   end with wakeup_offset 3.088 mV against 3.075 mV and servo_swing
   78.04 mV against 78.04 mV. The search now starts at code 15 and steps by
   the slope of its last two evaluations, with AC at 100 points a decade,
   and found the same codes and response figures at every corner in three
   or four evaluations. noise_post.py finds each element's total through a
   set of names (0.4 s). make test runs the chain's signoff three runs at a
   time. The CI run of commit ceec647 on the same machine used 186.1
   testbench CPU minutes (wake-up 70.4) and passed. Its wakeup_offset read
   3.092 mV against 3.075 mV and servo_swing 78.04 mV against 78.04 mV, and
   every other row gave the same figures as the CI run of 3887464.

4. Layout
=========

The op-amp with its CMFB is drawn by layout/opamp.tcl from the kit's Magic
device generators, in mirrored rows above and below a central wiring channel
that holds a metal4 track for each net. ``make signoff-opamp`` runs its own
configuration (DRC in the kit's KLayout deck, LVS in netgen, the unity-gain
row at every corner and the planted LVS fault), and ``make magic-drc`` runs
Magic's own rules.

4.1 Wiring channel out of columns
---------------------------------

The script stopped with "no column for okcm", and later for vss, under the
widest row, because risers from above and below shared columns and
single-finger straps were too short to reach one. Each net now has an upper
and a lower track joined by one link, straps are at least 7 um long, columns
lie on a 0.56 um grid, and neighbouring straps of one net share a riser.

4.2 Guard rings against the implant and latch-up rules
------------------------------------------------------

KLayout's DRC reported pSD.i (136), pSD.j (231), LU.d and LU.d1 on the
generators' guard rings, whose top and bottom sides had been left without
contacts so that wires could cross. That left implant close to the gates and
tap diffusion more than 6 um from a contact. The guard rings are dropped and
a contacted tap strip runs under every device.

4.3 Resistor strings and Magic's rules
--------------------------------------

M2.d showed the last segment of R6 and R7 joined at its wrong end, and the
end-parity rule was mended before LVS compared anything. Magic's own rules
then failed Slt.c on the 43 um top metal of C1 and C2, which are now two
21.5 um halves each, MIM.e where a top-metal-1 wire of the parent cell ran
near a MIM (the top plates now leave on top metal 2), and V1.c (875 errors)
on vias as wide as the 0.26 um metal1 columns, now 0.2 um.

4.4 No rppd in LVS
------------------

Magic writes rppd without the EXTBlock layer (111/0), so LVS found no
resistor at all. layout/finish.py copies the PolyRes marker (128/0) into it.

4.5 Wiring capacitance
----------------------

The first drawn cell had 3697 fF of wiring, 187 fF of it on gatep. Links
placed where each net's risers are and the guard's pull-downs moved beside
the nulling devices brought it to 2246 fF. The schematic's wire loads had been
estimated at 20 fF on gatep and gaten, 30 fF on the outputs and 10 fF on
vcmfb, against 126, 140 and 98 fF of extracted wiring, coupling included.
The schematic now carries the extracted totals, each taken to vss.

4.6 Extracted op-amp in the chain's testbenches
-----------------------------------------------

First try: signoff's own extraction (the layout key in signoff/sunlath.toml)
holds 399 devices (one per finger) against 65 in the schematic, 621 wiring
capacitors and 26 nets that only capacitance reaches, each tied to ground
through 1e15 ohm. A signoff sim run of the function testbench at ff_cold had
not left its tuning search after 9 minutes, where the schematic's search
takes about 1.5 minutes, and the open-loop block testbench stopped at 0.2 ps
and 25 fs with two and four extracted copies.

Second try: the project's own extraction (``make pex``: layout/pex.tcl, then
layout/pex.py, given to signoff as the cell's ``extracted`` netlist in
signoff/sunlath_extracted.toml). Magic
merges parallel fingers, which leaves 86 devices. Ngspice alone on the noise
testbench's deck at typical, one run at a time beside three others, took

- 148 s with the schematic (with its wire loads),
- 190 s with the extraction less the 26 rppd bodies,
- 145 s with that and the CMFB's two ten-bar sense strings merged, and
- over 8 minutes with the bodies tied to ground through 1e15 ohm (stopped).

All three finished runs gave 28.85 nV/rtHz. The bodies' capacitance to the
substrate is what the kit's rppd model already holds at postsim=0 (an AC run
of the model alone gives 14.1 fF for a 60 x 2 um bar, where Magic finds
15.8 fF, and 3.7 fF for 38 x 0.5 um against 4.8 fF), so pex.py drops it and
puts each body's other capacitors half on each end of its bar. It merges a
string of bars as LVS does and puts each joint's capacitors on the string's
ends by place. The result has 67 devices and 2108 fF of Magic's 2246 fF.

The stability testbench moves the elements between the op-amp's outputs and
its CMFB sense node to the network side of the loop break. It expected four
(the two sense resistors and two lead capacitors) and stopped on the
extracted cell, which also has wiring capacitors there (7.9 and 3.8 fF). It
now counts the devices and moves the wiring capacitors with them.

With it, signoff sim runs on 2026-12-24 (with the op-amp cell that
signoff/sunlath_extracted.toml now holds; ``make extracted-BENCH
CORNER=...``) met noise
(28.85 nV/rtHz at tt), function at tt (0.300 dB, 3.671 mW), wake-up with its
ten samples at ff_cold, IIP3 at all five corners (37.01 dBV at worst, ff_hot)
and stability at tt, ss_cold and ss_hot. Two stability loops miss, both the
servo's: at ff_hot its differential loop has 42.91 deg (tune 31) against
46.46 deg on the schematic with its wire loads, and at ff_cold its common-mode
loop has 43.91 deg. The other loops at those corners have 47.31 deg or more.
The servo's op-amp is an integrator with a feedback factor near one, and its
output carries the tune switches of eight capbank units. Three attempts at
the servo's level, each a stability run at ff_hot:

1. 6 pF across the integrator's inputs, to lower the differential feedback
   factor: 32.09 deg. The capacitor loads the output through the 40 pF
   integrator capacitor, so the output pole falls further than the crossover.
2. 2 pF fixed beside each tuned array, a path with no tune switch in series:
   42.88 deg.
3. 4 pF the same way: 42.84 deg. The switches are not the cause; most of each
   unit's capacitance (its fixed plate) has no switch in series.

The remaining cure is in the op-amp, its output stage or its compensation,
which changes its layout, so the chain's testbenches in CI stay on the
schematic and stability_dm on the extracted cell stays on the pending list
(key extracted_benches).

Runs in the op-amp, on 2026-12-24, with the cell as extracted (with C10):
a signoff sim run of the stability testbench at ff_hot (``make
extracted-stability CORNER=ff_hot``) missed only the servo's differential
loop, 43.55 deg at the best tune and 42.74 deg at tune 31, the servo's
common-mode loop having 50.43 deg and every other loop 49.05 deg or more.
Copies of that deck cut to the servo's two loops, with devices of the
extracted op-amp edited in the copy and run with ngspice, at ff_hot and
with the temperature set to -40 C (ff_cold), differential and common-mode
margin in degrees at tune 31 (tune 0 in brackets):

============================================  ==============  ==========================
op-amp                                        ff_hot          ff_cold
============================================  ==============  ==========================
as extracted                                  42.74, 50.43    48.05, 44.26 (51.73, 45.86)
nulling devices 12 and 5 fingers (R x 1.25)   49.21, 51.99    47.61, 46.34 (49.67, 47.98)
nulling devices 10 and 4 fingers (R x 1.5)    52.39, 53.62    40.39, 48.47 (40.39, 50.15)
nulling devices 19 and 8 fingers (R x 0.8)    35.02, 49.00    not run
C1 and C2 1.2 times wider (25.8 um halves)    49.51, 56.84    55.47, 53.28 (59.49, 54.57)
C1 and C2 1.1 times wider (23.65 um halves)   46.27, 53.87    51.93, 49.12 (55.76, 50.55)
1.1 times wider, nulling 13 and 5 fingers     51.07, 54.92    52.14, 50.50 (54.94, 51.96)
1.1 times wider, nulling 14 and 6 fingers     48.23, 54.27    52.47, 49.66 (56.00, 51.11)
C1 and C2 1.15 times wider (24.7 um halves)   47.88, 55.37    53.69, 51.22 (57.61, 52.59)
============================================  ==============  ==========================

The nulling devices are MZ1/MZ2 (15 fingers drawn) and MZ3/MZ4 (6). A
larger nulling resistance helps at ff_hot and hurts the differential loop at
ff_cold; wider Miller capacitors help at both, but drawn 1.2 times wider
(4.3 pF) the op-amp's own row ugf_pga2 fell to 57.65 MHz at ss_hot against
its 60 MHz in signoff/opamp.toml. The combination of 1.1 times wider
capacitors (4.0 pF) with 13 and 5 nulling fingers, now the drawn cell:
Magic DRC 0 errors, signoff/opamp.toml SIGNOFF PASS
(ugf_pga2 73.48 MHz at worst), and signoff sim runs of the stability
testbench on its extraction met every loop at ff_hot (differential 51.09,
common-mode 54.95, servo 51.93 deg), at ff_cold (52.2, 50.53 and
51.49 deg), at tt (58.45, 57.38, 50.36), at ss_cold (47.87 in the servo's
differential loop at tune 0, 63.04, 50.6) and at ss_hot (61.52, 63.31,
49.43). On its schematic, signoff sim runs gave function at tt 0.300 dB and
3.671 mW, and gain at ff_hot -0.428 dB at worst with steps of 1.954 to
2.035 dB; IIP3 at the five corners 36.23 dBV at worst (ss_cold); the
response testbench at the five corners ripple 0.4996 dB at worst, but f3db
missed at ss_cold, 1.0514 MHz. There the tuning search chose code 4, where
it chooses code 5 with the op-amp on main (0.9504 MHz in the CI run of
746b9fd): at one code the f3db of minimum and of maximum gain lie 8.7 %
apart at ss_cold (0.9676 and 1.0514 MHz), which leaves that corner almost
none of the 0.95 to 1.05 MHz window, so a small change of the op-amp moves
it out at either edge. Section 4.7 narrows that spread, and with it this
op-amp is the one that every testbench simulates, as extracted.

4.7 f3db of minimum and maximum gain
------------------------------------

With the op-amp of Section 4.6 as extracted (4.0 pF, 13 and 5 nulling
fingers) in every stage, a signoff sim run of the response testbench at
ss_cold missed f3db: the tuning search chose code 5, and f3db was
1.0264 MHz at minimum gain and 0.9478 MHz at maximum gain, 8.3 % apart.
The window is 10 % wide and one code moves f3db by about 2.5 %, so a
spread above about 7.5 % leaves some corner with no code that serves both
gains.

Part of the spread was the servo. Its narrow loop gain grows with the
chain's gain, and at 8 kHz (its corner at 46 dB) the residual loop gain at
100 kHz, turned by the filters' phase lag, lifted the gain at 100 kHz at
maximum gain, which is the reference of the -3 dB point. The narrow corner
is now 2 kHz at 46 dB: the integrator's resistor is 16 Mohm per side
(20 bars of 794 kohm) in place of 4 Mohm, and the wide-mode bar is
142.4 kohm so that the wide corner stays at 225 kHz. The injection
resistors, and with them the correction range, are unchanged. Signoff sim
runs with it on 2026-12-25:

- response at ss_cold: code 5, f3db 1.0270 and 0.9777 MHz (5.0 % apart);
  at tt, ss_hot, ff_cold and ff_hot f3db lay in 0.9735 to 1.0141 MHz
  (0.9735 MHz at ss_hot) and ripple was 0.5062 dB at most (ss_hot)
- servo_range at ss_hot: 34.51 mV
- gain at ff_hot: gain error -0.603 dB at worst, where it was -0.428 dB
  with the servo's lift, and steps of 1.947 to 1.997 dB
- stability at ff_hot: 50.84 deg differential, 54.91 deg common mode and
  53.19 deg in the servo's loop at worst (the same run at ss_cold reached
  the bench's 30-minute limit on a loaded machine with one loop left, so
  the bench now has 60 minutes)
- wake-up at ff_cold, ten mismatch samples: offset 1.379 mV (mean + 3 sigma),
  integrator excursion 76.83 mV, servo switch at 9.131 us

The rest of the spread is the PGAs' closed-loop bandwidth at 20 dB, which
this change leaves as it was.

5. Open misses
==============

Active power is 3.670 mW at typical against the 3.0 mW target, because the
servo's op-amp runs at 10 uA (Section 1.9). LPF1's output common mode is
+50 mV at ss_hot and -30 mV at ff_cold (Section 1.8). The op-amp keeps its
restart guard. Its phase margin at unity feedback with PGA2's load is
32.77 deg at ss_cold, under the plan's 55 deg for the cell, although every
stage's own loop keeps 48.52 deg or more on the extracted cell (CI run of
commit ceec647). Each is on the pending list.

6. Chain model
==============

6.1 OpenVAF takes no module instances
-------------------------------------

A first chain model with one Verilog-A module for each stage, built from an
op-amp module, did not compile: OpenVAF stops at the instance line
("expected discipline but found module"). The model is now one op-amp module,
model/sunlath_opamp.va, whose DC gain, GBW, noise and third-order term are
instance parameters, inside a SPICE netlist of the stages (model/chain.spice,
and the PGAs written by benches/model.py for each gain code).

6.2 Block deck run time
-----------------------

The first block deck held the passive test devices, the open-loop op-amps and
the closed-loop tone runs in one deck at the tone runs' tolerances (reltol
1e-6). Every one of its operating points fell back to gmin stepping, and the
first transient stopped at once with "timestep too small" at the source of a
capacitor unit's test fixture. The bench took 360 CPU seconds at typical and
gave no figure. The block runs are now three decks (open loop with the
passives, tap trees, tones), each started from its own first operating
point's nodesets, and the tone deck alone has the tight tolerances
(reltol 1e-5) with linear capacitors in place of the capbank loads. Its
third harmonics agreed with those of the reltol 1e-6 run within 2 %.

6.3 Two op-amps on one bias output
----------------------------------

With fixtures for both gains, two op-amps shared each of the bias block's
outputs, so each had part of its current, and LPF1's op-amp read the noise
of a 10 uA op-amp (4.96 nV/rtHz). The fixtures of each gain now have a bias block
of their own.

6.4 Model low at 2 MHz
----------------------

The first comparison at typical gave 0.35 dB at minimum gain and 0.52 dB at
maximum gain, the model being low above 1 MHz. Three parts of the circuit
were missing from the model's parameters:

- The op-amps were loaded as at maximum gain only. At minimum gain the next
  PGA's input is four times the resistance, and LPF1's op-amp then has 61.7
  against 57.4 dB and 121 against 113 MHz. Each op-amp is now fitted with its
  stage's load at each gain, and at typical the fits agree with the
  op-amps' gains read in place in the chain within 2.2 % and 5 degrees up
  to 2 MHz.
- The servo's 20 bars of 1554 um per side have 148 fF of body capacitance
  each, so its resistor is a low-pass line above a few kHz. Each bar is now
  a resistor with half its body capacitance at each end. With this and the
  loads of each gain, the model's maximum gain at 100 kHz went from 0.07 dB
  to 0.02 dB above the transistors'.
- The tap trees' leaf switches put 27 fF to 1.17 pF on each string node (the
  largest where eight unused inputs are tied to the top tap). Placed on the
  feedback part of the string, they raised the transistors' gain at 2 MHz.
  Each node now carries the capacitance that the tap tree deck measures.

At ss_cold the maximum gain was still 1.85 dB apart at 2 MHz, because the
tree's selected path is 5.49 kohm there (1.46 kohm at typical) and its output
holds 170 fF at the op-amp input. The path and its output capacitance are
now in the model, between the tap and the op-amp input, where the lead
capacitor lands. The errors then were 0.204 and 0.272 dB at typical and
0.191 and 0.190 dB at ss_cold, the model still low at 2 MHz. The rest was
not traced. The op-amps' gains read in place show LPF1's phase 2 to 5
degrees beyond one pole at 1 to 2 MHz, which a one-pole op-amp cannot hold.

6.5 Third harmonic off its slope
--------------------------------

With output tones of 0.1, 0.2 and 0.4 V peak, LPF2's op-amp gave a third
harmonic that rose 3.35 dB per dB, the fifth order adding at 0.4 V with its
3.3 kohm load. The tone levels are now 0.1, 0.14 and 0.2 V, where every
op-amp held 3.02 to 3.11 dB per dB at typical. The bench fails a stage whose
slope lies outside 3 +- 0.3.

6.6 Phase beyond the dominant pole
----------------------------------

At ss_hot the comparison gave 0.31 dB at minimum gain and 0.64 dB at maximum
gain, the model again low at 2 MHz. The open-loop records of LPF1's op-amp,
loaded with its 20 pF of C2, show the phase of a second pole near 27 to
30 MHz at ss_hot, which the one-pole op-amp left out. The op-amp model now
has a non-dominant pole (fnd) set from the phase at 2 MHz, with GBW refitted
so that the gain there still holds. A record with no phase beyond the
dominant pole's gives no second pole (1e12 Hz). At ss_hot the errors became
0.23 and 0.54 dB.

6.7 Fixture common mode
-----------------------

The open-loop fixtures held every op-amp's inputs and loads at 0.6 V. In the
chain at ss_hot LPF1's output sits at 648 mV and PGA1's input at 639 mV, so
the fixture's loads drew DC current that the chain's do not, and the model's
gain at 100 kHz lay 0.06 to 0.09 dB above the transistors'. Each fixture now
takes its op-amp's input and output common mode from the chain's first
operating point (the seeds of the chain run), and the difference at
100 kHz fell to 0.02 to 0.04 dB. The maximum-gain error at 2 MHz rose to
0.58 dB, the low-frequency part having hidden some of it.

6.8 Open miss at ss_hot
-----------------------

Row model_agreement is missed at ss_hot, 0.585 dB at maximum gain and
2 MHz, and met at the other corners. The op-amps' gains read in place in the
chain at ss_hot exceed the fixtures' fits at 2 MHz by 3.6 % (LPF1) and 4.6 %
(LPF2) at maximum gain. Each LPF's fixture returns the next PGA's input
resistor to a fixed reference, while in the chain it ends at the PGA's
op-amp input, which at 2 MHz is a virtual ground only as far as that
op-amp's loop gain (about 2.5 at ss_hot) holds it. A trial fixture with the
next PGA's string, lead capacitors and an op-amp of its own as the LPF's load
gave 0.53 dB at ss_hot and tripled the open-loop deck's run time (19 to
59 s), so it was not kept.

6.9 SFDR sweep under the numerical floor
----------------------------------------

A first SFDR sweep on the model held every op-amp at its design bias and took
its A0, GBW, noise and b3 from benches/blocks/opamp_fit.sp at typical, with
b3 worked back from the bench's DC IIP3 (about 5e-5 1/V^2 at 10 and 20 uA).
With the IIP3 testbench's window (5 to 7 us) and tolerances it read 47.8 dBV
at G1 = 3.5 dB, and the same with b3 set to zero, so the model's products lay
under the transient's own floor. With a 2 us window from 2 us and ngspice's
default tolerances it read 1.3 to 1.9 dBV, again with b3 at zero, which was
the settling's leakage into the product's bin. The DC coefficients lie 4 to
70 times under those from the model testbench's tone runs (2.1e-4 to
3.5e-3 1/V^2 at typical), and the transistor chain's IIP3 row reads 37 dBV.
The sweep therefore needs b3 against bias from tone runs and a floor of its
own, which ``make sfdr`` now has (Section 8).

6.10 Source of the ss_hot miss
------------------------------

The stages were compared one at a time at ss_hot and maximum gain, from
copies of the decks that the model testbench wrote (tuning code 4). Each
stage's transfer is its output over its input, and the transistor chain's
nodes were read in the same run as its gain. The following table gives the
transfers at 2 MHz.

=========================  ===========  ==========  ==========
Transfer at 2 MHz          Transistors  Model       Difference
=========================  ===========  ==========  ==========
LPF1 output over source    -7.206 dB    -7.222 dB   +0.016 dB
PGA1                       19.009 dB    18.715 dB   +0.295 dB
LPF2                       -9.231 dB    -9.223 dB   -0.009 dB
PGA2                       19.255 dB    18.972 dB   +0.283 dB
Chain                      21.827 dB    21.242 dB   +0.585 dB
=========================  ===========  ==========  ==========

At 1 MHz each PGA differed by 0.091 dB and each LPF by 0.026 dB or less, so
the miss lies in the two PGAs. Their op-amps' gains read in place (output
over the op-amp's own input) agreed with the model's within 0.03 dB at
2 MHz. The PGA's loop gain there is about 2.5, so its closed-loop gain
depends on the feedback network as the op-amp's input sees it. Four trials
on the copies placed the difference:

- With the PGAs' wire loads removed from the transistor chain, PGA1 and
  PGA2 moved by less than 0.01 dB, so the wire loads that the model leaves
  out are not the cause.
- With PGA1's transistor op-amp replaced by the model's op-amp (its fitted
  A0 and GBW) inside the transistor chain, PGA1 fell from 19.009 to
  18.846 dB. The op-amp's input side, which its gain read in place does not
  show, therefore holds about 0.16 dB. Its input pair is 240 um by 1 um per
  side, and the open-loop fixture, driven in antiphase, gave 0.67 to
  0.68 pF between the inputs of each PGA's op-amp and 0.99 pF for LPF1's at
  1 MHz.
- The tap tree's selected path, read in place as the voltage across it over
  the current into the op-amp input, was 1056 ohm in PGA1 and 1375 ohm in
  PGA2, against the 1583 ohm that the path fixture gave at 0.6 V. The
  chain's PGA inputs sit at 639 and 613 mV, and the path's wide PMOS
  switches conduct much more as their source rises at ss_hot.
- With both in the model copy (that input capacitance on every op-amp and
  the paths read in place), the model's gain at maximum gain came within
  0.06 dB of the transistors' at 1 and 2 MHz.

The LPF stages agree within 0.03 dB, so the capbank switches in series with
C2 and the LPF op-amps' fixture loads (Section 6.8) were not pursued. The
paths read in place served this diagnosis only, and the model takes them
from block runs (Section 6.12).

6.11 Op-amp input capacitance
-----------------------------

The op-amp model now has a capacitance between its inputs (cin), measured
in each open-loop fixture at 1 MHz. A second source on the fixture's other
input stays at zero for the gain and noise runs, and for this run both
inputs are driven with 0.5 V in antiphase, so the current gives the
capacitance at 1 V differential with the stage's own loads and bias. At
the five corners the values lie between 0.67 and 0.99 pF.

At ss_hot the comparison then gave 0.046 dB at minimum gain and 0.169 dB at
maximum gain. At the other corners the two gains' errors were, smaller
first, 0.033 and 0.090 dB (typical), 0.101 and 0.305 dB (ss_cold), 0.029
and 0.135 dB (ff_cold) and 0.039 and 0.056 dB (ff_hot), so the row was met
at every corner. At ss_cold the larger error rose from 0.176 dB. The PGAs'
inputs sit at 607 and 587 mV there, away from the path fixture's 0.6 V.

6.12 Tap tree at the chain's common mode
----------------------------------------

The tap tree's two fixtures now hold the taps and the output at the input
common mode of their PGA's op-amp, taken from the chain's first operating
point as the op-amp fixtures' are (Section 6.7). At ss_hot the paths read
1124 ohm (PGA1) and 1400 ohm (PGA2), and the errors fell to 0.047 and
0.055 dB. At typical they were 0.033 and 0.047 dB. At ss_cold, where the
paths read 4608 and 7668 ohm, they were 0.102 and 0.080 dB. The row is met
at all five corners, whose figures are in Section 4 of the Sunlath README.
The bench's cost is unchanged at 72 to 80 CPU seconds a corner. With the
planted LPF1 C2 fault applied by hand, the typical corner read 1.947 and
1.939 dB, so the fault is still caught there.

7. Sequencer testbench and flow
===============================

7.1 The RTL counted on a pd pulse of no width
---------------------------------------------

Seen
   In the first run of the sequencer's testbench on the RTL, by hand with
   iverilog and vvp before the testbench was committed, 7415 of 10085
   checks failed. From 161.6 us on, servo_wide fell two gated-clock edges
   before the reference model, and the gated clock stopped two edges early
   with it. The gate netlist passed the same stimulus.

Cause
   Some random waits of the stimulus were zero, so pd rose and fell again
   within one time step. The RTL's process on posedge of gated_clk or pd
   woke on that edge, found pd low again and took its counting branch, so
   each such pulse added a count in place of a reset. A pulse of no width
   is an artefact of the simulator, not an input that a circuit can see.
   The first fix timed each pulse from the time stamp of the testbench's
   own pd monitor, which had not yet run in that time step, so pulses of no
   width still got through.

Fix
   The testbench drives pd through one task that keeps its own time of the
   last change and holds every level of pd for 0.1 ns or more. The RTL and
   the gate netlist then both pass with no failure.

8. SFDR sweep
=============

8.1 Tone runs stalled by the open-loop fixtures
-----------------------------------------------

The first deck of ``make sfdr`` held the open-loop and the tone fixtures of
every bias point together. Its first tone transient had reached 67 ps after
a minute and was stopped. The open-loop fixtures close their DC loop through
1 GH inductors and 1 F capacitors, which the transient must integrate as
well. The tones now run in a deck of their own, as in the model testbench.

8.2 Third harmonic off its slope at low bias
--------------------------------------------

With each stage's load at maximum gain, the op-amps were first run at 5, 10
and 20 uA. LPF1's op-amp, loaded with its 20 pF of C2, gave a third harmonic
rising 4.82 dB per dB at 5 uA and 3.32 at 10 uA, and LPF2's 3.52 at 5 uA,
so the fit stopped at the 3 +- 0.3 check. Every op-amp is now run at 0.85,
1.0 and 1.3 times its stage's design bias, where the slopes lay between 3.02
and 3.16 at typical. The relation therefore holds only near the design's
biases, which is where the sweep uses it.

8.3 The model's own settling as the floor
-----------------------------------------

At G1 = 3.5 dB with the IIP3 testbench's window (5 to 7 us), the run with
b3 = 0 read 45.8 dBV against 46.5 dBV with b3, although the model is linear
without b3 and ran with fixed 1 ns steps and reltol 1e-7. Its output spectrum
fell as 1/k from the product's bin, which is the first bin of the window,
and the product's bin fell 25 times from a window at 4 us to one at 5 us.
This is the filters' ringing from the tones' start, and not the simulator.
The window now lies at 11 to 13 us. The floor then read 54.5 dBV against
45.7 dBV, 8.8 dB apart, with the spectrum again falling as 1/k. That rest is
the servo's slow settling, which one moving mean removes only as far as its
second derivative. The mean is now taken out twice, which needs the record
a window beyond each end (to 15.5 us). On the same records, at 9 to 11 us, the
floor's product bin fell from 0.86 nV to 0.02 nV, against about 5 nV from b3.
Over the sweep of commit b243c11 the floors lay 33.5 to 38.7 dB above the
readings.

8.4 The sweep stopped on the op-amp's input capacitance
-------------------------------------------------------

Once the chain model took each op-amp's input capacitance (Section 6.11),
``make sfdr`` stopped at its first model deck with a KeyError on cin, because
its own block runs gave no input capacitance against bias. Its open-loop
deck now drives each op-amp's inputs in antiphase at 1 MHz, as the model
testbench does, and cin follows its bias by the same power law as the other
parameters. The sweep of commit 88bea1a gave SFDR 0.14 to 0.15 dB under that
of b243c11 at every G1, and the same 0.10 dB between G1 = 0 and 3.5 dB.
