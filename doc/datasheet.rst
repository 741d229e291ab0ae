.. ---------------------------------------------------------------------------
.. datasheet.rst : Sunlath receive baseband datasheet
.. ---------------------------------------------------------------------------

==============================
Sunlath receive baseband macro
==============================

1. Description
==============

Sunlath is one I or Q channel of the receive baseband of a 2.4 GHz low-power
radio on IHP SG13G2. It takes the mixer's differential output, filters it
with a fourth-order 1 MHz low-pass response, applies 12 to 46 dB of gain in
2 dB steps and drives the ADC. It runs from one supply of 1.08 to 1.32 V over
-40 to 125 C and wakes from power-down under its own sequencer, which holds
the offset servo at wide bandwidth for a counted interval and then narrows
it.

The chain alternates filter and gain stages, as in "An Integrated Low Power
CMOS Baseband Analog Design for Direct Conversion Receiver" (Section 2), so
each gain stage sees blockers already attenuated by the filter ahead of it.
Every stage uses the same fully differential two-stage Miller op-amp with a
nulling resistor and a resistor-degenerated CMFB. The filters are
multiple-feedback active-RC biquads whose 5-bit cap_cmim arrays share one
static tuning code, and the gain stages are inverting amplifiers over tapped
rppd strings. A global active-RC integrator feeds the output offset back to
the chain's input.

2. Block diagram
================

The macro contains the blocks below. LPF1 is a second-order Chebyshev biquad
with 3.5 dB of gain, LPF2 a second-order Butterworth biquad with 2.5 dB, and
the servo's current enters LPF1 at node X, the junction of its resistors R1,
R2 and R3.

.. code-block:: text

    inp,inn     +--------+   +--------+   +--------+   +--------+      outp,outn
    --500R----->|  LPF1  |-->|  PGA1  |-->|  LPF2  |-->|  PGA2  |--+---> ADC, 1 pF per side
      0.6 V CM  | Cheb.  |   | 6-20 dB|   | Butter.|   | 0-20 dB|  |
                +---^----+   +---^----+   +--------+   +---^----+  |
                 node X        g1[2:0]      tune[4:0]    g2[3:0]   |
                    +--------- SERVO integrator <------------------+
                                 ^ servo_wide
    pd, clk ---> SEQUENCER --> en, servo_wide          iref ---> BIAS ---> each op-amp

3. Pins
=======

The macro has the following pins. In the SPICE view the code buses are
single pins (g1_0 to g1_2, g2_0 to g2_3, tune0 to tune4, bit 0 first).

============  =========  ==============================================================
Pin           Direction  Function
============  =========  ==============================================================
vdd, vss      supply     Supply and ground
inp, inn      input      Mixer output, 0.6 V common mode
outp, outn    output     To the ADC, 0.6 V common mode
g1[2:0]       input      PGA1 gain code
g2[3:0]       input      PGA2 gain code
tune[4:0]     input      Static tuning code shared by every capacitor array, the servo's included
iref          input      10 uA reference current, off in power-down
pd            input      Power-down, active high, asynchronous, high at power-up
clk           input      16 MHz clock
============  =========  ==============================================================

3.1 Gain codes
--------------

The codes reach the tap switches with no decoder. The nominal gain is
12 + 2 (g1 + g2) dB, as the following table gives.

=====  ==========  =====================================================
Code   Values      Gain
=====  ==========  =====================================================
g1     0 to 7      PGA1 at 6 + 2 g1 dB, so 6 to 20 dB
g2     0 to 10     PGA2 at 2 g2 dB, so 0 to 20 dB
g2     11 to 15    Hold 20 dB and are not gain steps
=====  ==========  =====================================================

Minimum gain (12 dB) is g1 = 0 and g2 = 0, and maximum gain (46 dB) is g1 = 7
and g2 = 10. Every one of the 88 valid pairs is a gain step of the
specification.

3.2 Tuning code
---------------

tune[4:0] sets every capacitor array of LPF1, LPF2 and the servo. The arrays
are designed to cover -30 to +30 % of RC in steps of at most 2.5 %. The code
is static and is chosen once for a part. The testbenches take the code whose
worse -3 dB error of minimum and maximum gain is least (code 14 at tt). The
f3db row holds with the best code at each corner. A code chosen at 27 C and
held can leave the -3 dB corner just under 0.95 MHz at 125 C.

4. Operating conditions
=======================

The macro is specified and simulated under the following conditions.

=====================  =========================================================
Condition              Value
=====================  =========================================================
Supply                 1.08 to 1.32 V, 1.2 V typical
Temperature            -40 to 125 C
Source                 500 ohm differential, 0.6 V common mode
Load                   1 pF per side
Reference current      10 uA into iref, off in power-down
Clock                  16 MHz on clk
=====================  =========================================================

