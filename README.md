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
0e8cef7 (2026-12-23), on the schematic netlists: no block is drawn yet, so none is extracted, and no figure
comes from a model. Worst is the value furthest toward the limit over the corners named, with the corner where
it falls. Rows marked open are on the pending list with their reason.

| Row | Limit | Worst | Corner | Source | Status |
|---|---|---|---|---|---|
| gain_step | 1.5 to 2.5 dB | 1.865 dB | ss_hot | schematic | met |
| gain_error | -1.5 to 1.5 dB | -0.687 dB | ss_hot | schematic | met |
| f3db | 0.95 to 1.05 MHz | 1.033 MHz | ss_hot | schematic | met |
| ripple | at most 1 dB | 0.366 dB | tt | schematic | met |
| noise | at most 35 nV/rtHz | 23.25 nV/rtHz | tt | schematic | met |
| iip3 | at least -6 dBV | 20.25 dBV (floor 23.0 dBV) | tt | schematic | met |
| iip3_stretch | at least 3 dBV | 20.25 dBV | tt | schematic | met (stretch) |
| wakeup_offset | at most 30 mV, mean + 3 sigma | 12.36 mV | ss_hot | schematic, sequencer in d_cosim | met |
| active_power | at most 4.7 mW | 4.221 mW | tt | schematic, sequencer in d_cosim | met |
| pd_current | at most 10 uA | 8.652 uA | ff_hot | schematic, sequencer as transistors | met |
| function_tt | -1.5 to 1.5 dB | 0.277 dB | tt | schematic, sequencer in d_cosim | met |
| function | -1.5 to 1.5 dB | -0.490 dB | ss_hot | schematic, sequencer in d_cosim | met |
| stability_dm | at least 45 deg | 43.2 deg | ff_hot | schematic | open |
| stability_cm | at least 45 deg | 43.85 deg | ff_cold | schematic | open |
| stability_servo | at least 45 deg | 52.8 deg | ss_cold | schematic | met |
| model_agreement | at most 0.5 dB | not built | | model | open |
| sequencer_bench, sequencer_reset | 0 | not built | | | open |
| flow_routing, flow_setup, flow_hold | 0, 0 ns, 0 ns | not built | | | open |
| servo_switch_time (own) | 8.5 to 9.6 us | 9.132 us | ff_cold | schematic, sequencer in d_cosim | met |
| servo_swing (own) | at most 300 mV, mean + 3 sigma | 181.8 mV | ss_hot | schematic, sequencer in d_cosim | met |
| servo_range (own) | at least 20 mV | 17.82 mV | ss_hot | schematic | open |

The function testbench gives 0.277, 0.336, -0.490, 0.286 and -0.126 dB of gain error at tt, ss_cold, ss_hot,
ff_cold and ff_hot, and 4.22, 3.53, 3.79, 4.73 and 5.04 mW of supply power. All 55 wake-up runs (a nominal
run and ten mismatch samples at each corner) reached their end.

The IIP3 reading lies within 3 dB of the testbench's own numerical floor, so the chain's true IIP3 is at
least the figure shown.

The function and wake-up testbenches run the sequencer's synthesised gate netlist in Icarus through d_cosim,
with kit buffers as transistors on pd, en and servo_wide. The sequencer's own supply current is therefore not
in the active power figure. Its block testbench (`make block-sequencer_wake`, the gate netlist as kit
transistors at typical, outside CI) gives 0.199 uA awake once its clock is gated, which is the state over the
power window, and counts 144.002 clock cycles from the synchroniser to servo_wide falling. The d_cosim view leaves out the macro's kit buffer on clk, whose edges made each wake-up run 1.2 to 2.0
times as long, and the wake-up testbench drives clk from a sine through 1 kohm for the same reason; the
function and power-down testbenches use a 2 ns pulse through 1 kohm. Both are on the pending list.

## 2. Gain allocation

LPF1's gain G1 is 6 dB, and LPF2 gives 0 dB. scripts/allocate.py fits the constants of equations (3) to (7) of
"An Integrated Low Power CMOS Baseband Analog Design for Direct Conversion Receiver" (Section 2) to the op-amp
block testbench benches/blocks/opamp_fit.sp, run at typical (1.2 V, 27 C) with ibias from 2.5 to 20 uA. Gamma
comes from the op-amp's input noise at 4 MHz, K from the third-order term of a DC sweep of an inverting
amplifier of gain 10, and A_o from the loaded open-loop gain. The fit gives K = 3.17 uV, gamma = 2.71 and
A_o = 67.1 dB. With E_f taken as LPF1's attenuation of the 3 and 5.5 MHz tones (32 dB), equation (11) is least
at a cell 1 gain of 12.2 dB, below the 20 to 26 dB that G1 of 0 to 6 dB allows, so over that range the
equation prefers G1 = 0 dB and gives 7.7 times its current at 6 dB.

The build still uses G1 = 6 dB, because LPF2's capacitor set (C1 of 4 units floating, C2 of 2 units per side)
admits a Butterworth multiple-feedback section only at unity gain, and scripts/network.py accepts no other G1.
Moving to G1 = 0 dB needs LPF2's C1 raised to at least 6 units, and the noise row then has less margin
(23.4 nV/rtHz at 6 dB against 35). This is open and listed in signoff/pending. The absolute currents of
equation (11) are a few microamps, since the DC loop gain cubed in equation (3) is far larger than the loop
gain at the tone frequencies, so the equation ranks the choices of G1 but does not set the current budget.

## 3. Building and testing

The project needs the `signoff` command, which judges every row of the specification at every corner. Its last
line is the verdict, and only SIGNOFF PASS is signed off; SIGNOFF OPEN means that everything that failed is on
the pending list, signoff/pending, which CI prints. The kit (IHP SG13G2 under $PDK_ROOT), xschem, ngspice,
yosys and Icarus Verilog must be on PATH, with Python 3 for the measurement code.

Two commands are used:

| Command | What it does |
|---|---|
| `make` | Sets up the Python environment, netlists the leaf cells, synthesises the sequencer and runs every testbench at the typical corner |
| `make test` | What CI runs: the same build, the Python tests and the whole `signoff run` at every corner |

Both commands first make a Python virtual environment in .venv from requirements.txt, unless it is already
up to date. `.ci/run` runs `make test`, then prints the time of each testbench run and the pending list.

## 4. Files

| Folder | Contents |
|---|---|
| xschem/ | Leaf cells: op-amp, capacitor array, tap-select tree, bias |
| spice/ | Hand-written levels above them: lpf1, pga1, lpf2, pga2, servo, core, sunlath, and generated resistor values |
| rtl/ | The wake-up sequencer in SystemVerilog |
| benches/ | ngspice testbenches and their post-processing |
| sunlath/ | Measurement code (FFT IM3, noise integration, loop gain), tested in tests/ |
| scripts/ | Network values, allocation, sequencer synthesis, CI helpers |
| signoff/ | Sign-off configuration, the locked limits and the pending list |
| doc/ | Design review table and design notes |
