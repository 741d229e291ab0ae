# Sunlath

Sunlath is a power-gated receive baseband macro for a 2.4 GHz low-power radio on IHP SG13G2. It is one I or
Q channel: it takes the mixer's differential output from 500 ohm at a 0.6 V common mode, filters it with a
fourth-order 1 MHz low-pass response, gives 12 to 46 dB of gain in 2 dB steps and drives the ADC with 1 pF
per side. It runs from 1.08 to 1.32 V over -40 to 125 C and wakes from power-down under a small sequencer.

The chain alternates filter and gain stages, as in "An Integrated Low Power CMOS Baseband Analog Design for
Direct Conversion Receiver" (Section 2), so that each gain stage sees blockers already attenuated by the
filter ahead of it.

```
 inp,inn     +--------+   +--------+   +--------+   +--------+      outp,outn
 --500R----->|  LPF1  |-->|  PGA1  |-->|  LPF2  |-->|  PGA2  |--+---> ADC, 1 pF per side
   0.6 V CM  | Cheb.  |   | 6-20 dB|   | Butter.|   | 0-20 dB|  |
             +---^----+   +---^----+   +--------+   +---^----+  |
              node X        g1[2:0]      tune[4:0]    g2[3:0]   |
                 +--------- SERVO integrator <------------------+
                              ^ servo_wide
 pd, clk ---> SEQUENCER --> en, servo_wide          iref ---> BIAS ---> each op-amp
```

## 1. Results

Every figure below comes from one `signoff run signoff/sunlath.toml` of `.ci/run` on a clean clone of commit
ceec647 (2026-12-26, make test 4545 s on 8 cores). Every op-amp in the chain is the drawn cell as extracted
(Section 2), and the other leaf cells and the levels above them are schematics. The model row compares the
chain model (Section 4) with that chain, and the sequencer and flow rows come from its RTL, gate netlist and
routed layout (Section 5). Worst is the value furthest toward the limit over the corners named, with the
corner where it falls. doc/datasheet.rst gives every row at each corner, with its pins, conditions and curves.

That run ended SIGNOFF PASS, with every row met.

| Row | Limit | Worst | Corner | Source | Status |
|---|---|---|---|---|---|
| gain_step | 1.5 to 2.5 dB | 1.922 dB | ss_hot | schematic, op-amp extracted | met |
| gain_error | -1.5 to 1.5 dB | -0.758 dB | ff_hot | schematic, op-amp extracted | met |
| f3db | 0.95 to 1.05 MHz | 0.9676 MHz | ss_cold | schematic, op-amp extracted | met |
| ripple | at most 1 dB | 0.399 dB | ff_cold | schematic, op-amp extracted | met |
| noise | at most 35 nV/rtHz | 28.94 nV/rtHz | ss_hot | schematic, op-amp extracted | met |
| iip3 | at least -6 dBV | 34.49 dBV | ff_hot | schematic, op-amp extracted | met |
| iip3_stretch | at least 3 dBV | 34.49 dBV | ff_hot | schematic, op-amp extracted | met (stretch) |
| wakeup_offset | at most 30 mV, mean + 3 sigma | 3.092 mV | ss_hot | schematic, op-amp extracted, sequencer in d_cosim | met |
| active_power | at most 4.7 mW | 3.670 mW | tt | schematic, op-amp extracted, sequencer in d_cosim | met |
| pd_current | at most 10 uA | 8.835 uA | ff_hot | schematic, op-amp extracted, sequencer as transistors | met |
| function_tt | -1.5 to 1.5 dB | -0.094 dB | tt | schematic, op-amp extracted, sequencer in d_cosim | met |
| function | -1.5 to 1.5 dB | -0.726 dB | ff_hot | schematic, op-amp extracted, sequencer in d_cosim | met |
| stability_dm | at least 45 deg | 48.52 deg | ss_cold | schematic, op-amp extracted | met |
| stability_cm | at least 45 deg | 50.96 deg | ff_cold | schematic, op-amp extracted | met |
| stability_servo | at least 45 deg | 51.51 deg | ss_hot | schematic, op-amp extracted | met |
| model_agreement | at most 0.5 dB | 0.095 dB | ss_cold | model against schematic, op-amp extracted | met |
| sequencer_bench | 0 | 0 | | RTL and gate netlist in Icarus | met |
| sequencer_reset | 0 | 0 | | RTL and gate netlist in Icarus | met |
| flow_routing | 0 | 0 | | routed sequencer | met |
| flow_setup | at least 0 ns | 48.67 ns | slow library | routed sequencer, 5 % derate | met |
| flow_hold | at least 0 ns | 0.1015 ns | fast library | routed sequencer, 5 % derate | met |
| servo_switch_time (own) | 8.5 to 9.6 us | 9.125 us | ss_cold | schematic, op-amp extracted, sequencer in d_cosim | met |
| servo_swing (own) | at most 300 mV, mean + 3 sigma | 78.04 mV | ff_cold | schematic, op-amp extracted, sequencer in d_cosim | met |
| servo_range (own) | at least 20 mV | 33.62 mV | ss_hot | schematic, op-amp extracted | met |

