import os
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest
from scipy.optimize import brentq

from rodeye.__main__ import main
from rodeye.loop import NoCrossover, gain_at, phase_margin, tian_loop_gain
from rodeye.waves import read_wrdata
from test_waves import CASES, load_make_cases


def test_two_pole_loop():
    dc_gain, first, second = 1e3, 1e3, 1e6
    frequency = np.logspace(0, 9, 901)
    loop_gain = dc_gain / ((1 + 1j * frequency / first)
                           * (1 + 1j * frequency / second))

    # |T| = 1 is a quadratic in f squared
    a = 1 / (first * second) ** 2
    b = 1 / first ** 2 + 1 / second ** 2
    c = 1 - dc_gain ** 2
    crossover = np.sqrt((-b + np.sqrt(b * b - 4 * a * c)) / (2 * a))
    expected = 180 - np.degrees(np.arctan(crossover / first)
                                + np.arctan(crossover / second))

    margin = phase_margin(frequency, loop_gain)
    assert margin.phase_margin_deg == pytest.approx(expected, abs=0.05)
    assert margin.crossover_hz == pytest.approx(crossover, rel=2e-3)


def test_unstable_loop_unwraps():
    frequency = np.logspace(0, 6, 601)
    loop_gain = 100 / (1 + 1j * frequency / 1e3) ** 3
    x = np.sqrt(100 ** (2 / 3) - 1)
    expected = 180 - 3 * np.degrees(np.arctan(x))
    assert expected < 0
    assert phase_margin(frequency, loop_gain).phase_margin_deg == \
        pytest.approx(expected, abs=0.05)


@pytest.mark.parametrize("phases, expected", [((-120, -150), 60),
                                              ((-150, -120), 30)])
def test_first_crossing_is_taken(phases, expected):
    log_f = np.linspace(0, 6, 601)
    # |T| falls through 1 at 1 kHz, rises at 10 kHz and falls at 100 kHz
    log_magnitude = np.interp(log_f, [0, 3, 3.5, 4, 5, 6],
                              [1, 0, -0.5, 0, -1, -2])
    log_magnitude[(log_f > 3.9) & (log_f < 4.5)] = 0.5
    phase = np.where(log_f < 3.7, phases[0], phases[1])
    loop_gain = 10 ** log_magnitude * np.exp(1j * np.radians(phase))
    margin = phase_margin(10 ** log_f, loop_gain)
    assert margin.phase_margin_deg == pytest.approx(expected, abs=1e-9)
    assert margin.crossover_hz == pytest.approx(1e3, rel=1e-6)


def test_refuses_loops_without_crossing():
    frequency = np.logspace(0, 6, 61)
    with pytest.raises(NoCrossover, match="0.354 at 1 Hz"):
        phase_margin(frequency, 0.5 / (1 + 1j * frequency))
    with pytest.raises(NoCrossover, match="never falls below 1"):
        phase_margin(frequency, 1e9 / (1 + 1j * frequency))
    loop_gain = 1e3 / (1 + 1j * frequency)
    loop_gain[3] = np.nan
    with pytest.raises(ValueError, match="NaN"):
        phase_margin(frequency, loop_gain)


def test_gain_at():
    frequency = np.logspace(0, 4, 41)
    loop_gain = -5 / (1 + 1j * frequency / 100)
    assert gain_at(frequency, loop_gain, 10) == \
        pytest.approx(5 / np.sqrt(1.01), rel=1e-6)
    assert gain_at(frequency, loop_gain, 300) == \
        pytest.approx(5 / np.sqrt(10), rel=1e-2)
    with pytest.raises(ValueError, match="outside the data"):
        gain_at(frequency, loop_gain, 0.5)


def receptor_loop(make_cases, name):
    frequency = np.logspace(-2, 7, 181)
    amplifier = make_cases.receptor_amplifier(
        make_cases.RECEPTOR_BAND_GAINS[name])
    return frequency, make_cases.loop_gain(frequency, amplifier)


