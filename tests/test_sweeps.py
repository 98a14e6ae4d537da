import math
import sys
from pathlib import Path

import numpy as np
import pytest

from rodeye.model_params import NAMES, read_parameters, write_parameters

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches" / "sweeps"))
from phase_sweep import small_signal_phase  # noqa: E402
from yield_sweep import histogram, offset_sigma  # noqa: E402

CASES = Path(__file__).parent / "cases"

TYPICAL = dict(gain_transient_v=0.258, gain_dc_v=0.0382, level_v=0.381, f_hp_hz=0.0525,
               f0_hz=2505.0, f0_exponent=0.338, q=0.536, q_exponent=-0.316, offset_a_v=-5e-4,
               offset_b_v=-5e-4, dac_low_v=-0.0236, dac_high_v=0.0252, comparator_offset_v=0.0)


def test_parameters_round_trip(tmp_path):
    path = tmp_path / "model.params"
    write_parameters(path, TYPICAL)
    assert read_parameters(path) == pytest.approx(TYPICAL, rel=1e-8)


def test_parameters_write_needs_every_name(tmp_path):
    partial = dict(TYPICAL)
    del partial["q"]
    with pytest.raises(ValueError):
        write_parameters(tmp_path / "model.params", partial)


@pytest.mark.parametrize("spoil", ["missing", "twice", "unknown", "garbled", "extra field"])
def test_parameters_reject_bad_files(tmp_path, spoil):
    lines = [f"{name} {TYPICAL[name]}" for name in NAMES]
    if spoil == "missing":
        lines.pop(NAMES.index("q_exponent"))
    elif spoil == "twice":
        lines.append(lines[0])
    elif spoil == "unknown":
        lines.append("gain_expansion_per_v 0.7")
    elif spoil == "garbled":
        lines[NAMES.index("gain_dc_v")] = "gain_dc_v 0.03x"
    elif spoil == "extra field":
        lines[NAMES.index("f0_hz")] = "f0_hz 2505 Hz"
    path = tmp_path / "model.params"
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(ValueError):
        read_parameters(path)


def low_pass_lag(f0, q, frequency):
    ratio = frequency / f0
    return math.degrees(math.atan2(ratio / q, 1 - ratio ** 2))


@pytest.mark.parametrize("current", [100e-12, 1e-9, 10e-9])
def test_small_signal_phase_known_answer(current):
    # At 300 Hz the adaptation's lead is below 0.01 degrees, so the low-pass sets the phase
    f0 = 2505.0 * (current / 1e-9) ** 0.338
    q = 0.536 * (current / 1e-9) ** -0.316
    assert small_signal_phase(TYPICAL, current, 300.0) == pytest.approx(
        -low_pass_lag(f0, q, 300.0), abs=0.02)


def test_brighter_pixel_lags_less():
    # Pixel B 20% brighter has the higher f0 and the lower q, and lags a little less
    dim = small_signal_phase(TYPICAL, 1e-9, 300.0)
    bright = small_signal_phase(TYPICAL, 1.2e-9, 300.0)
    expected = low_pass_lag(2505.0, 0.536, 300.0) - low_pass_lag(
        2505.0 * 1.2 ** 0.338, 0.536 * 1.2 ** -0.316, 300.0)
    assert bright - dim == pytest.approx(expected, abs=0.005)
    assert bright > dim


def test_offset_sigma_reads_only_the_untrimmed_rows():
    sigma, count = offset_sigma(CASES / "offset_values.csv")
    assert count == 12
    assert sigma == pytest.approx(1e-3 * math.sqrt(12 / 11), rel=1e-9)


def test_offset_sigma_needs_ten_samples(tmp_path):
    path = tmp_path / "values.csv"
    lines = (CASES / "offset_values.csv").read_text().splitlines()
    path.write_text("\n".join(lines[:8]) + "\n")
    with pytest.raises(ValueError):
        offset_sigma(path)
    with pytest.raises(FileNotFoundError):
        offset_sigma(tmp_path / "absent.csv")


def test_histogram_counts_each_side_of_the_limit():
    magnitudes = np.array([0.1, 0.3, 0.3, 1.99, 2.0, 2.01, 5.0])
    rows = dict(histogram(magnitudes))
    assert rows["0.00 to 0.25"] == 1
    assert rows["0.25 to 0.50"] == 2
    assert rows["1.75 to 2.00"] == 2
    assert rows["above 2.00"] == 2
    assert sum(rows.values()) == len(magnitudes)