The same CI run's signoff/opamp.toml ended SIGNOFF PASS, with its own rows on the extracted op-amp:

| Row | Limit | Worst | Corner | Source | Status |
|---|---|---|---|---|---|
| ugf_pga2 (own) | at least 60 MHz | 73.48 MHz | ss_hot | extracted | met |
| pm_pga2 (own) | at least 20 deg | 32.77 deg | ss_cold | extracted | met |

Both configurations' planted faults were caught in that run: in signoff/opamp.toml an input-pair finger wired to
the wrong side (LVS) and the Miller capacitors on the second-stage gates (pm_pga2), and in signoff/sunlath.toml
one C2 unit per side of LPF1 on node X (model_agreement) and the sequencer's count ending one cycle early
(sequencer_bench). The pending list holds only the project's own open items, each with its best figure.

The noise row reads 23.89, 22.71, 28.94, 20.16 and 26.96 nV/rtHz at tt, ss_cold, ss_hot, ff_cold and ff_hot.
The function testbench gives -0.094, 0.065, -0.300, -0.263 and -0.726 dB of gain error at the same corners,
and 3.670, 3.041, 3.305, 4.096 and 4.436 mW of supply power. The 3.0 mW target of the
first-cut review is missed at tt (pending row first_cut_review).

Each IIP3 run also prints the testbench's own numerical floor; in that run it lay 29.2 dB (ff_cold) to 38.4 dB
(ff_hot) above the reading. The reading takes out the output's settling DC first (design notes, Section 3.10),
and it moves by up to 3 dB with the transient's seeded starting point, because the third-order product is at
that point's scale (design notes, Sections 3.13 and 3.14).

The function and wake-up testbenches run the sequencer's synthesised gate netlist in Icarus through d_cosim,
with kit buffers as transistors on pd, en and servo_wide. The sequencer's own supply current is therefore not
in the active power figure. Its block testbench (`make block-sequencer_wake`, the gate netlist as kit
transistors at typical, outside CI) gives 0.199 uA awake once its clock is gated, which is the state over the
power window, and counts 144.002 clock cycles from the synchroniser to servo_wide falling. The d_cosim view
takes clk as a digital node. The wake-up testbench clocks it from a digital d_osc, whose events set no analog
time points, and the function testbench drives the macro's kit buffer on clk with a 2 ns pulse through 1 kohm
up to 11 us, past the count. The power-down testbench drives the buffer for its whole run. At typical this took
the function transient from 460 to 205 CPU seconds and a wake-up run to about 100 CPU seconds, search included
(design notes, Section 3.12, which tables what each testbench covers of the clock pin).

## 2. Op-amp layout

The op-amp with its CMFB is drawn by layout/opamp.tcl from the kit's Magic device generators. The input pair
is a two-dimensional common centroid with dummies, and the loads, mirrors, CMFB halves and Miller capacitors are
mirrored about the centre line. Its Miller capacitors are 4.0 pF, with nulling devices of 13 (PMOS) and 5 (NMOS)
fingers, which keep the servo's loops above 45 deg on the extracted cell (design notes, Sections 4.6 and 4.7).

CI runs Magic's own DRC on the drawn cell (`make magic-drc`, which fails on any error) and then
signoff/opamp.toml: DRC in the kit's KLayout deck, LVS in netgen, two own rows on the extracted cell with
PGA2's load at 10 uA (unity-gain frequency, ugf_pga2, and phase margin at unity feedback, pm_pga2) and two
planted faults. One is an input-pair finger wired to the wrong side, which LVS catches, and the other the
Miller capacitors taken from the second-stage gates in place of the nulling nodes, which pm_pga2 catches.

