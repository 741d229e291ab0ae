# ----------------------------------------------------------------------------
# network.py : passive values of the Sunlath stages
# ----------------------------------------------------------------------------
"""Resistor values of the filter, PGA and servo sections for a chosen G1.

LPF2's capacitor units are chosen here too, since the set that admits a
Butterworth section depends on LPF2's gain, 6 dB less G1.
"""

import math

# ---------------------------------------------------------------- constants
CAP_UNIT = 5.0e-12              # capbank nominal, between codes 15 and 16
F0 = 1.06e6                     # both biquads; -3 dB of the cascade at 1 MHz
Q_LPF1 = 0.90                   # Chebyshev section, ripple about 0.3 dB
Q_LPF2 = 1 / math.sqrt(2)       # Butterworth section

LPF1_C1_UNITS = 21              # floating C1, 105 pF
LPF1_C2_UNITS = 4               # per side, 20 pF
LPF2_UNIT_BUDGET = 8            # C1 floating units plus C2 units of both sides

PGA1_TOTAL = 30e3               # string per side, input 2.7 kohm at 20 dB
PGA2_TOTAL = 40e3               # string per side, light load on LPF2
PGA1_GAINS_DB = [6 + 2 * k for k in range(8)]
PGA2_GAINS_DB = [2 * k for k in range(11)]

SERVO_C_UNITS = 8               # integrator, per side, 40 pF
SERVO_INJECT_RATIO = 25         # injection resistor over LPF1 R1
SERVO_NARROW_HZ = 2e3           # high-pass corner at 46 dB
SERVO_WIDE_HZ = 225e3
MAX_GAIN_DB = 46.0
SOURCE_SIDE = 250.0             # half of the 500 ohm differential source

BOLTZMANN = 1.380649e-23
KELVIN = 300.15
NOISE_HZ = 500e3                # the specification's noise frequency

# rppd of 1 um width: fitted to the kit model at 27 C
RPPD_SHEET = 258.4
RPPD_CONTACT = 70e-6


def rppd_resistance(length, width=1e-6):
    """Resistance of an rppd bar at typical and 27 C, the inverse of rppd_length."""
    return RPPD_SHEET * length / (width + 6e-9) + RPPD_CONTACT / width


def rppd_length(resistance, width=1e-6):
    """Drawn length of an rppd bar of the given width."""
    length = (resistance - RPPD_CONTACT / width) * (width + 6e-9) / RPPD_SHEET
    if length < 0.5e-6:
        raise ValueError(f"rppd of {resistance:.1f} ohm is shorter than 0.5 um")
    return length


def mfb(gain, f0, q, c1_side, c2, low_r1=False):
    """R1, R2, R3 of a multiple-feedback low-pass with given capacitors.

    c1_side is the capacitance from node X to ground on one side, which is
    twice the floating capacitor between the two sides. The equations have
    two roots. The one with the larger R1 loads the op-amp least, and low_r1
    takes the other, whose R1 and R2 are about a third as large and whose
    op-amp noise gain is lower.
    """
    w0 = 2 * math.pi * f0
    product = 1 / (w0 * w0 * gain * c1_side * c2)      # R1 * R3
    total = w0 * c1_side / q                           # (1 + 1/K)/R1 + 1/R3
    k = 1 + 1 / gain
    disc = (product * total) ** 2 - 4 * k * product
    if disc < 0:
        raise ValueError("no real solution for these capacitors")
    root = math.sqrt(disc) if low_r1 else -math.sqrt(disc)
    x = (product * total + root) / (2 * k * product)
    r1 = 1 / x
    return r1, gain * r1, product / r1