The rows of Section 6 are judged at the five corners below, or at those that
a row names. The slow corners take the kit's worst-case resistance and
capacitance and the fast ones its best case.

=========  =======  ==========  ===========  ================
Corner     MOS      Supply (V)  Temperature  rppd, cap_cmim
=========  =======  ==========  ===========  ================
tt         typical  1.2         27 C         typical
ss_cold    slow     1.08        -40 C        worst case
ss_hot     slow     1.08        125 C        worst case
ff_cold    fast     1.32        -40 C        best case
ff_hot     fast     1.32        125 C        best case
=========  =======  ==========  ===========  ================

5. Wake-up
==========

The sequencer is held in reset while pd is high, so the analog blocks are
off and servo_wide is high. When pd falls the blocks are released, pd passes
a two-stage synchroniser and a counter runs for 144 clock cycles, after which
servo_wide falls, the servo narrows and the sequencer gates its own clock.
The offset of the specification is read from 10 to 30 us after release.

===========================  ===================================================
Time after pd falls          Event
===========================  ===================================================
0                            Analog blocks released
125 ns                       pd leaves the synchroniser and the counter starts
9.125 us (tt, Section 7.4)    servo_wide falls at the servo switch
10 to 30 us                  Output offset window
===========================  ===================================================

The offset is read with no input signal. A signal within the servo's wide
bandwidth during the count is held by the servo when it narrows, so the
output then carries an offset that can exceed the specification's limit and
decays at the narrow servo's rate.

Hold pd high while the supply rises. The sequencer has no power-on reset, so
a part powered up with pd low has no defined wake-up until pd has been
asserted and released.

6. Electrical characteristics
=============================

6.1 Results at each corner
--------------------------

The table below holds every row of the sign-off, from the whole
``signoff run signoff/sunlath.toml`` of ``.ci/run`` on a clean clone of commit
ceec647 (2026-12-26), which ended SIGNOFF PASS. Every op-amp in the chain is
the drawn cell as extracted, and the other leaf cells and the levels above
them are schematics. model_agreement compares the chain model with that
chain, the sequencer rows come from its RTL and gate netlist in Icarus, and
the flow rows from the routed sequencer. A cell holds the worst value at its
corner over every code, gain or loop that the row names, and the wake-up
rows give the mean plus three sigma of ten mismatch samples. Rows that the
specification states at one corner have one value. The last three rows are
the project's own.

.. include:: results.rst

The function testbench also gives the supply power at every corner, with the
sequencer in d_cosim, so its own supply current is not in the figure. Only
the figure at tt is judged, by row active_power.

===================  =======  =======  =======  =======  =======
Figure               tt       ss_cold  ss_hot   ff_cold  ff_hot
===================  =======  =======  =======  =======  =======
Supply power (mW)    3.670    3.041    3.305    4.096    4.436
===================  =======  =======  =======  =======  =======

Each IIP3 run prints the testbench's own numerical floor, which lay 29.2 to
38.4 dB above the reading in that run. The power-down testbench runs the
sequencer as kit transistors and the function and wake-up testbenches run its
gate netlist in d_cosim.

6.2 The drawn op-amp
--------------------

The same CI run's ``signoff run signoff/opamp.toml`` ended SIGNOFF PASS: DRC
in the kit's deck, LVS in netgen and two own rows on the extracted op-amp
with PGA2's load at 10 uA of bias. The table below gives them at each corner.

=========  ===========  =======  =======  =======  =======  =======  ====  ===========
Row        Limit        tt       ss_cold  ss_hot   ff_cold  ff_hot   Unit  Status
=========  ===========  =======  =======  =======  =======  =======  ====  ===========
ugf_pga2   at least 60  128.7    225.9    73.48    200.1    80.50    MHz   met (own)
pm_pga2    at least 20  65.86    32.77    75.86    50.18    66.32    deg   met (own)
=========  ===========  =======  =======  =======  =======  =======  ====  ===========

6.3 Chain model
---------------

The chain model is one Verilog-A op-amp (model/sunlath_opamp.va, compiled by
OpenVAF) with DC gain, a dominant pole set by its GBW, a non-dominant pole,
white input noise, a third-order input error and its input capacitance, in a
SPICE netlist of the stages with the circuit's resistors and capacitors. The
model testbench measures every parameter in block runs at the corner and
compares the model with the transistor chain from 100 kHz to 2 MHz at
minimum and maximum gain. In the CI run above the largest difference was
0.095 dB (ss_cold, minimum gain). Its block runs, and the second pole that
the specification's one-pole op-amp lacks, are described in the README
(Section 4) and the design notes (Section 6).

7. Typical characteristics
==========================