def analytic_receptor(make_cases, name):
    """In-band gain at 10 Hz, and the margin at the crossover above it."""
    amplifier = make_cases.receptor_amplifier(
        make_cases.RECEPTOR_BAND_GAINS[name])
    loop_gain = lambda f: make_cases.loop_gain(f, amplifier)
    crossover = brentq(lambda f: abs(loop_gain(f)) - 1, 10, 1e6, xtol=1e-6)
    margin = 180 + np.degrees(np.angle(loop_gain(crossover)))
    return abs(loop_gain(10.0)), margin, crossover


def test_crossover_is_sought_above_the_band():
    make_cases = load_make_cases()
    frequency, loop_gain = receptor_loop(make_cases, "bright")
    gain, expected, crossover = analytic_receptor(make_cases, "bright")
    assert gain == pytest.approx(8.0, rel=0.01)
    margin = phase_margin(frequency, loop_gain, above_hz=10)
    assert margin.phase_margin_deg == pytest.approx(expected, abs=0.1)
    assert margin.crossover_hz == pytest.approx(crossover, rel=5e-3)

    # the dim loop crosses 1 below its band, through the adaptation pole
    frequency, loop_gain = receptor_loop(make_cases, "dim")
    assert phase_margin(frequency, loop_gain).crossover_hz < 1
    with pytest.raises(NoCrossover, match="0.602 at 10 Hz"):
        phase_margin(frequency, loop_gain, above_hz=10)


def analytic_margin(make_cases):
    crossover = brentq(lambda f: abs(make_cases.loop_gain(f)) - 1, 1e3, 1e7,
                       xtol=1e-6)
    return 180 + np.degrees(np.angle(make_cases.loop_gain(crossover)))


def test_tian_recovers_the_loop_gain():
    make_cases = load_make_cases()
    voltage_run = read_wrdata(CASES / "tian_v.txt")
    current_run = read_wrdata(CASES / "tian_i.txt")
    frequency = voltage_run["frequency"]
    loop_gain = tian_loop_gain(voltage_run["v(x)"], current_run["i(vi)"])
    assert np.allclose(loop_gain, make_cases.loop_gain(frequency), rtol=1e-6)

    expected = analytic_margin(make_cases)
    assert phase_margin(frequency, loop_gain).phase_margin_deg == \
        pytest.approx(expected, abs=0.05)

    # Either injection alone is off because of the finite impedances. The
    # current loop gain stays above 1 since Cx outweighs the load capacitance.
    voltage_only = -voltage_run["v(x)"] / voltage_run["v(y)"]
    assert phase_margin(frequency, voltage_only).phase_margin_deg > \
        expected + 5
    current_only = (1 - current_run["i(vi)"]) / current_run["i(vi)"]
    with pytest.raises(ValueError, match="never falls below 1"):
        phase_margin(frequency, current_only)


def printed(output):
    """Figures as {name: [values]}, and the plain lines."""
    figures, plain = {}, []
    for line in output.splitlines():
        if " = " in line:
            name, value = line.split(" = ")
            figures.setdefault(name, []).append(float(value))
        else:
            plain.append(line)
    return figures, plain


def test_command_line(capsys):
    expected = analytic_margin(load_make_cases())
    assert main(["margin", "--tian", str(CASES / "tian_v.txt"),
                 str(CASES / "tian_i.txt"), "--name", "fb"]) == 0
    assert main(["margin", str(CASES / "loop_t.txt")]) == 0
    figures, plain = printed(capsys.readouterr().out)
    assert set(figures) == {"fb_pm_deg", "fb_fc_hz", "loop_pm_deg",
                            "loop_fc_hz"}
    assert figures["fb_pm_deg"] == [pytest.approx(expected, abs=0.05)]
    assert figures["loop_pm_deg"] == [pytest.approx(expected, abs=0.05)]
    assert plain[0].startswith("fb at tian_v.txt: crossover")


