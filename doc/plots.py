"""Datasheet curves from a sign-off run: python3 doc/plots.py SPEC_FOLDER [OUT_FOLDER].

SPEC_FOLDER is the spec folder of a run of signoff/rodeye_pair.toml (build/signoff/rodeye_pair/spec
after `signoff run`, or DIR/spec after `signoff sim ... --out DIR`). It must hold the model bench's
runs (model/CORNER) and the typical trim run (trim/tt).
"""

import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

from rodeye import waves  # noqa: E402
from rodeye.response import lower_3db  # noqa: E402

CORNERS = ("tt", "ss_cold", "ff_hot")
STEP_AT = 5e-3
SIZE = (6.0, 3.6)


def _save(figure, path):
    figure.tight_layout()
    figure.savefig(path, dpi=100)
    plt.close(figure)
    print(f"wrote {path}")


def step_plot(spec, out):
    figure, axes = plt.subplots(figsize=SIZE)
    for corner in CORNERS:
        folder = spec / "model" / corner
        data = waves.read_wrdata(folder / "step.txt", names=("v(out_a)",))
        time = waves.scale(data)
        wave = data["v(out_a)"]
        base = np.interp(STEP_AT, time, wave)
        line, = axes.plot(1e3 * (time - STEP_AT), 1e3 * (wave - base), label=f"{corner}, extracted")
        model = np.loadtxt(folder / "model_step.txt", ndmin=2)
        base = np.interp(STEP_AT, model[:, 0], model[:, 1])
        axes.plot(1e3 * (model[:, 0] - STEP_AT), 1e3 * (model[:, 1] - base), "--",
                  color=line.get_color(), label=f"{corner}, model")
    axes.set_xlim(-1, 55)
    axes.set_xlabel("time after the step (ms)")
    axes.set_ylabel("out_a change (mV)")
    axes.set_title("+10% photocurrent step from 1 nA")
    axes.grid(True, alpha=0.3)
    axes.legend(fontsize=7, ncol=2)
    _save(figure, out / "datasheet_step.png")


def response_plot(spec, out):
    figure, axes = plt.subplots(figsize=SIZE)
    folder = spec / "model" / "tt"
    for name, light, label in (("ac_100p.txt", 100e-12, "100 pA"), ("ac_1n.txt", 1e-9, "1 nA")):
        data = waves.read_wrdata(folder / name, names=("v(out_a)",), complex_names=("v(out_a)",))
        frequency = waves.scale(data)
        gain = np.abs(data["v(out_a)"]) * light / 1e-12
        corner = lower_3db(frequency, gain, 10.0)
        line, = axes.loglog(frequency, 1e3 * gain, label=f"{label}, corner {corner:.3f} Hz")
        axes.axvline(corner, color=line.get_color(), linestyle=":", linewidth=1)
    axes.set_xlabel("frequency (Hz)")
    axes.set_ylabel("out_a (mV per e-fold of light)")
    axes.set_title("Small-signal response at tt, extracted core")
    axes.set_ylim(1, 500)
    axes.grid(True, which="both", alpha=0.3)
    axes.legend(fontsize=8)
    _save(figure, out / "datasheet_response.png")


def trim_plot(spec, out):
    names = ("v(out_a)", "v(out_b)", "v(trim4)", "v(trim3)", "v(trim2)", "v(trim1)", "v(trim0)",
             "v(done)")
    data = waves.read_wrdata(spec / "trim" / "tt" / "trim.txt", names=names)
    time = waves.scale(data)
    supply = np.max(data["v(trim4)"])
    if supply <= 0:
        raise ValueError("the trim pins never rise in trim.txt")
    code = sum((data[f"v(trim{bit})"] > supply / 2).astype(int) << bit for bit in range(5))
    figure, (upper, lower) = plt.subplots(2, 1, figsize=(6.0, 4.4), sharex=True)
    upper.step(1e3 * time, code, where="post")
    upper.set_ylabel("DAC code")
    upper.set_ylim(-1, 32)
    upper.grid(True, alpha=0.3)
    upper.set_title("Whole-circuit trim at tt, extracted core")
    difference = 1e3 * (data["v(out_a)"] - data["v(out_b)"])
    lower.plot(1e3 * time, difference)
    lower.set_ylabel("out_a - out_b (mV)")
    lower.set_xlabel("time (ms)")
    # Scale to the search, since before the start the DAC sits at code 0, a whole span away
    searching = code > 0
    if np.any(searching):
        low, high = np.min(difference[searching]), np.max(difference[searching])
        margin = 0.1 * (high - low)
        lower.set_ylim(low - margin, high + margin)
    lower.grid(True, alpha=0.3)
    _save(figure, out / "datasheet_trim.png")


def main(argv):
    if len(argv) not in (2, 3):
        print(__doc__, file=sys.stderr)
        return 2
    spec = Path(argv[1])
    out = Path(argv[2]) if len(argv) == 3 else Path(__file__).parent
    if not spec.is_dir():
        print(f"plots: no folder {spec}", file=sys.stderr)
        return 1
    step_plot(spec, out)
    response_plot(spec, out)
    trim_plot(spec, out)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