Every testbench of signoff/sunlath.toml simulates the drawn op-amp as extracted. `make pex` extracts it
(layout/pex.tcl, then layout/pex.py): Magic's devices and wiring capacitors, the rppd bodies' substrate
capacitance left to the kit's model, and each CMFB sense string of ten bars merged as LVS merges it, which left
68 devices and 2164 fF of Magic's 2303 fF in the CI run of commit 3de64a7 (67826 um2 of area). signoff
matches that netlist against the schematic before it uses it. The schematic carries no estimated wire loads.
`make sim-BENCH CORNER=NAME` runs one testbench at one corner, outside CI.

![Op-amp layout](doc/opamp_layout.png)

## 3. Gain allocation

LPF1's gain G1 is 3.5 dB and LPF2 gives 2.5 dB. `make allocate` runs the op-amp block testbench
benches/blocks/opamp_fit.sp at the slow hot corner (ss_hot: slow MOS, 1.08 V, 125 C, worst-case rppd and
cap_cmim), where the chain's noise is highest, fits K, gamma and A_o of equations (3) to (5) of "An Integrated
Low Power CMOS Baseband Analog Design for Direct Conversion Receiver" (Section 2) and evaluates equation (11)
for G1 from 0 to 6 dB. For each G1 it also predicts the input-referred noise at 500 kHz at maximum gain at that
corner, with each stage's resistors referred through that stage's transfer and each op-amp's noise taken from
the fit at its bias. Each rppd's noise power is scaled by the corner's temperature and by the resistance of a
100 um rppd bar in the same testbench against its design value. G1 is the least-current point whose
prediction is at most 28 nV/rtHz, the noise row's 35 nV/rtHz less 20 %. The prediction leaves out flicker
noise, the bias and CMFB circuits, the capbank switches, the servo apart from its injection resistors, and
the tap trees' rise in resistance at the slow corner. The target writes spice/values.spice and LPF2's
capacitor units in spice/lpf2.spice, and the committed files are what it wrote.

LPF1 takes the root of its section's equations with the smaller R1 (1.20 kohm on chip, 1.45 kohm with the
source's 250 ohm, R2 2.17 kohm, R3 2.47 kohm), whose resistors and op-amp noise gain (2.00 at 500 kHz) give less
noise than the other root's (R1 3.87 kohm on chip, noise gain 3.43). LPF1's op-amp runs at twice the others' bias and drives
that load. LPF2 keeps the other root, whose larger resistors load its op-amp lightly. The output of
`make allocate` on 2026-12-26, with the op-amp of the CI run of commit 3de64a7, was:

```
Corner ss_hot: ss MOS, rppd and cap_cmim wcs/wcs, 1.08 V, 125 C; rppd noise power 1.489 times its design value's at 27 C
Op-amp fit over 6 bias points: K = 11.359 uV, gamma = 3.925, A0 = 58.90 dB
Equation (11) at 46 dB, E_f = 32.0 dB; input noise at 500 kHz against 28.0 nV/rtHz (35 less 20 %)
  G1 dB cell 1 uA cell 2 uA  total uA noise nV  LPF2 C1, C2
    0.0   21.0088    0.1017   21.1105    37.18  3, 1
    0.5   24.8846    0.0859   24.9705    35.61  3, 1
    1.0   29.4743    0.0726   29.5469    34.12  3, 1
    1.5   34.9086    0.0614   34.9700    32.72  3, 1
    2.0   41.3424    0.0518   41.3942    31.39  3, 1
    2.5   48.9583    0.0438   49.0021    30.14  3, 1
    3.0   57.9722    0.0370   58.0092    28.96  3, 1
    3.5   68.6391    0.0312   68.6703    27.85  3, 1
    4.0   81.2599    0.0264   81.2863    26.81  3, 1
    4.5   96.1896    0.0223   96.2119    25.83  3, 1
    5.0  113.8471    0.0188  113.8659    24.92  3, 1
    5.5  134.7263    0.0159  134.7422    24.08  3, 1
    6.0  159.4091    0.0134  159.4225    23.11  4, 2
Chosen G1 = 3.5 dB, the least current with noise at most 28.0 nV/rtHz
Predicted noise 27.85 nV/rtHz: LPF1 25.53, PGA1 10.34, LPF2 4.09, PGA2 0.86
Wrote spice/values.spice and LPF2's capacitor units in spice/lpf2.spice
```

