# ----------------------------------------------------------------------------
# noise_post.py : per-element noise and integrated noise of noise.sp
# ----------------------------------------------------------------------------
import os
import sys

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), ".."))

from sunlath import measure  # noqa: E402

SHOWN = 25


def main():
    folder = os.environ.get("SIGNOFF_DIR", ".")
    parts = measure.read_noise_parts(os.path.join(folder, "noise_parts.txt"))
    total_in, gain, elements = measure.refer_noise(parts)
    print(f"noise at 500 kHz: {total_in * 1e9:.3f} nV/rtHz at the input, gain {gain:.2f}")
    for name, value in elements[:SHOWN]:
        share = (value / total_in) ** 2 * 100
        print(f"noise part {name:<40s} {value * 1e9:8.3f} nV/rtHz {share:6.2f} %")
    rest = sum(value ** 2 for _, value in elements[SHOWN:]) ** 0.5
    print(f"noise part {'(' + str(len(elements) - SHOWN) + ' others)':<40s} {rest * 1e9:8.3f} nV/rtHz")

    density = measure.read_wrdata(os.path.join(folder, "noise_density.txt"),
                                  ["frequency", "inoise_spectrum"])
    rms = measure.integrate_noise(density["frequency"], density["inoise_spectrum"], 100e3, 1e6)
    print(f"vn_int_uv = {rms * 1e6:.4f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except measure.MeasureError as error:
        print(f"error: {error}", file=sys.stderr)
        sys.exit(1)
