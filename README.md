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

RESULTS_TABLE

## 2. Gain allocation

ALLOCATION

## 3. Building and testing

The project needs the `signoff` command, which judges every row of the specification at every corner. Its last
line is the verdict, and only SIGNOFF PASS is signed off; SIGNOFF OPEN means that everything that failed is on
the pending list, signoff/pending, which CI prints. The kit (IHP SG13G2 under $PDK_ROOT), xschem, ngspice,
yosys and Verilator must be on PATH, with Python 3 for the measurement code.

Two commands are used:

| Command | What it does |
|---|---|
| `make` | Netlists the leaf cells, synthesises the sequencer and runs every testbench at the typical corner |
| `make test` | What CI runs: the build, the Python tests and the whole `signoff run` at every corner |

`.ci/run` makes a Python virtual environment from requirements.txt, runs `make test`, prints the time of each
testbench run and the pending list.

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
