"""Trim yield of the model under trim_ctrl, with drawn offsets and DAC spans."""

import argparse
import csv
import math
import resource
import subprocess
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
from model_params import commit  # noqa: E402
from rodeye.model_params import read_parameters, write_parameters  # noqa: E402

ROOT = Path(__file__).resolve().parents[2]
LIMIT_MV = 2.0
LIGHT = 1e-9
BIN_MV = 0.25

# Kit threshold mismatch in V um, and the gm/I that the DAC unit's 1.6% current sigma for
# 20 um2 implies (circuits/trim_dac.spice), which is the weak-inversion value
THRESHOLD_MISMATCH = {"nmos": 3.9e-3, "pmos": 2.2e-3}
GM_OVER_I = 0.016 / (THRESHOLD_MISMATCH["pmos"] / math.sqrt(20.0))

# Devices whose threshold sets DAC A's span in volts, the ratio of its current to the current
# of buffer A's tail, each with its total area in um2. Separate instances and the bits of
# the DAC draw apart, and a set of equal draws acts as one draw on their total area. The
# reference diode xmr feeds both ratios and drops out, and the cascode over xn1 sets no
# current.
SPAN_DEVICES = (
    ("xu0 to xu4", "DAC A's 31 units", "pmos", 31 * 2.0 * 10.0),
    ("xpbd", "DAC bias diode", "pmos", 4 * 2.0 * 10.0),
    ("xn2a, xn2b", "DAC bias copy of the reference", "nmos", 2 * 0.15 * 10.0),
    ("xn1a, xn1b", "load and tail bias copy of the reference", "nmos", 11 * 2 * 0.15 * 10.0),
    ("xpbp", "load and tail bias diode", "pmos", 1.0 * 4.0),
    ("xmt1, xmt2", "buffer A's tail", "pmos", 2 * 1.0 * 4.0),
)

# Comparator offset sigma, the kit-mismatch estimate of doc/comparator.md, which bounds every
# corner
COMPARATOR_SIGMA_V = 1.65e-3


def span_sigma():
    shares = [GM_OVER_I * THRESHOLD_MISMATCH[kind] / math.sqrt(area)
              for _, _, kind, area in SPAN_DEVICES]
    return math.sqrt(sum(share ** 2 for share in shares)), shares


def offset_sigma(values_csv):
    with open(values_csv, newline="") as file:
        values = [float(row["value"]) * 1e-3 for row in csv.DictReader(file)
                  if row["row"] == "offset_untrimmed"]
    if len(values) < 10:
        raise ValueError(f"{values_csv} holds {len(values)} untrimmed offsets, need 10 or more")
    return float(np.std(values, ddof=1)), len(values)


def draw_samples(nominal, count, seed, offset_sigma_v, span_sigma_relative):
    generator = np.random.default_rng(seed)
    offsets = generator.normal(0.0, offset_sigma_v, count)
    spans = generator.normal(0.0, span_sigma_relative, count)
    comparators = generator.normal(0.0, COMPARATOR_SIGMA_V, count)
    samples = []
    for offset, span, comparator in zip(offsets, spans, comparators):
        parameters = dict(nominal)

        # The offset bench reads the offset with both DACs at code 15, so the span scales
        # about code 15 and the drawn offset stays the offset there.
        parameters["offset_a_v"] = nominal["offset_a_v"] + offset
        parameters["dac_low_v"] = nominal["dac_low_v"] * (1.0 + span)
        parameters["dac_high_v"] = nominal["dac_high_v"] * (1.0 + span)
        parameters["comparator_offset_v"] = nominal["comparator_offset_v"] + comparator
        samples.append(parameters)
    return samples


def run_bench(folder, count):
    binary = folder / "yield_tb.vvp"
    results = folder / "results.txt"
    log = folder / "yield_tb.log"
    subprocess.run(["iverilog", "-g2012", "-Wall", "-s", "yield_tb", "-o", str(binary),
                    str(ROOT / "rtl" / "trim_ctrl.sv"),
                    str(ROOT / "model" / "rodeye_pair_model.sv"),
                    str(ROOT / "benches" / "sweeps" / "yield_tb.sv")], check=True)
    with open(log, "w") as output:
        done = subprocess.run(["vvp", "-n", str(binary),
                               f"+model_params={folder / 'sample_00000.params'}",
                               f"+folder={folder}", f"+samples={count}", f"+results={results}"],
                              stdout=output, stderr=subprocess.STDOUT)
    if done.returncode != 0 or "fatal" in log.read_text().lower():
        raise RuntimeError(f"yield bench failed, see {log}")
    data = np.loadtxt(results, skiprows=1, ndmin=2)
    if data.shape != (count, 5):
        raise RuntimeError(f"{results} holds {data.shape[0]} trims, expected {count}")
    return data


