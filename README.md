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
746b9fd (2026-12-24, make test 5426 s), on the schematic netlists. The op-amp is drawn, but in CI the chain
simulates its schematic with the drawn cell's wire loads (Section 2); no figure comes from a model. Worst is the
value furthest toward the limit over the corners named, with the corner where it falls. Rows marked open are on
the pending list with their reason.

That run ended SIGNOFF OPEN: every row that is built was met, and the six open rows are the ones not built yet.

| Row | Limit | Worst | Corner | Source | Status |
|---|---|---|---|---|---|
| gain_step | 1.5 to 2.5 dB | 2.094 dB | ff_cold | schematic | met |
| gain_error | -1.5 to 1.5 dB | -0.429 dB | ff_hot | schematic | met |
| f3db | 0.95 to 1.05 MHz | 0.9504 MHz | ss_cold | schematic | met |
| ripple | at most 1 dB | 0.479 dB | ss_hot | schematic | met |
| noise | at most 35 nV/rtHz | 28.85 nV/rtHz | tt | schematic | met |
| iip3 | at least -6 dBV | 36.53 dBV | ff_hot | schematic | met |
| iip3_stretch | at least 3 dBV | 36.53 dBV | ff_hot | schematic | met (stretch) |
| wakeup_offset | at most 30 mV, mean + 3 sigma | 2.398 mV | ss_hot | schematic, sequencer in d_cosim | met |
| active_power | at most 4.7 mW | 3.671 mW | tt | schematic, sequencer in d_cosim | met |
| pd_current | at most 10 uA | 8.825 uA | ff_hot | schematic, sequencer as transistors | met |
| function_tt | -1.5 to 1.5 dB | 0.299 dB | tt | schematic, sequencer in d_cosim | met |
| function | -1.5 to 1.5 dB | 0.387 dB | ss_cold | schematic, sequencer in d_cosim | met |
| stability_dm | at least 45 deg | 46.46 deg | ff_hot | schematic | met |
| stability_cm | at least 45 deg | 52.46 deg | ff_cold | schematic | met |
| stability_servo | at least 45 deg | 50.10 deg | ss_hot | schematic | met |
| model_agreement | at most 0.5 dB | not built | | model | open |
| sequencer_bench, sequencer_reset | 0 | not built | | | open |
| flow_routing, flow_setup, flow_hold | 0, 0 ns, 0 ns | not built | | | open |
| servo_switch_time (own) | 8.5 to 9.6 us | 9.132 us | ss_cold | schematic, sequencer in d_cosim | met |
| servo_swing (own) | at most 300 mV, mean + 3 sigma | 79.18 mV | ff_cold | schematic, sequencer in d_cosim | met |
| servo_range (own) | at least 20 mV | 34.52 mV | ss_hot | schematic | met |

The function testbench gives 0.299, 0.387, 0.034, 0.244 and -0.215 dB of gain error at tt, ss_cold, ss_hot,
ff_cold and ff_hot, and 3.671, 3.036, 3.286, 4.116 and 4.426 mW of supply power. The 3.0 mW target of the
first-cut review is missed at tt (pending row first_cut_review).

Each IIP3 run also prints the testbench's own numerical floor; in that run it lay 12.4 dB (ff_cold) to 18.0 dB
(ff_hot) above the reading.

The function and wake-up testbenches run the sequencer's synthesised gate netlist in Icarus through d_cosim,
with kit buffers as transistors on pd, en and servo_wide. The sequencer's own supply current is therefore not
in the active power figure. Its block testbench (`make block-sequencer_wake`, the gate netlist as kit
transistors at typical, outside CI) gives 0.199 uA awake once its clock is gated, which is the state over the
power window, and counts 144.002 clock cycles from the synchroniser to servo_wide falling. The d_cosim view leaves out the macro's kit buffer on clk, whose edges made each wake-up run 1.2 to 2.0
times as long, and the wake-up testbench drives clk from a sine through 1 kohm for the same reason; the
function and power-down testbenches use a 2 ns pulse through 1 kohm. Both are on the pending list.

## 2. Op-amp layout

The op-amp with its CMFB is drawn by layout/opamp.tcl from the kit's Magic device generators. The input pair
is a two-dimensional common centroid with dummies, and the loads, mirrors, CMFB halves and Miller capacitors are
mirrored about the centre line. Its Miller capacitors are 4.0 pF, with nulling devices of 13 (PMOS) and 5 (NMOS)
fingers, which keep the servo's loops above 45 deg on the extracted cell (design notes, Sections 4.6 and 4.7).

CI runs signoff/opamp.toml on the drawn cell: DRC in the kit's KLayout deck, LVS in netgen, Magic's own DRC
(`make magic-drc`, which fails on any error), two own rows on the extracted cell with PGA2's load at 10 uA
(unity-gain frequency, ugf_pga2, and phase margin at unity feedback, pm_pga2) and two planted faults: an
input-pair finger wired to the wrong side, which LVS catches, and the Miller capacitors taken from the
second-stage gates in place of the nulling nodes, which pm_pga2 catches.

Every testbench of signoff/sunlath.toml simulates the drawn op-amp as extracted. `make pex` extracts it
(layout/pex.tcl, then layout/pex.py): Magic's devices and wiring capacitors, the rppd bodies' substrate
capacitance left to the kit's model, and each CMFB sense string of ten bars merged as LVS merges it, which leaves
68 devices and 2164 fF of Magic's 2303 fF. signoff matches that netlist against the schematic before it uses
it. The schematic carries no estimated wire loads. `make sim-BENCH CORNER=NAME` runs one testbench at one
corner, outside CI.

![Op-amp layout](doc/opamp_layout.png)

## 3. Gain allocation