def lpf2_capacitors(gain):
    """C1 floating units, C2 units per side and R1, R2, R3 of LPF2 at a linear gain.

    A multiple-feedback section has a real solution only while C1 (per side)
    over C2 is at least 4 Q^2 (1 + gain). Of the sets within the unit budget
    that admit one, the set whose resistors add the least noise at LPF2's
    input is taken. The op-amp's part is left out of the choice, as it is far
    the smaller at LPF2's bias.
    """
    best = None
    for c1_units in range(1, LPF2_UNIT_BUDGET + 1):
        for c2_units in range(1, (LPF2_UNIT_BUDGET - c1_units) // 2 + 1):
            c1_side, c2 = 2 * c1_units * CAP_UNIT, c2_units * CAP_UNIT
            try:
                resistors = mfb(gain, F0, Q_LPF2, c1_side, c2)
                for resistance in resistors:
                    rppd_length(resistance)
            except ValueError:
                continue
            parts, _ = mfb_noise(resistors, c1_side, c2)
            density = math.sqrt(sum(value ** 2 for value in parts.values()))
            if best is None or density < best[0]:
                best = (density, c1_units, c2_units, resistors)
    if best is None:
        raise ValueError(f"no LPF2 capacitor set of at most {LPF2_UNIT_BUDGET} units admits "
                         f"{20 * math.log10(gain):.2f} dB")
    return best[1:]


# ---------------------------------------------------------------- noise
def thermal(resistance, heat=1.0):
    """Differential density of a resistor placed once on each side.

    heat scales the noise power from that of the design value at 27 C, as a
    corner's resistance and temperature do.
    """
    return math.sqrt(2 * 4 * BOLTZMANN * KELVIN * resistance * heat)


def mfb_noise(resistors, c1_side, c2, freq=NOISE_HZ, quiet=0.0, heat=1.0):
    """Resistor noise of an MFB stage at its input, and its op-amp's noise gain.

    Each resistor's density is referred to the stage input as a differential
    voltage, with an ideal op-amp. The op-amp's gain refers its differential
    input noise the same way. quiet is the noiseless part of R1, such as the
    source's half that R1 contains, and heat is as for thermal().
    """
    r1, r2, r3 = resistors
    s = 2j * math.pi * freq
    conductance = 1 / r1 + 1 / r2 + 1 / r3
    parts = {
        "r1": thermal(r1 - quiet, heat),
        "r2": thermal(r2, heat) * r1 / r2,
        "r3": thermal(r3, heat) * abs(1 + r1 / r2 + s * c1_side * r1),
    }
    amp_gain = abs(r1 * ((conductance + s * c1_side) * (1 + s * c2 * r3) - 1 / r3))
    return parts, amp_gain


def pga_noise(r_in, r_feedback, heat=1.0):
    """Resistor noise of an inverting PGA at its input, and its op-amp's noise gain."""
    parts = {"r_in": thermal(r_in, heat), "r_feedback": thermal(r_feedback, heat) * r_in / r_feedback}
    return parts, 1 + r_in / r_feedback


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
    # hold against the source's open-circuit voltage. LPF1 takes the low-R1
    # root for its noise, which its op-amp, at twice the others' bias, can
    # drive; LPF2 keeps the other root's light load on its smaller op-amp.
    lpf1 = mfb(10 ** (g1_db / 20), F0, Q_LPF1,
               2 * LPF1_C1_UNITS * CAP_UNIT, LPF1_C2_UNITS * CAP_UNIT, low_r1=True)
    lpf2_c1_units, lpf2_c2_units, lpf2 = lpf2_capacitors(10 ** (g2_db / 20))
    inject = SERVO_INJECT_RATIO * lpf1[0]
    loop = 10 ** (MAX_GAIN_DB / 20) / SERVO_INJECT_RATIO
    servo_c = SERVO_C_UNITS * CAP_UNIT
    narrow = loop / (2 * math.pi * SERVO_NARROW_HZ * servo_c)
    wide_total = loop / (2 * math.pi * SERVO_WIDE_HZ * servo_c)
    wide = 1 / (1 / wide_total - 1 / narrow)
    return {
        "lpf1_r1": lpf1[0] - SOURCE_SIDE, "lpf1_r2": lpf1[1], "lpf1_r3": lpf1[2],
        "lpf2_r1": lpf2[0], "lpf2_r2": lpf2[1], "lpf2_r3": lpf2[2],
        "lpf2_c1_units": lpf2_c1_units, "lpf2_c2_units": lpf2_c2_units,
        "pga1_seg": string(PGA1_TOTAL, PGA1_GAINS_DB),
        "pga2_seg": string(PGA2_TOTAL, PGA2_GAINS_DB),
        "servo_rinj": inject, "servo_rs": narrow, "servo_rw": wide,
    }