def histogram(magnitudes):
    edges = np.arange(0.0, LIMIT_MV + BIN_MV / 2, BIN_MV)
    counts, _ = np.histogram(magnitudes[magnitudes <= LIMIT_MV], bins=edges)
    rows = [(f"{low:.2f} to {high:.2f}", int(count))
            for low, high, count in zip(edges[:-1], edges[1:], counts)]
    rows.append((f"above {LIMIT_MV:.2f}", int(np.sum(magnitudes > LIMIT_MV))))
    return rows


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("parameters", type=Path, help="model.params from the model bench")
    parser.add_argument("offsets", type=Path, help="values.csv of the offset bench")
    parser.add_argument("--corner", required=True)
    parser.add_argument("--samples", type=int, default=1000)
    parser.add_argument("--seed", type=int, default=1)
    parser.add_argument("--work", type=Path, required=True, help="folder for the runs")
    parser.add_argument("--table", type=Path, required=True)
    args = parser.parse_args()
    if args.samples < 1:
        parser.error("--samples must be positive")

    nominal = read_parameters(args.parameters)
    sigma_offset_v, offset_count = offset_sigma(args.offsets)
    sigma_span, _ = span_sigma()

    # Parameter files
    args.work.mkdir(parents=True, exist_ok=True)
    samples = draw_samples(nominal, args.samples, args.seed, sigma_offset_v, sigma_span)
    for index, parameters in enumerate(samples):
        write_parameters(args.work / f"sample_{index:05d}.params", parameters)

    data = run_bench(args.work, args.samples)
    used = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu_s = used.ru_utime + used.ru_stime

    # Figures
    codes = data[:, 1].astype(int)
    faults = data[:, 2].astype(int) == 1
    clocks = data[:, 3].astype(int)
    residual_mv = data[:, 4]
    magnitude = np.abs(residual_mv)
    if np.any(clocks != clocks[0]) or clocks[0] <= 0:
        raise RuntimeError(f"trims took {sorted(set(clocks.tolist()))} clocks, expected one count")
    over = magnitude > LIMIT_MV
    good = ~over & ~faults
    worst = int(np.argmax(magnitude))
    untrimmed_mv = 1e3 * np.array([p["offset_a_v"] - p["offset_b_v"] for p in samples])
    lsb_mv = 1e3 * (nominal["dac_high_v"] - nominal["dac_low_v"]) / 31

    with open(args.work / "samples.csv", "w", newline="") as file:
        writer = csv.writer(file)
        writer.writerow(["sample", "untrimmed_mv", "span_factor", "comparator_offset_mv", "code",
                         "fault", "residual_mv"])
        for index, parameters in enumerate(samples):
            writer.writerow([index, f"{untrimmed_mv[index]:.4f}",
                             f"{parameters['dac_high_v'] / nominal['dac_high_v']:.5f}",
                             f"{1e3 * parameters['comparator_offset_v']:.4f}", codes[index],
                             int(faults[index]), f"{residual_mv[index]:.4f}"])

    summary = [
        ("Samples", f"{args.samples}, seed {args.seed}"),
        ("Untrimmed offset sigma", f"{1e3 * sigma_offset_v:.2f} mV, from {offset_count} "
                                   f"mismatch samples of the offset bench"),
        ("Untrimmed offsets drawn", f"{untrimmed_mv.min():.2f} to {untrimmed_mv.max():.2f} mV"),
        ("DAC span sigma", f"{100 * sigma_span:.2f}% of the span, nominal "
                           f"{1e3 * nominal['dac_low_v']:.2f} to "
                           f"{1e3 * nominal['dac_high_v']:.2f} mV, LSB {lsb_mv:.3f} mV"),
        ("Comparator offset sigma", f"{1e3 * COMPARATOR_SIGMA_V:.2f} mV"),
        ("Clocks of each trim", f"{clocks[0]}"),
        ("Codes", f"{codes.min()} to {codes.max()}"),
        ("Residual above 2 mV", f"{int(over.sum())}"),
        ("Fault asserted", f"{int(faults.sum())}"),
        ("Yield, residual within 2 mV and fault low", f"{good.sum()} of {args.samples}, "
                                                      f"{100 * good.mean():.2f}%"),
        ("Worst residual", f"{residual_mv[worst]:.3f} mV, sample {worst}, code {codes[worst]}, "
                           f"untrimmed {untrimmed_mv[worst]:.2f} mV"),
    ]
    lines = ["| Figure | Value |", "|---|---|"]
    lines += [f"| {name} | {value} |" for name, value in summary]
    lines += ["", "| Residual magnitude (mV) | Samples |", "|---|---|"]
    lines += [f"| {span} | {count} |" for span, count in histogram(magnitude)]
    notes = (f"Model at {args.corner}, parameters from {args.parameters}, commit {commit()}, "
             f"1 nA on both pixels, wait_exp = 3, noiseless comparator. "
             f"The Icarus run took {cpu_s:.1f} s of CPU.")
    text = "\n".join(lines)
    print(text)
    print()
    print(notes)
    args.table.parent.mkdir(parents=True, exist_ok=True)
    args.table.write_text(f"{text}\n\n{notes}\n")
    return 0


if __name__ == "__main__":
    sys.exit(main())
