# ----------------------------------------------------------------------------
# response_post.py : ripple of the responses that response.sp wrote
# ----------------------------------------------------------------------------
import os
import sys

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), ".."))

from sunlath import measure  # noqa: E402


def main():
    folder = os.environ.get("SIGNOFF_DIR", ".")
    for name in ("response_min.txt", "response_max.txt"):
        data = measure.read_wrdata(os.path.join(folder, name), ["frequency", "gain_db"])
        ripple, swing = measure.ripple(data["frequency"], data["gain_db"])
        print(f"ripple_db = {ripple:.4f}")
        print(f"passband_pp_db = {swing:.4f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except measure.MeasureError as error:
        print(f"error: {error}", file=sys.stderr)
        sys.exit(1)