LPF1's gain G1 is 3.5 dB and LPF2 gives 2.5 dB. `make allocate` runs the op-amp block testbench
benches/blocks/opamp_fit.sp at typical, fits K, gamma and A_o of equations (3) to (5) of "An Integrated Low
Power CMOS Baseband Analog Design for Direct Conversion Receiver" (Section 2) and evaluates equation (11) for
G1 from 0 to 6 dB. For each G1 it also predicts the input-referred noise at 500 kHz at maximum gain, with each
stage's resistors referred through that stage's transfer and each op-amp's noise taken from the fit at its
bias. G1 is the least-current point whose prediction is at most 28 nV/rtHz, the noise row's 35 nV/rtHz less
20 %. The prediction leaves out flicker noise, the bias and CMFB circuits, the capbank switches and the servo
apart from its injection resistors. The target writes spice/values.spice and LPF2's capacitor units in
spice/lpf2.spice, and the committed files are what it wrote. Its output was:

```
Op-amp fit over 6 bias points: K = 3.115 uV, gamma = 2.713, A0 = 67.10 dB
Equation (11) at 46 dB, E_f = 32.0 dB; input noise at 500 kHz against 28.0 nV/rtHz (35 less 20 %)
  G1 dB cell 1 uA cell 2 uA  total uA noise nV  LPF2 C1, C2
    0.0    3.2164    0.0158    3.2322    40.06  3, 1
    0.5    3.8121    0.0133    3.8254    37.94  3, 1
    1.0    4.5184    0.0112    4.5296    35.93  3, 1
    1.5    5.3559    0.0095    5.3653    34.04  3, 1
    2.0    6.3488    0.0080    6.3568    32.24  3, 1
    2.5    7.5262    0.0067    7.5330    30.55  3, 1
    3.0    8.9222    0.0057    8.9279    28.94  3, 1
    3.5   10.5773    0.0048   10.5821    27.42  3, 1
    4.0   12.5396    0.0041   12.5436    25.98  3, 1
    4.5   14.8660    0.0034   14.8694    24.61  3, 1
    5.0   17.6240    0.0029   17.6269    23.31  3, 1
    5.5   20.8934    0.0024   20.8958    22.06  3, 1
    6.0   24.7689    0.0021   24.7709    20.71  4, 2
Chosen G1 = 3.5 dB, the least current with noise at most 28.0 nV/rtHz
Predicted noise 27.42 nV/rtHz: LPF1 25.70, PGA1 8.94, LPF2 3.33, PGA2 0.74
Wrote spice/values.spice and LPF2's capacitor units in spice/lpf2.spice
```

Equation (11) alone prefers G1 = 0 dB, where the predicted noise is 40 nV/rtHz. The margin was checked
against the noise testbench at typical (`signoff sim signoff/sunlath.toml noise --corner tt`): 28.78 nV/rtHz at
G1 = 3.5 dB against the predicted 27.42, and 35.74 nV/rtHz at G1 = 1.5 dB, which the prediction with no margin
would have chosen. The absolute currents of equation (11) are a few microamps, because the DC loop gain cubed
in equation (3) is far larger than the loop gain at the tone frequencies, so the equation ranks the choices of
G1 but does not set the current budget.

## 4. Building and testing

The project needs the `signoff` command, which judges every row of the specification at every corner. Its last
line is the verdict, and only SIGNOFF PASS is signed off; SIGNOFF OPEN means that everything that failed is on
the pending list, signoff/pending, which CI prints. The kit (IHP SG13G2 under $PDK_ROOT), xschem, ngspice,
yosys and Icarus Verilog must be on PATH, with Python 3 for the measurement code.

Two commands are used:

| Command | What it does |
|---|---|
| `make` | Sets up the Python environment, netlists the leaf cells, synthesises the sequencer and runs every testbench at the typical corner |
| `make test` | What CI runs: the same build, the Python tests, the op-amp's layout with Magic's DRC, `signoff run signoff/opamp.toml` and the whole `signoff run signoff/sunlath.toml` at every corner |

Both commands first make a Python virtual environment in .venv from requirements.txt, unless it is already
up to date. `.ci/run` runs `make test`, then prints the time of each testbench run and the pending list.

`make layout` draws the op-amp with its CMFB (build/layout/opamp.gds), `make magic-drc` runs Magic's own rules
on it and fails on any error, `make pex` extracts it for the chain's testbenches (build/layout/opamp_pex.spice),
`make signoff-opamp` runs its configuration alone, and `make layout-png` writes doc/opamp_layout.png, which is
generated and committed. `make sim-BENCH CORNER=NAME` runs one testbench of signoff/sunlath.toml at one
corner, outside CI.

Four more targets make figures quoted here and in doc/, outside CI: `make allocate` (Section 3),
`make crossings` (each block's shortest testbench at four crossed corners, written to doc/crossings.rst),
`make startup` (the op-amp's start-up runs at every corner with ten mismatch samples) and
`make block-NAME`, which runs the block testbench benches/blocks/NAME.sp at the corner its deck names.

## 5. Files

| Folder | Contents |
|---|---|
| xschem/ | Leaf cells: op-amp, capacitor array, tap-select tree, bias |
| layout/ | Magic script that draws the op-amp, its GDS fix-up, Magic's DRC run and its extraction for the testbenches |
| spice/ | Hand-written levels above them: lpf1, pga1, lpf2, pga2, servo, core, sunlath, and generated resistor values |
| rtl/ | The wake-up sequencer in SystemVerilog |
| benches/ | ngspice testbenches and their post-processing |
| sunlath/ | Measurement code (FFT IM3, noise integration, loop gain), tested in tests/ |
| scripts/ | Network values, allocation, sequencer synthesis, CI helpers |
| signoff/ | Sign-off configuration, the locked limits and the pending list |
| doc/ | Design review table and design notes |
