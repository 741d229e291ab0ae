# ----------------------------------------------------------------------------
# function_post.py : gain of the 150 kHz tone in function.sp's record
# ----------------------------------------------------------------------------
import os
import sys

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), ".."))

from sunlath import measure  # noqa: E402

TONE = 150e3
WINDOW = (15.5e-6, 35.5e-6)          # 15 to 35 us after the release at 0.5 us
NOMINAL_DB = 46.0


def main():
    folder = os.environ.get("SIGNOFF_DIR", ".")
    record = measure.read_wrdata(os.path.join(folder, "function_tran.txt"), ["time", "vin_d", "vout_d"])
    into = measure.tone(record["time"], record["vin_d"], TONE, *WINDOW)
    out = measure.tone(record["time"], record["vout_d"], TONE, *WINDOW)
    gain = 20 * measure.math.log10(out / into)
    print(f"tone at the pins {into * 1e3:.4f} mV, at the output {out * 1e3:.2f} mV, gain {gain:.3f} dB")
    print(f"gain_err_db = {gain - NOMINAL_DB:.4f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except measure.MeasureError as error:
        print(f"error: {error}", file=sys.stderr)
        sys.exit(1)