def receptor_arguments(*names):
    arguments = ["margin", "--name", "receptor", "--x", "x", "--probe", "vi",
                 "--band", "10"]
    for name in names:
        arguments += ["--tian", str(CASES / f"receptor_{name}_v.txt"),
                      str(CASES / f"receptor_{name}_i.txt"), "--label", name]
    return arguments


@pytest.mark.parametrize("names", [("mid", "bright"), ("bright", "mid")])
def test_receptor_margins_and_lowest_gain(capsys, names):
    make_cases = load_make_cases()
    assert main(receptor_arguments(*names)) == 0
    figures, plain = printed(capsys.readouterr().out)
    expected = [analytic_receptor(make_cases, name) for name in names]
    assert figures["receptor_pm_deg"] == \
        [pytest.approx(margin, abs=0.1) for _, margin, _ in expected]
    assert figures["receptor_fc_hz"] == \
        [pytest.approx(crossover, rel=5e-3) for _, _, crossover in expected]
    assert figures["receptor_gain"] == [pytest.approx(2.5, rel=0.01)]
    assert [line.split(":")[0] for line in plain] == \
        [f"receptor at {name}" for name in names]


@pytest.mark.parametrize("names", [("dim", "bright"), ("bright", "dim")])
def test_receptor_without_crossover(capsys, names):
    assert main(receptor_arguments(*names)) == 0
    figures, plain = printed(capsys.readouterr().out)
    assert set(figures) == {"receptor_gain"}
    assert figures["receptor_gain"] == [pytest.approx(0.6, rel=0.01)]
    assert "receptor at dim: loop gain 0.602 at 10 Hz, so no crossover" in plain
    assert plain[-1] == ("receptor margins not printed, since the loop has "
                         "no crossover at dim")


def test_loop_below_one_prints_no_margin(capsys):
    assert main(["margin", str(CASES / "ac_band.txt"), "--loop", "out"]) == 0
    figures, plain = printed(capsys.readouterr().out)
    assert figures == {}
    assert plain == [
        "loop at ac_band.txt: no crossover, since |T| is 0.627 at 0.01 Hz, "
        "not above 1",
        "loop margins not printed, since the loop has no crossover at "
        "ac_band.txt"]


@pytest.mark.parametrize("arguments", [
    ["margin"],
    ["margin", str(CASES / "loop_t.txt"), "--tian", str(CASES / "tian_v.txt"),
     str(CASES / "tian_i.txt")],
    ["margin", "--tian", str(CASES / "tian_v.txt"), str(CASES / "absent.txt")],
    ["margin", "--tian", str(CASES / "tian_v.txt"),
     str(CASES / "garbled.txt")],
    ["margin", "--tian", str(CASES / "tian_v.txt"), str(CASES / "tian_i.txt"),
     "--band", "1e9"],
    ["margin", "--tian", str(CASES / "tian_v.txt"), str(CASES / "tian_i.txt"),
     "--label", "a", "--label", "b"],
    ["margin", str(CASES / "loop_t.txt"), "--name", "loop gain"],
])
def test_command_line_failures(capsys, arguments):
    assert main(arguments) == 1
    output = capsys.readouterr()
    assert output.out == "" and output.err.startswith("rodeye: error:")


@pytest.mark.skipif(shutil.which("ngspice") is None, reason="no ngspice")
def test_tian_on_ngspice(tmp_path):
    deck = tmp_path / "tian_probe.cir"
    deck.write_text((CASES / "tian_probe.cir").read_text())
    subprocess.run(["ngspice", "-b", deck.name], cwd=tmp_path, check=True,
                   capture_output=True, timeout=60)
    voltage_run = read_wrdata(tmp_path / "vprobe.txt")
    current_run = read_wrdata(tmp_path / "iprobe.txt")
    assert list(voltage_run) == ["frequency", "v(x)", "v(y)", "v(inr)"]
    assert np.iscomplexobj(current_run["i(vi)"])

    # the copy gives T directly as minus its returned voltage
    loop_gain = tian_loop_gain(voltage_run["v(x)"], current_run["i(vi)"])
    direct = -voltage_run["v(inr)"]
    usable = np.abs(direct) > 1e-3
    assert np.allclose(loop_gain[usable], direct[usable], rtol=1e-4)