Equation (11) alone prefers G1 = 0 dB, where the predicted noise is 37 nV/rtHz. The noise testbench of the CI
run of Section 1 gave 28.94 nV/rtHz at ss_hot and G1 = 3.5 dB against the predicted 27.85. The absolute currents
of equation (11) are tens of microamps, because the DC loop gain cubed in equation (3) is far larger than the
loop gain at the tone frequencies, so the equation ranks the choices of G1 but does not set the current budget.

## 4. Chain model

The chain model is one Verilog-A op-amp, model/sunlath_opamp.va, compiled by OpenVAF (`make model`), in a
SPICE netlist of the stages with the circuit's resistors and capacitors (model/chain.spice, with the PGAs
written for each gain code by benches/model.py). OpenVAF takes no module instances, so the stages are not
Verilog-A modules of their own. The op-amp has a DC gain, a dominant pole set by its GBW, a non-dominant pole,
a white input noise, a third-order input error b3 vo^3 and a capacitance between its inputs, and its outputs sit
at 0.6 V.

The model testbench (benches/model.py, [[bench]] model) takes every parameter from block runs at the corner
that signoff gives it:

| Parameter | Block run |
|---|---|
| rppd resistance per length, end resistance and body capacitance | Bars of 5 and 100 um (1 um wide) and 50 and 1000 um (0.5 um wide) |
| Capbank unit and its plate capacitances | One unit at the chain's best tuning code, each plate driven in turn |
| PGA lead capacitor | The 16 um square MIM capacitor |
| Tap tree | Capacitance of every string node, the selected path's resistance and the output's capacitance, at each gain code and the PGA's input common mode in the chain |
| Op-amp A0, GBW, non-dominant pole | Each stage's op-amp at its own bias output, open loop, with its stage's load at each gain and the chain's common modes |
| Op-amp input capacitance | The same open-loop op-amps, both inputs driven in antiphase at 1 MHz |
| Op-amp noise | The same op-amps at maximum gain's loads, 500 kHz |
| Op-amp b3 | Each op-amp in an inverting stage of gain 10, tones of 0.1, 0.14 and 0.2 V peak at 500 kHz, the third harmonic held to 3 +- 0.3 dB per dB |

Every block run is biased where the chain sits: its op-amps' input and output common modes and the PGAs' input
common mode are read from the transistor chain's first operating point at the same corner, because at ss_hot LPF1's
output sits at 648 mV and the tap trees' PMOS switches conduct far more at the PGAs' 613 to 639 mV than at 0.6 V
(design notes, Sections 6.7 and 6.12). No parameter is fitted to the chain's response. The specification names
op-amps of one pole. The second, non-dominant pole is set from each op-amp's phase at 2 MHz with its stage's
load, because LPF1's op-amp with its 20 pF of C2 shows a pole near 27 to 30 MHz at ss_hot, and without it the
model lay 0.64 dB low there (design notes, Section 6.6).

Resistor lengths come from spice/values.spice and the unit counts from scripts/network.py, so a wiring or sizing
slip in a stage file shows as a disagreement. The testbench runs the transistor chain with its tuning search
first, then the block runs at the code found, then the model at the same codes, and prints mag_err_db, the
largest magnitude difference over 100 kHz to 2 MHz, for minimum gain (g1 = 0, g2 = 0) and maximum gain
(g1 = 7, g2 = 10). The planted fault tests/faults/lpf1_c2_unit_on_x.patch takes one C2 unit per side of LPF1
to node X, and the row must catch it.

The row is met at all five corners. Before the op-amp's input capacitance and the tap tree's common mode were
in the model, it was 0.585 dB low at ss_hot, maximum gain and 2 MHz (design notes, Sections 6.10 to 6.12). The
figures below come from the CI run of Section 1, with the CPU seconds that each run recorded:

| Corner | Tuning code | Minimum gain | Maximum gain | CPU s |
|---|---|---|---|---|
| tt | 14 | 0.027 dB | 0.037 dB | 153.2 |
| ss_cold | 5 | 0.095 dB | 0.069 dB | 127.0 |
| ss_hot | 4 | 0.054 dB | 0.046 dB | 107.0 |
| ff_cold | 27 | 0.026 dB | 0.031 dB | 114.2 |
| ff_hot | 24 | 0.041 dB | 0.029 dB | 113.9 |

