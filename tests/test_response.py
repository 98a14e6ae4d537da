import numpy as np
import pytest
from scipy.optimize import brentq

from rodeye.__main__ import main
from rodeye.response import lower_3db, reference_gain_db, upper_3db
from test_waves import CASES, load_make_cases


def test_single_pole_low_pass():
    pole = 1e3
    frequency = np.logspace(1, 6, 101)
    response = 1 / (1 + 1j * frequency / pole)
    reference = 10.0
    expected = pole * np.sqrt(1 + 2 * (reference / pole) ** 2)
    assert upper_3db(frequency, response, reference) == \
        pytest.approx(expected, rel=5e-3)
    assert reference_gain_db(frequency, response, reference) == \
        pytest.approx(0.0, abs=1e-3)


def test_pole_zero_high_pass():
    pole = 2.0
    zero = pole / 8
    frequency = np.logspace(-3, 3, 121)
    response = (frequency * 1j + zero) / (frequency * 1j + pole)
    reference = 200.0
    gain = abs((reference * 1j + zero) / (reference * 1j + pole))
    expected = np.sqrt((gain ** 2 * pole ** 2 / 2 - zero ** 2)
                       / (1 - gain ** 2 / 2))
    corner = lower_3db(frequency, np.abs(response), reference)
    assert corner == pytest.approx(expected, rel=5e-3)
    assert corner == pytest.approx(pole, rel=0.03)


def notches(first_depth, second_depth, upward):
    """Flat 0 dB with two triangular dips, linear in log f, 0.2 decade wide."""
    log_f = np.round(np.arange(-2, 4.0001, 0.01), 2)
    centres = (1.0, 2.0) if upward else (0.0, -1.0)
    gain = np.zeros_like(log_f)
    for centre, depth in zip(centres, (first_depth, second_depth)):
        gain -= depth * np.clip(1 - np.abs(log_f - centre) / 0.2, 0, None)
    return 10 ** log_f, 10 ** (gain / 20), centres[0]


@pytest.mark.parametrize("depths", [(6.0, 12.0), (12.0, 6.0)])
def test_first_crossing_is_taken(depths):
    reference = 10 ** 0.5
    edge = 0.2 * (1 - 10 * np.log10(2) / depths[0])

    frequency, response, centre = notches(*depths, upward=True)
    assert upper_3db(frequency, response, reference) == \
        pytest.approx(10 ** (centre - edge), rel=1e-6)

    frequency, response, centre = notches(*depths, upward=False)
    assert lower_3db(frequency, response, reference) == \
        pytest.approx(10 ** (centre + edge), rel=1e-6)


def test_no_crossing():
    frequency = np.logspace(0, 3, 31)
    flat = np.ones_like(frequency)
    with pytest.raises(ValueError, match="never falls 3 dB"):
        upper_3db(frequency, flat, 10.0)
    with pytest.raises(ValueError, match="never falls 3 dB"):
        lower_3db(frequency, flat, 10.0)
    with pytest.raises(ValueError, match="outside the data"):
        upper_3db(frequency, flat, 1e4)
    broken = flat.copy()
    broken[5] = np.nan
    with pytest.raises(ValueError, match="NaN"):
        upper_3db(frequency, broken, 10.0)


@pytest.mark.parametrize("command, name, upward", [
    ("corner", "corner_hz", False), ("f3db", "f3db_hz", True)])
def test_command_line(capsys, command, name, upward):
    make_cases = load_make_cases()
    reference = 20.0
    target = abs(make_cases.band_pass(reference)) / np.sqrt(2)
    bracket = (reference, 1e5) if upward else (1e-2, reference)
    expected = brentq(lambda f: abs(make_cases.band_pass(f)) - target,
                      *bracket, xtol=1e-9)
    assert main([command, str(CASES / "ac_band.txt"), "--node", "out",
                 "--ref", str(reference)]) == 0
    printed, value = capsys.readouterr().out.split(" = ")
    assert printed == name
    assert float(value) == pytest.approx(expected, rel=1e-2)


def test_command_line_names_the_figure(capsys):
    assert main(["corner", str(CASES / "ac_band.txt"), "--node", "out",
                 "--ref", "20", "--name", "corner_100p"]) == 0
    assert main(["corner", str(CASES / "ac_band.txt"), "--node", "out",
                 "--ref", "20"]) == 0
    first, second = capsys.readouterr().out.splitlines()
    assert first.startswith("corner_100p_hz = ")
    assert first.split(" = ")[1] == second.split(" = ")[1]
    assert main(["corner", str(CASES / "ac_band.txt"), "--node", "out",
                 "--ref", "20", "--name", "100p"]) == 1


def test_command_line_failure(capsys):
    assert main(["f3db", str(CASES / "ac_band.txt"), "--node", "missing",
                 "--ref", "20"]) == 1
    output = capsys.readouterr()
    assert output.out == "" and "no column" in output.err
