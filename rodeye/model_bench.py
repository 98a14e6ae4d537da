"""Model bench: fit the model to the transistors at one corner, then compare the +10% step.

Run by signoff as a command bench from the project's root, with SIGNOFF_DIR, SIGNOFF_HEADER and
SIGNOFF_NETLIST set. Every file it writes goes to SIGNOFF_DIR. It prints `name = number` lines
and exits non-zero when any run or fit fails, so that no figure is printed from a broken run.
"""

import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

from rodeye import waves
from rodeye.model_fit import fit_pixel, power_exponent, slope_per_efold, step_error_pct
from rodeye.model_params import NAMES, write_parameters

ROOT = Path.cwd()
BENCH = ROOT / "benches" / "model"
STEP_AT = 5e-3
STEP_END = 60e-3
LIGHT = 1e-9
AC_SIGNAL = 1e-12
LOW_LIGHT = 100e-12

# The low-pass is fitted on pixel A's own output rather than on out_a. The model's buffers add
# only offsets, so a buffer that does more must show in the step at out_a, not vanish into
# the fit.
PIXEL_A = "v(xdut.xopen.xcore.pix_a)"

_ERROR = re.compile(r"^\s*(error|fatal)\b|timestep too small|simulation\(s\) aborted|"
                    r"interrupted due to error|no such command|unable to open|"
                    r"^\s*undefined parameter|measure.*failed", re.I | re.M)


class BenchError(RuntimeError):
    pass


def _environment():
    try:
        folder = Path(os.environ["SIGNOFF_DIR"])
        header = Path(os.environ["SIGNOFF_HEADER"])
        netlist = Path(os.environ["SIGNOFF_NETLIST"])
    except KeyError as missing:
        raise BenchError(f"{missing.args[0]} is not set; run this through signoff") from None
    for path in (header, netlist):
        if not path.is_file():
            raise BenchError(f"missing {path}")
    folder.mkdir(parents=True, exist_ok=True)
    return folder, header, netlist


def _top_level():
    """The pair's top level without its .include lines, since the cells come from signoff."""
    text = (ROOT / "circuits" / "rodeye_pair.spice").read_text()
    return "\n".join(line for line in text.splitlines()
                     if not line.lower().startswith(".include"))


def _deck(folder, name, body_file, front, parameters=""):
    body = (BENCH / body_file).read_text().splitlines()
    deck = folder / name
    deck.write_text("\n".join([body[0], *front, parameters, *body[1:]]) + "\n")
    return deck


def _ngspice(folder, deck):
    log = deck.with_suffix(".log")
    with open(log, "w") as output:
        done = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, stdout=output,
                              stderr=subprocess.STDOUT, timeout=1800)
    text = log.read_text(errors="replace")
    found = _ERROR.search(text)
    if done.returncode != 0 or found:
        reason = found.group(0).strip() if found else f"exit code {done.returncode}"
        raise BenchError(f"ngspice failed on {deck.name}: {reason}; see {log}")
    return text


def _printed(text, name):
    values = re.findall(rf"^{name}\s*=\s*(\S+)\s*$", text, re.M)
    if len(values) != 1:
        raise BenchError(f"expected one line '{name} = ...' in the log, found {len(values)}")
    return float(values[0])


def _points(text):
    """Light and pixel level at 0.5, 1 and 2 nA."""
    found = re.findall(r"^fit_point\s*=\s*(\S+)\s+(\S+)\s*$", text, re.M)
    if len(found) != 3:
        raise BenchError(f"expected three fit_point lines, found {len(found)}")
    scale = {"n": 1e-9, "p": 1e-12}
    try:
        lights = np.array([float(light[:-1]) * scale[light[-1]] for light, _ in found])
        levels = np.array([float(level) for _, level in found])
    except (KeyError, ValueError):
        raise BenchError(f"a fit_point line cannot be read: {found}") from None
    if not np.allclose(lights, [0.5e-9, LIGHT, 2e-9]):
        raise BenchError(f"fit_point lights are {lights}, expected 0.5, 1 and 2 nA")
    return lights, levels


def _response(path, light):
    data = waves.read_wrdata(path, names=(PIXEL_A,), complex_names=(PIXEL_A,))
    return waves.scale(data), data[PIXEL_A] * light / AC_SIGNAL


def _trip(path):
    """Difference in_a - in_b at which the decisions turn from low to high."""
    data = waves.read_wrdata(path, names=("v(out)", "v(in_a)", "v(in_b)"))
    time = waves.scale(data)
    period = 10e-6
    samples = np.arange(period - 0.5e-6, time[-1], period)
    decisions = np.interp(samples, time, data["v(out)"]) > 0.5 * np.max(data["v(out)"])
    difference = np.interp(samples - 0.5 * period, time, data["v(in_a)"] - data["v(in_b)"])
    rising = np.nonzero(~decisions[:-1] & decisions[1:])[0]
    if len(rising) != 1 or decisions[0] or not decisions[-1]:
        raise BenchError(f"the comparator's decisions did not turn once from low to high: "
                         f"{''.join('1' if d else '0' for d in decisions)}")
    index = rising[0]
    return float(0.5 * (difference[index] + difference[index + 1]))