`make sfdr` (scripts/sfdr.py, outside CI) sweeps G1 over the grid of `make allocate` on the chain model at
typical, with the four stage op-amps at the design's 50 uA of bias in all, split as in the design (LPF1 20 uA,
the others 10 uA each). Equation (11) would give cell 2 under 0.1 % of the current at every G1, far under any
bias at which the op-amp was run, so its split is not used. Each op-amp follows its bias by
p = p_10 (I / 10 uA)^n for A0, GBW, the non-dominant pole, noise and b3, fitted per stage to block runs of the
extracted op-amp with its stage's load at maximum gain, at 0.85, 1.0 and 1.3 times its design bias. b3 comes
from tone runs with the third harmonic held to 3 +- 0.3 dB per dB. Each point reads the IIP3 row's two-tone
IIP3 at minimum gain and the input noise at maximum gain integrated from 100 kHz to 1 MHz, and
SFDR = 2/3 (IIP3 - noise), both in dBV. The same IIP3 run with b3 = 0 in every op-amp is the point's floor,
and a point whose reading lies less than 10 dB under it has no figure. doc/sfdr.rst holds the fitted constants
and the sweep, and doc/sfdr.png plots it, both from `make sfdr` at commit ceec647.

SFDR falls from 92.04 dB at G1 = 0 dB to 89.89 dB at 6 dB, and is 90.91 dB at the chosen 3.5 dB, because
the model's IIP3 falls by about 1.2 dB per dB of G1 and its integrated noise by about 0.7. At fixed current
a lower G1 would therefore give up to 1.1 dB more SFDR, but its noise at ss_hot misses the noise row's
margin, so the choice of 3.5 dB is set by the noise row, as Section 3 chose it. The model's IIP3 at
G1 = 3.5 dB (43.69 dBV) lies 3.4 dB above the transistor chain's at tt (40.26 dBV in the CI run of
Section 1), so the model's third-order term leaves out part of the chain's distortion. The sweep's absolute
SFDR is therefore optimistic, while its trend with G1 is the figure to use.

![SFDR against G1 on the chain model](doc/sfdr.png)

## 5. Sequencer testbench and flow

benches/sequencer_tb.sv checks the sequencer against a reference model written from its wake-up sequence: en
follows the inverse of pd, and servo_wide is high in power-down and for 144 cycles of the gated clock after pd's
release leaves the two-stage synchroniser, then falls as the clock gate stops the clock. The stimulus, from a
fixed seed, releases and asserts pd at random times and for random lengths, with pulses shorter than a clock
period, assertions during the count, full counts and the stopped clock, and every output and the count of
gated-clock edges are compared at each check. The testbench reports a failure too when a kind of stimulus did not
occur. benches/sequencer_reset_tb.sv starts the design with unknown state, with the clock unknown, running or with
pd floating, asserts pd and counts every unknown output after reset. benches/sequencer.py runs both in Icarus on
the RTL and on the synthesised gate netlist that the chain's testbenches simulate, and prints the sums as
sequencer.failures and sequencer.unknown_outputs.

benches/flow.py runs the kit's stock OpenROAD flow on rtl/sequencer.sv with the configuration in flow/ (a core of
100 um square, 20 um inside the die, repair at the slow and fast libraries), then times the routed design in
OpenROAD at the slow (1.08 V, 125 C) and fast (1.32 V, -40 C) libraries with a 5 % derate (flow/timing.tcl)
and prints the detailed router's violations and the worst setup and hold slack. pd is a false path, because the
synchroniser and the clock gate's latch take up its release, and servo_wide has an output delay of 20 % of the
62.5 ns period. The flow's own make lvs fails as installed and is not run. The planted fault
tests/faults/sequencer_count_short.patch ends the count one cycle early, and row sequencer_bench must catch it.

## 6. Building and testing

The project needs the `signoff` command, which judges every row of the specification at every corner. Its last
line is the verdict, and only SIGNOFF PASS is signed off; SIGNOFF OPEN means that everything that failed is on
the pending list, signoff/pending, which CI prints. The kit (IHP SG13G2 under $PDK_ROOT), xschem, ngspice,
OpenVAF, yosys, Icarus Verilog and OpenROAD must be on PATH, with OpenROAD-flow-scripts in $FLOW_HOME and
Python 3. The Python packages, klayout among them for the layout scripts, come from requirements.txt into .venv,
and every script runs on that Python.

