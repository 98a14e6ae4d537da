"""Phase between the model's two pixels on a grating, against the grating's frequency."""

import argparse
import cmath
import math
import resource
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from rodeye import phase
from rodeye.model_fit import pixel_response

sys.path.insert(0, str(Path(__file__).resolve().parent))
from model_params import commit  # noqa: E402
from rodeye.model_params import read_parameters  # noqa: E402

ROOT = Path(__file__).resolve().parents[2]
CONTRAST = 0.1
LAG_DEG = 45.0
SAMPLES_PER_CYCLE = 200

# The bench fades the contrast in over a quarter period. The fit drops twice that, and at least
# 5 ms, which settles the low-pass to 0.01 degrees at 100 pA and 300 Hz. The record then holds
# the fit's two periods and one sample more.
FADE_CYCLES = 0.25
SETTLE_S = 5e-3

# A moving pair costs about 0.13 s of CPU for each millisecond of simulated time, so a
# frequency costs about 330 s of CPU divided by the frequency in hertz. No case goes below
# 10 Hz, the specification's grating, which we run at 1 nA only, because 1 Hz would cost
# 5.5 minutes of CPU for each case and 0.1 Hz about an hour.
FREQUENCIES = (10.0, 20.0, 50.0, 100.0, 200.0, 300.0)
CASES = (
    ("100 pA", 100e-12, 100e-12, 20.0),
    ("1 nA", 1e-9, 1e-9, 10.0),
    ("10 nA", 10e-9, 10e-9, 20.0),
    ("1 nA, B +20%", 1e-9, 1.2e-9, 10.0),
)


def small_signal_phase(parameters, current, frequency):
    """Phase of the model's H(s) in degrees at the given photocurrent."""
    ratio = current / 1e-9
    f0 = parameters["f0_hz"] * ratio ** parameters["f0_exponent"]
    q = parameters["q"] * ratio ** parameters["q_exponent"]
    response = pixel_response(frequency, parameters["gain_transient_v"], parameters["gain_dc_v"],
                              parameters["f_hp_hz"], f0, q)
    return math.degrees(cmath.phase(response))


def drop_cycles(frequency):
    return max(2 * FADE_CYCLES, SETTLE_S * frequency)


def record_cycles(frequency):
    return drop_cycles(frequency) + phase.MIN_CYCLES + 2.0 / SAMPLES_PER_CYCLE


def compile_bench(folder):
    binary = folder / "grating_tb.vvp"
    subprocess.run(["iverilog", "-g2012", "-Wall", "-s", "grating_tb", "-o", str(binary),
                    str(ROOT / "model" / "rodeye_pair_model.sv"),
                    str(ROOT / "benches" / "sweeps" / "grating_tb.sv")], check=True)
    return binary


def simulate(binary, parameters_file, folder, name, mean_a, mean_b, frequency):
    wave = folder / f"{name}.txt"
    log = folder / f"{name}.log"
    with open(log, "w") as output:
        done = subprocess.run(["vvp", "-n", str(binary), f"+model_params={parameters_file}",
                               f"+mean_a={mean_a:.6e}", f"+mean_b={mean_b:.6e}",
                               f"+contrast={CONTRAST}", f"+lag_deg={LAG_DEG}",
                               f"+fade_cycles={FADE_CYCLES}", f"+frequency={frequency}",
                               f"+cycles={record_cycles(frequency)}",
                               f"+samples_per_cycle={SAMPLES_PER_CYCLE}", f"+wave={wave}"],
                              stdout=output, stderr=subprocess.STDOUT)
    if done.returncode != 0 or "fatal" in log.read_text().lower():
        raise RuntimeError(f"grating run {name} failed, see {log}")
    data = np.loadtxt(wave, ndmin=2)
    if data.shape[1] != 3 or len(data) < SAMPLES_PER_CYCLE * record_cycles(frequency):
        raise RuntimeError(f"{wave} is short or garbled")

    # Plain sine over whole periods
    # The drift term of the fit found a spurious exponential of a tenth of a period against
    # the model's 2% second harmonic on these two-period records, which moved the phase of an
    # equal pair by up to 0.18 degrees. With the contrast faded in, the adaptation drifts by
    # well under 1 mV in both pixels alike, so we fit without the drift term.
    return phase.phase_difference(data[:, 0], data[:, 1], data[:, 2], frequency,
                                  drop_cycles=drop_cycles(frequency), drift=False)