def fit(folder, header, netlist):
    front = [f".include {header}", f".include {netlist}", _top_level(),
             f".include {ROOT / 'benches/include/supply.inc'}",
             f".include {ROOT / 'benches/include/pins_idle.inc'}"]
    text = _ngspice(folder, _deck(folder, "transistors.sp", "transistors.sp", front))

    parameters = {
        "level_v": _printed(text, "fit_level_v"),
        "offset_a_v": _printed(text, "fit_offset_a_v"),
        "offset_b_v": _printed(text, "fit_offset_b_v"),
        "dac_low_v": _printed(text, "fit_dac_low_v"),
        "dac_high_v": _printed(text, "fit_dac_high_v"),
    }
    common = _printed(text, "fit_common_v")

    frequency, response = _response(folder / "ac_1n.txt", LIGHT)
    pixel = fit_pixel(frequency, response)
    frequency, response = _response(folder / "ac_100p.txt", LOW_LIGHT)
    low_light = fit_pixel(frequency, response)
    parameters.update(
        gain_transient_v=pixel["gain_transient_v"],
        gain_dc_v=pixel["gain_dc_v"],
        f_hp_hz=pixel["f_hp_hz"],
        f0_hz=pixel["f0_hz"],
        f0_exponent=power_exponent(LOW_LIGHT, low_light["f0_hz"], LIGHT, pixel["f0_hz"]),
        q=pixel["q"],
        q_exponent=power_exponent(LOW_LIGHT, low_light["q"], LIGHT, pixel["q"]))
    dc_slope = slope_per_efold(*_points(text))

    front = [f".include {header}", f".include {netlist}",
             f".include {ROOT / 'benches/include/supply.inc'}"]
    _ngspice(folder, _deck(folder, "comparator.sp", "comparator.sp", front,
                           f".param common={common:.9g}"))
    # The model decides high when in_a + comparator_offset_v > in_b, so its offset is minus the trip
    parameters["comparator_offset_v"] = -_trip(folder / "comparator.txt")

    checks = {"fit_f0_100p_hz": low_light["f0_hz"], "fit_q_100p": low_light["q"],
              "fit_dc_slope_v": dc_slope}
    return parameters, checks


def model_step(folder, parameters_file):
    """The model's +10% step, through Icarus, as time and out_a."""
    binary = folder / "model_step.vvp"
    sources = [ROOT / "model" / "rodeye_pair_model.sv", BENCH / "step_tb.sv"]
    for source in sources:
        if not source.is_file():
            raise BenchError(f"missing {source}")
    log = folder / "model_step.log"
    with open(log, "w") as output:
        compiled = subprocess.run(["iverilog", "-g2012", "-o", str(binary), *map(str, sources)],
                                  stdout=output, stderr=subprocess.STDOUT)
        if compiled.returncode != 0:
            raise BenchError(f"iverilog failed; see {log}")
        wave = folder / "model_step.txt"
        done = subprocess.run(["vvp", "-n", str(binary), f"+model_params={parameters_file}",
                               f"+wave={wave}"], cwd=folder, stdout=output,
                              stderr=subprocess.STDOUT, timeout=600)
    text = log.read_text(errors="replace")
    if done.returncode != 0 or re.search(r"fatal|error", text, re.I):
        raise BenchError(f"the model's step run failed; see {log}")
    data = np.loadtxt(wave, ndmin=2)
    if data.shape[1] != 2 or len(data) < 100:
        raise BenchError(f"{wave} does not hold time and out_a")
    return data[:, 0], data[:, 1]


def main():
    try:
        folder, header, netlist = _environment()
        parameters, checks = fit(folder, header, netlist)
        parameters_file = folder / "model.params"
        write_parameters(parameters_file, parameters)

        data = waves.read_wrdata(folder / "step.txt", names=("v(out_a)",))
        model_time, model_wave = model_step(folder, parameters_file)
        error = step_error_pct(waves.scale(data), data["v(out_a)"], model_time, model_wave,
                               STEP_AT, STEP_END)
    except (BenchError, ValueError, OSError, subprocess.TimeoutExpired) as problem:
        print(f"model bench: {problem}", file=sys.stderr)
        return 1

    for name in NAMES:
        print(f"{name} = {parameters[name]:.6g}")
    for name, value in checks.items():
        print(f"{name} = {value:.6g}")
    print(f"step_error_pct = {error:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