Two commands are used:

| Command | What it does |
|---|---|
| `make` | Sets up the Python environment, netlists the leaf cells, synthesises the sequencer and runs every testbench at the typical corner |
| `make test` | What CI runs: the same build, the Python tests, the op-amp's layout with Magic's DRC, `signoff run signoff/opamp.toml` and the whole `signoff run signoff/sunlath.toml` at every corner |

Both commands first make a Python virtual environment in .venv from requirements.txt, unless it is already
up to date. `.ci/run` runs `make test`, then prints the CPU time that it used, the CPU time of each testbench
run with their sum against a budget of 200 CPU minutes, which would keep CI within 120 minutes on a two-core
machine, and the pending list; a sum over the budget, or a run without its CPU record, fails CI. Each testbench
run starts its later operating points from its own first one, with each capacitor-bank plate at the level its
switch drives it to (design notes, Sections 3.13 and 3.14), and prints how many still fell back as op_fallbacks.
`make test` runs the chain's configuration three testbench runs at a time (`signoff run -j 3`), because on
an eight-core machine eight runs at once raised each run's CPU time by about a quarter, and the budget is set
for two cores. The CI run of commit ceec647, on a clean clone with only PATH, PDK_ROOT, FLOW_HOME and an empty
HOME and nothing else running, on an eight-core AMD EPYC at 2.0 GHz, took 75.8 minutes for make test and
passed. Its testbenches used 186.1 CPU minutes (wake-up 70.4, function 29.6, iip3 24.1, stability 15.9,
servo_range 12.0, gain 11.4, model 10.3, pd 4.3, response 3.0, noise 3.0, flow 2.0, sequencer under 0.1), and
everything that .ci/run started used 198 CPU minutes (user and system), the planted faults' reruns included.
On that machine the CI run of commit 3887464, with the same circuit, eight runs at a time and the wake-up
testbench's 10 ns limit over its whole transient, had used 312.8 testbench CPU minutes (design notes,
Section 3.15). Earlier CI runs of the same decks varied by about 8 % in CPU time from run to run, so the
budget needs a quiet machine.

`make layout` draws the op-amp with its CMFB (build/layout/opamp.gds), `make magic-drc` runs Magic's own rules
on it and fails on any error, `make pex` extracts it for the chain's testbenches (build/layout/opamp_pex.spice),
`make signoff-opamp` runs its configuration alone, and `make layout-png` writes doc/opamp_layout.png, which is
generated and committed. `make sim-BENCH CORNER=NAME` runs one testbench of signoff/sunlath.toml at one
corner, outside CI.

Seven more targets make figures quoted here and in doc/, outside CI: `make allocate` (Section 3), `make sfdr`
(Section 4, written to doc/sfdr.rst and doc/sfdr.png), `make curves` (the datasheet's curves at tt, written to
doc/curve_*.png), `make results-table COMMIT=...` (the datasheet's results table from a signoff run),
`make crossings` (each block's shortest testbench at four crossed corners, written to doc/crossings.rst),
`make startup` (the op-amp's start-up runs at every corner with ten mismatch samples) and
`make block-NAME`, which runs the block testbench benches/blocks/NAME.sp at the corner its deck names.

## 7. Files

| Folder | Contents |
|---|---|
| xschem/ | Leaf cells: op-amp, capacitor array, tap-select tree, bias |
| layout/ | Magic script that draws the op-amp, its GDS fix-up, Magic's DRC run and its extraction for the testbenches |
| spice/ | Hand-written levels above them: lpf1, pga1, lpf2, pga2, servo, core, sunlath, and generated resistor values |
| rtl/ | The wake-up sequencer in SystemVerilog |
| model/ | The chain model: Verilog-A op-amp and the stages' netlist |
| benches/ | ngspice testbenches and their post-processing |
| sunlath/ | Measurement code (FFT IM3, noise integration, loop gain, model parameters), tested in tests/ |
| scripts/ | Network values, allocation, sequencer synthesis, CI helpers |
| signoff/ | Sign-off configuration, the locked limits and the pending list |
| flow/ | The sequencer's configuration, constraints and timing script for the kit's stock OpenROAD flow |
| doc/ | Datasheet with its curves and generated results table, design review table, design notes, SFDR sweep |
