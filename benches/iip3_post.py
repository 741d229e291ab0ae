# ----------------------------------------------------------------------------
# iip3_post.py : IIP3 and its floor from the records of iip3.sp
# ----------------------------------------------------------------------------
import os
import sys

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), ".."))

from sunlath import measure  # noqa: E402

TONES = (3e6, 5.5e6)
WINDOW = (5e-6, 7e-6)


def iip3(record, into, out, gain):
    low, high, _, _ = measure.two_tone(record["time"], record[into], *TONES, *WINDOW)
    _, _, im3, _ = measure.two_tone(record["time"], record[out], *TONES, *WINDOW, drift=True)
    return measure.iip3_dbv(low, high, im3, gain), low, high, im3


def main():
    folder = os.environ.get("SIGNOFF_DIR", ".")
    gains = measure.read_values(os.path.join(folder, "iip3_gain.txt"), ["gain_im3", "gain_floor"])
    record = measure.read_wrdata(os.path.join(folder, "iip3_tran.txt"),
                                 ["time", "vin_chain", "vout_chain", "vin_floor", "vout_floor"])
    value, low, high, im3 = iip3(record, "vin_chain", "vout_chain", gains["gain_im3"])
    floor, *_ = iip3(record, "vin_floor", "vout_floor", gains["gain_floor"])
    print(f"tones at the source {measure.dbv(low):.2f} and {measure.dbv(high):.2f} dBV, "
          f"IM3 at the output {measure.dbv(im3):.2f} dBV, gain at 0.5 MHz {gains['gain_im3']:.3f}")
    print(f"iip3_dbv = {value:.3f}")
    print(f"iip3_floor_dbv = {floor:.3f}")
    print(f"floor_margin_db = {floor - value:.3f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except measure.MeasureError as error:
        print(f"error: {error}", file=sys.stderr)
        sys.exit(1)