ROOT = CASES.parent.parent


def loop_run(folder, lights):
    """A loop bench's run folder, each light's tables from the named case."""
    for light, name in lights.items():
        for side in ("v", "i"):
            shutil.copy(CASES / f"loop_receptor_{name}_{side}.txt",
                        folder / f"receptor_{side}_{light}")
    for side in ("v", "i"):
        shutil.copy(CASES / f"loop_buffer_{side}.txt",
                    folder / f"buffer_{side}.txt")


def loop_margins(folder):
    path = f"{Path(sys.executable).parent}{os.pathsep}{os.environ['PATH']}"
    return subprocess.run(["sh", "benches/loop_margins.sh"], cwd=ROOT,
                          env={**os.environ, "SIGNOFF_DIR": str(folder),
                               "PATH": path},
                          capture_output=True, text=True, timeout=120)


RANGE = ("30p", "100p", "300p", "1.1n", "3n", "10n")


def test_loop_margins_over_the_range(tmp_path):
    make_cases = load_make_cases()
    names = ["mid", "bright", "bright", "mid", "bright", "bright"]
    loop_run(tmp_path, dict(zip(RANGE, names)))
    result = loop_margins(tmp_path)
    assert result.returncode == 0, result.stderr
    figures, _ = printed(result.stdout)

    margins = [analytic_receptor(make_cases, name)[1] for name in names]
    assert figures["range_pm_deg"] == \
        [pytest.approx(margin, abs=0.1) for margin in margins]
    assert figures["receptor_pm_deg"] == \
        [pytest.approx(margin, abs=0.1) for margin in margins[1:4]]
    assert figures["range_gain"] == [pytest.approx(2.5, rel=0.01)]
    assert figures["receptor_gain"] == [pytest.approx(2.5, rel=0.01)]
    assert figures["buffer_pm_deg"] == \
        [pytest.approx(analytic_margin(make_cases), abs=0.05)]


@pytest.mark.parametrize("dim", ["30p", "10n"])
def test_loop_margins_withhold_only_the_range(tmp_path, dim):
    make_cases = load_make_cases()
    lights = dict.fromkeys(RANGE, "bright")
    lights["1.1n"] = "mid"
    lights[dim] = "dim"
    loop_run(tmp_path, lights)
    result = loop_margins(tmp_path)
    assert result.returncode == 0, result.stderr
    figures, plain = printed(result.stdout)

    assert set(figures) == {"receptor_pm_deg", "receptor_fc_hz",
                            "receptor_gain", "range_gain", "buffer_pm_deg",
                            "buffer_fc_hz"}
    bright = analytic_receptor(make_cases, "bright")[1]
    mid = analytic_receptor(make_cases, "mid")[1]
    assert figures["receptor_pm_deg"] == [pytest.approx(bright, abs=0.1),
                                          pytest.approx(bright, abs=0.1),
                                          pytest.approx(mid, abs=0.1)]
    assert figures["receptor_gain"] == [pytest.approx(2.5, rel=0.01)]
    assert figures["range_gain"] == [pytest.approx(0.6, rel=0.01)]
    assert ("range margins not printed, since the loop has no crossover at "
            f"{dim}") in plain


@pytest.mark.parametrize("spoil", ["missing", "garbled"])
def test_loop_margins_fail_on_a_bad_table(tmp_path, spoil):
    loop_run(tmp_path, dict.fromkeys(RANGE, "bright"))
    table = tmp_path / "receptor_i_3n"
    if spoil == "missing":
        table.unlink()
    else:
        shutil.copy(CASES / "garbled.txt", table)
    result = loop_margins(tmp_path)
    assert result.returncode != 0
    assert "rodeye: error:" in result.stderr
