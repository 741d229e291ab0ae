# ----------------------------------------------------------------------------
# curves.py : datasheet curves from the typical-corner testbenches
# ----------------------------------------------------------------------------
import argparse
import os
import subprocess
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
from matplotlib.ticker import FuncFormatter, LogLocator  # noqa: E402

ROOT = os.path.normpath(os.path.join(os.path.dirname(os.path.abspath(__file__)), ".."))
sys.path.insert(0, ROOT)

from sunlath import curves  # noqa: E402
from sunlath.measure import MeasureError  # noqa: E402

CONFIG = "signoff/sunlath.toml"
CORNER = "tt"
# the wake-up curve is the nominal run alone
EXTRA = {"wakeup": ["--samples", "0"]}
BENCHES = ["gain", "response", "noise", "wakeup"]

# pd falls at t_release of benches/macro_common.inc
T_RELEASE = 0.5e-6
WIDTH, HEIGHT, DPI = 6.4, 4.0, 100


# ---------------------------------------------------------------- runs
def command(bench):
    return ["signoff", "sim", CONFIG, bench, "--corner", CORNER, "-j", "1"] + EXTRA.get(bench, [])


def run_folder(bench):
    return os.path.join(ROOT, "build", "signoff", f"sunlath.sim.{bench}", "spec", bench, CORNER)


def simulate(bench):
    print(" ".join(command(bench)), flush=True)
    done = subprocess.run(command(bench), cwd=ROOT)
    if done.returncode != 0:
        raise MeasureError(f"signoff sim of {bench} exited {done.returncode}")


# ---------------------------------------------------------------- drawing
def figure(rows=1):
    fig, axes = plt.subplots(rows, 1, figsize=(WIDTH, HEIGHT), dpi=DPI, sharex=True, squeeze=False)
    return fig, axes[:, 0]


def plain_numbers(axis, minor=False):
    """Log-axis labels as 0.1, 1 and 2 rather than powers of ten."""
    label = FuncFormatter(lambda value, _: f"{value:g}")
    axis.set_major_formatter(label)
    if minor:
        axis.set_minor_locator(LogLocator(subs=(2, 3, 5)))
        axis.set_minor_formatter(label)


def finish(fig, path, stamp):
    fig.text(0.99, 0.01, stamp, ha="right", va="bottom", fontsize=6, color="0.4")
    fig.tight_layout(rect=(0, 0.03, 1, 1))
    fig.savefig(path, dpi=DPI, pil_kwargs={"optimize": True})
    plt.close(fig)


def draw_response(path, stamp):
    fig, (axis,) = figure()
    for name, label in (("response_min.txt", "minimum gain, 12 dB"), ("response_max.txt", "maximum gain, 46 dB")):
        frequency, gain = curves.read_response(os.path.join(run_folder("response"), name))
        axis.semilogx(frequency / 1e6, gain, label=label)
    axis.axvline(1.0, color="0.6", linewidth=0.8, linestyle="--")
    plain_numbers(axis.xaxis, minor=True)
    axis.set_xlabel("Frequency (MHz)")
    axis.set_ylabel("Gain (dB)")
    axis.set_title("Response at minimum and maximum gain, best tuning code, tt")
    axis.grid(True, which="both", linewidth=0.3)
    axis.legend(fontsize=8)
    finish(fig, path, stamp)


def draw_gain(path, stamp):
    gains = curves.read_gain_codes(os.path.join(run_folder("gain"), "gain.log"))
    fig, (top, bottom) = figure(2)
    for g1 in range(curves.G1_CODES):
        nominal = [curves.nominal_gain(g1, g2) for g2 in range(curves.G2_CODES)]
        error = [gains[g1, g2] - nominal[g2] for g2 in range(curves.G2_CODES)]
        top.plot(nominal, gains[g1], marker=".", markersize=4, linewidth=0.8, label=f"g1 = {g1}")
        bottom.plot(nominal, error, marker=".", markersize=4, linewidth=0.8)
    top.set_ylabel("Gain (dB)")
    top.set_title("Gain of the 88 code pairs at 100 kHz, tt")
    top.legend(fontsize=6, ncol=4)
    bottom.set_xlabel("Nominal gain 12 + 2 (g1 + g2) (dB)")
    bottom.set_ylabel("Gain error (dB)")
    for axis in (top, bottom):
        axis.grid(True, linewidth=0.3)
    finish(fig, path, stamp)


def draw_noise(path, stamp):
    frequency, density = curves.read_noise_density(os.path.join(run_folder("noise"), "noise_density.txt"))
    fig, (axis,) = figure()
    axis.loglog(frequency / 1e6, density * 1e9)
    axis.axvline(0.5, color="0.6", linewidth=0.8, linestyle="--")
    plain_numbers(axis.xaxis)
    plain_numbers(axis.yaxis, minor=True)
    axis.set_xlabel("Frequency (MHz)")
    axis.set_ylabel("Input noise (nV/rtHz)")
    axis.set_title("Input-referred noise density at maximum gain, tt")
    axis.grid(True, which="both", linewidth=0.3)
    finish(fig, path, stamp)


def draw_wakeup(path, stamp):
    wave = curves.read_wakeup_wave(os.path.join(run_folder("wakeup"), "wakeup_wave.txt"))
    time = (wave["time"] - T_RELEASE) * 1e6
    shown = (time >= 0) & (time <= 30)
    fig, (top, middle, bottom) = figure(3)
    top.plot(time[shown], wave["vout_d"][shown] * 1e3, linewidth=0.8)
    top.set_ylabel("Output (mV)", fontsize=8)
    top.set_title("Wake-up from pd release at maximum gain, nominal, tt")
    middle.plot(time[shown], wave["vout_cm"][shown], linewidth=0.8)
    middle.set_ylabel("Output CM (V)", fontsize=8)
    bottom.plot(time[shown], wave["servo_wide"][shown], linewidth=0.8)
    bottom.set_ylabel("servo_wide (V)", fontsize=8)
    bottom.set_xlabel("Time from pd release (us)")
    for axis in (top, middle, bottom):
        axis.grid(True, linewidth=0.3)
        axis.tick_params(labelsize=7)
    finish(fig, path, stamp)


CURVES = [
    ("curve_response.png", "response", draw_response),
    ("curve_gain.png", "gain", draw_gain),
    ("curve_noise.png", "noise", draw_noise),
    ("curve_wakeup.png", "wakeup", draw_wakeup),
]


# ---------------------------------------------------------------- main
def main(argv):
    parser = argparse.ArgumentParser(description="Run the typical-corner testbenches and draw the datasheet curves.")
    parser.add_argument("--no-run", action="store_true", help="draw from the runs already in build/signoff")
    parser.add_argument("--out", default=os.path.join(ROOT, "doc"))
    args = parser.parse_args(argv)

    try:
        made_at = curves.commit(ROOT)
        if not args.no_run:
            for bench in BENCHES:
                simulate(bench)
        for name, bench, draw in CURVES:
            stamp = f"make curves ({' '.join(command(bench))}), commit {made_at}"
            if args.no_run:
                stamp = f"drawn at commit {made_at} from earlier runs of {' '.join(command(bench))}"
            path = os.path.join(args.out, name)
            draw(path, stamp)
            print(f"{os.path.relpath(path, ROOT)}: {stamp}, {os.path.getsize(path) // 1024} kB")
    except MeasureError as error:
        print(f"curves.py: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
