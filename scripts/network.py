# ----------------------------------------------------------------------------
# network.py : passive values of the Sunlath stages
# ----------------------------------------------------------------------------
"""Resistor values of the filter, PGA and servo sections for a chosen G1."""

import math

# ---------------------------------------------------------------- constants
CAP_UNIT = 5.0e-12              # capbank nominal, between codes 15 and 16
F0 = 1.06e6                     # both biquads; -3 dB of the cascade at 1 MHz
Q_LPF1 = 0.90                   # Chebyshev section, ripple about 0.3 dB
Q_LPF2 = 1 / math.sqrt(2)       # Butterworth section

LPF1_C1_UNITS = 21              # floating C1, 105 pF
LPF1_C2_UNITS = 4               # per side, 20 pF
LPF2_C1_UNITS = 4               # floating C1, 20 pF
LPF2_C2_UNITS = 2               # per side, 10 pF

PGA1_TOTAL = 30e3               # string per side, input 2.7 kohm at 20 dB
PGA2_TOTAL = 40e3               # string per side, light load on LPF2
PGA1_GAINS_DB = [6 + 2 * k for k in range(8)]
PGA2_GAINS_DB = [2 * k for k in range(11)]

SERVO_C_UNITS = 8               # integrator, per side, 40 pF
SERVO_INJECT_RATIO = 25         # injection resistor over LPF1 R1
SERVO_NARROW_HZ = 8e3           # high-pass corner at 46 dB
SERVO_WIDE_HZ = 225e3
MAX_GAIN_DB = 46.0
SOURCE_SIDE = 250.0             # half of the 500 ohm differential source

# rppd of 1 um width: fitted to the kit model at 27 C
RPPD_SHEET = 258.4
RPPD_CONTACT = 70e-6


def rppd_length(resistance, width=1e-6):
    """Drawn length of an rppd bar of the given width."""
    length = (resistance - RPPD_CONTACT / width) * (width + 6e-9) / RPPD_SHEET
    if length < 0.5e-6:
        raise ValueError(f"rppd of {resistance:.1f} ohm is shorter than 0.5 um")
    return length


def mfb(gain, f0, q, c1_side, c2):
    """R1, R2, R3 of a multiple-feedback low-pass with given capacitors.

    c1_side is the capacitance from node X to ground on one side, which is
    twice the floating capacitor between the two sides.
    """
    w0 = 2 * math.pi * f0
    product = 1 / (w0 * w0 * gain * c1_side * c2)      # R1 * R3
    total = w0 * c1_side / q                           # (1 + 1/K)/R1 + 1/R3
    k = 1 + 1 / gain
    disc = (product * total) ** 2 - 4 * k * product
    if disc < 0:
        raise ValueError("no real solution for these capacitors")
    # the smaller root gives the larger R1, so less noise from R1
    x = (product * total - math.sqrt(disc)) / (2 * k * product)
    r1 = 1 / x
    return r1, gain * r1, product / r1


def string(total, gains_db):
    """Segment resistances of a PGA string from input to output."""
    taps = [total / (1 + 10 ** (g / 20)) for g in gains_db]
    segments = [taps[-1]]
    for k in range(len(taps) - 1, 0, -1):
        segments.append(taps[k - 1] - taps[k])
    segments.append(total - taps[0])
    return segments


def network(g1_db):
    """Every resistor of the chain for an LPF1 gain of g1_db."""
    g2_db = 6.0 - g1_db
    # The source resistance is part of LPF1's R1, so that gain and response
    # hold against the source's open-circuit voltage.
    lpf1 = mfb(10 ** (g1_db / 20), F0, Q_LPF1,
               2 * LPF1_C1_UNITS * CAP_UNIT, LPF1_C2_UNITS * CAP_UNIT)
    lpf2 = mfb(10 ** (g2_db / 20), F0, Q_LPF2,
               2 * LPF2_C1_UNITS * CAP_UNIT, LPF2_C2_UNITS * CAP_UNIT)
    inject = SERVO_INJECT_RATIO * lpf1[0]
    loop = 10 ** (MAX_GAIN_DB / 20) / SERVO_INJECT_RATIO
    servo_c = SERVO_C_UNITS * CAP_UNIT
    narrow = loop / (2 * math.pi * SERVO_NARROW_HZ * servo_c)
    wide_total = loop / (2 * math.pi * SERVO_WIDE_HZ * servo_c)
    wide = 1 / (1 / wide_total - 1 / narrow)
    return {
        "lpf1_r1": lpf1[0] - SOURCE_SIDE, "lpf1_r2": lpf1[1], "lpf1_r3": lpf1[2],
        "lpf2_r1": lpf2[0], "lpf2_r2": lpf2[1], "lpf2_r3": lpf2[2],
        "pga1_seg": string(PGA1_TOTAL, PGA1_GAINS_DB),
        "pga2_seg": string(PGA2_TOTAL, PGA2_GAINS_DB),
        "servo_rinj": inject, "servo_rs": narrow, "servo_rw": wide,
    }