Every curve of this section was drawn by ``make curves`` at commit ceec647
from the signoff testbenches at tt (``signoff sim signoff/sunlath.toml BENCH
--corner tt``), with the op-amp extracted. The wake-up curve is the nominal
run with no mismatch (``--samples 0``). Each image names its own command and
commit in its lower corner.

7.1 Frequency response
----------------------

The response is drawn at minimum and maximum gain with tuning code 14. At
that run the -3 dB corner lay at 1.0071 and 0.9891 MHz and the ripple was
0.3915 and 0.3395 dB.

.. figure:: curve_response.png

   Gain from the source to the output at minimum and maximum gain, tt
   (benches/response.sp, ``make curves`` at commit ceec647).

7.2 Gain steps
--------------

Every one of the 88 code pairs is drawn, with its gain at 100 kHz and its
error from 12 + 2 (g1 + g2) dB. At that run the error lay from -0.1360 to
-0.0465 dB and the steps from 1.987 to 1.999 dB.

.. figure:: curve_gain.png

   Gain and gain error of every code pair at 100 kHz, tt (benches/gain.sp,
   ``make curves`` at commit ceec647).

7.3 Input noise
---------------

The input-referred noise density is drawn at maximum gain from 10 kHz to
2 MHz. At that run it was 23.89 nV/rtHz at 500 kHz (the dashed line), and
23.79 uV integrated from 100 kHz to 1 MHz.

.. figure:: curve_noise.png

   Input-referred differential noise density at maximum gain, tt
   (benches/noise.sp, ``make curves`` at commit ceec647).

7.4 Wake-up
-----------

The differential output, its common mode and servo_wide are drawn from pd
release to 30 us at maximum gain with no input signal. The waveform is the
wake-up testbench's own, written on a 20 ns grid. Note that the output common
mode lies near ground from 0.2 to 0.6 us after release, so every release
passes through the op-amps' dead state (finding D5, Section 8). The
differential output then peaks at 23 mV at 0.74 us and the common mode
settles at 0.577 V. At that run servo_wide fell 9.125 us after release and
the largest output offset from 10 to 30 us was 0.0019 mV.

.. figure:: curve_wakeup.png

   Differential output, output common mode and servo_wide after pd release,
   nominal, tt (benches/wakeup.sp, ``make curves`` at commit ceec647).

7.5 Op-amp layout
-----------------

The op-amp with its CMFB is drawn by layout/opamp.tcl from the kit's Magic
device generators, with a two-dimensional common-centroid input pair and
dummies, and 67826 um2 of area in the CI run of commit ceec647. The image is
written by ``make layout-png``.

.. figure:: opamp_layout.png

   Op-amp layout (``make layout-png``).

7.6 SFDR against LPF1's gain
----------------------------

``make sfdr`` at commit ceec647 sweeps LPF1's gain G1 from 0 to 6 dB on the
chain model at tt, with the four stage op-amps at their design bias (50 uA in
all) and each op-amp's parameters following its bias as fitted to block runs
of the extracted cell. Each point reads the two-tone IIP3 of the IIP3 row at
minimum gain and the input noise at maximum gain integrated from 100 kHz to
1 MHz. SFDR falls from 92.04 dB at G1 = 0 dB to 89.89 dB at 6 dB (90.91 dB at
3.5 dB), because IIP3 falls by about 1.2 dB per dB of G1 and the integrated
noise by about 0.7. The G1 of 3.5 dB is set by the noise row at ss_hot. The
model's IIP3 (43.69 dBV at G1 = 3.5 dB) lies above the transistor chain's, so
the absolute SFDR is optimistic and the trend is the figure to use.
doc/sfdr.rst tables the sweep and its fitted constants.

.. figure:: sfdr.png

   SFDR, IIP3 and integrated input noise against G1 on the chain model, tt
   (``make sfdr`` at commit ceec647).

8. Open items
=============

Every item below stands on the pending list of the sign-off. None is a row of
the specification, and no row is recorded as out of reach. The table gives
each item's state and, where one exists, its best figure.

================  ====================================================================  ================================================
Item              State                                                                 Best figure
================  ====================================================================  ================================================
first_cut_review  The servo's op-amp runs at 10 uA, above the first-cut power target    3.670 mW at tt against the 3.0 mW target
opamp_review      Findings R1 to R9 of the reworked op-amp's review are not mended      none
opamp_unity_pm    Phase margin at unity feedback with PGA2's load is under the budget   32.77 deg at ss_cold against 55 deg
repairs_review    Findings D1, D5, D6 and D7 of the repairs' review are not all closed  stability_dm 48.52 deg at ss_cold
================  ====================================================================  ================================================

The first_cut_review figure is the active power of the CI run above. The
opamp_unity_pm figure is row pm_pga2 of signoff/opamp.toml, whose own limit
is 20 deg, against the plan's 55 deg budget for the cell.