def table(cases, results, predicted):
    header = ["Frequency (Hz)"] + [label for label, *_ in cases] + [f"{cases[-1][0]}, H(s)"]
    lines = ["| " + " | ".join(header) + " |", "|" + "---|" * len(header)]
    for frequency in FREQUENCIES:
        cells = [f"{frequency:g}"]
        for label, *_ in cases:
            result = results.get((label, frequency))
            cells.append("not run" if result is None else f"{result.phase_deg:.2f}")
        cells.append(f"{predicted[frequency]:.2f}")
        lines.append("| " + " | ".join(cells) + " |")
    return "\n".join(lines)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("parameters", type=Path, help="model.params from the model bench")
    parser.add_argument("--corner", required=True)
    parser.add_argument("--work", type=Path, required=True, help="folder for the runs")
    parser.add_argument("--table", type=Path, required=True)
    parser.add_argument("--plot", type=Path, required=True)
    parser.add_argument("--jobs", type=int, default=2)
    args = parser.parse_args()

    parameters = read_parameters(args.parameters)
    args.work.mkdir(parents=True, exist_ok=True)
    binary = compile_bench(args.work)

    # Runs
    runs = [(index, frequency)
            for index, (_, _, _, lowest) in enumerate(CASES)
            for frequency in FREQUENCIES if frequency >= lowest]

    def run(case):
        index, frequency = case
        _, mean_a, mean_b, _ = CASES[index]
        return case, simulate(binary, args.parameters.resolve(), args.work,
                              f"case{index}_{frequency:g}hz", mean_a, mean_b, frequency)

    results = {}
    with ThreadPoolExecutor(max_workers=max(args.jobs, 1)) as pool:
        for (index, frequency), result in pool.map(run, runs):
            results[(CASES[index][0], frequency)] = result
    used = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu_s = used.ru_utime + used.ru_stime

    # Small-signal check of the unequal pair
    _, mean_a, mean_b, _ = CASES[-1]
    predicted = {frequency: LAG_DEG + small_signal_phase(parameters, mean_a, frequency)
                 - small_signal_phase(parameters, mean_b, frequency) for frequency in FREQUENCIES}

    worst_residual_mv = 1e3 * max(max(result.fit_a.rms_residual, result.fit_b.rms_residual)
                                  for result in results.values())
    text = table(CASES, results, predicted)
    notes = (f"Model at {args.corner}, parameters from {args.parameters}, commit {commit()}. "
             f"Grating of {CONTRAST:.0%} contrast with pixel B {LAG_DEG:g} degrees behind "
             f"pixel A, faded in over the first {FADE_CYCLES:g} period. Each fit takes "
             f"{phase.MIN_CYCLES} periods after the first {2 * FADE_CYCLES:g} period or "
             f"{SETTLE_S * 1e3:g} ms, whichever is longer. "
             f"Largest rms fit residual {worst_residual_mv:.3f} mV. "
             f"{len(runs)} Icarus runs took {cpu_s:.0f} s of CPU.")
    print(text)
    print()
    print(notes)
    args.table.parent.mkdir(parents=True, exist_ok=True)
    args.table.write_text(f"{text}\n\n{notes}\n")

    series = []
    for label, *_ in CASES:
        frequencies = [f for f in FREQUENCIES if (label, f) in results]
        series.append((label, frequencies, [results[(label, f)].phase_deg for f in frequencies]))
    series.append(("1 nA, B +20%, H(s)", list(FREQUENCIES), [predicted[f] for f in FREQUENCIES]))
    plot(args.plot, series, args.corner)
    return 0


def plot(path, series, corner):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, axes = plt.subplots(figsize=(6.0, 3.6))
    for label, frequencies, values in series:
        style = "--" if label.endswith("H(s)") else "o-"
        axes.semilogx(frequencies, values, style, markersize=3, label=label)
    axes.set_xlabel("grating frequency (Hz)")
    axes.set_ylabel("phase of B behind A (deg)")
    axes.set_title(f"Phase between the pixels, model at {corner}")
    axes.grid(True, which="both", alpha=0.3)
    axes.legend(fontsize=8)
    figure.tight_layout()
    path.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(path, dpi=100)
    plt.close(figure)


if __name__ == "__main__":
    sys.exit(main())
