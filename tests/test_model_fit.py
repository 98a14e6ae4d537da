import math
import subprocess
from pathlib import Path

import numpy as np
import pytest
from scipy import signal

from rodeye.model_fit import (fit_band, fit_pixel, pixel_response, power_exponent,
                              slope_per_efold, step_error_pct)
from rodeye.model_params import NAMES, write_parameters

ROOT = Path(__file__).resolve().parents[1]

TRUE = dict(gain_transient=0.21, gain_dc=0.012, f_hp=0.3, f0=900.0, q=0.62)
FREQUENCY = np.logspace(-3, 6, 181)


def test_pixel_fit_recovers_parameters():
    response = pixel_response(FREQUENCY, **TRUE)
    fit = fit_pixel(FREQUENCY, response)
    assert fit["gain_transient_v"] == pytest.approx(TRUE["gain_transient"], rel=1e-3)
    assert fit["gain_dc_v"] == pytest.approx(TRUE["gain_dc"], rel=1e-3)
    assert fit["f_hp_hz"] == pytest.approx(TRUE["f_hp"], rel=1e-3)
    assert fit["f0_hz"] == pytest.approx(TRUE["f0"], rel=1e-3)
    assert fit["q"] == pytest.approx(TRUE["q"], rel=1e-3)


def test_pixel_fit_follows_a_doubled_gain():
    response = 2 * pixel_response(FREQUENCY, **TRUE)
    fit = fit_pixel(FREQUENCY, response)
    assert fit["gain_transient_v"] == pytest.approx(2 * TRUE["gain_transient"], rel=1e-3)
    assert fit["gain_dc_v"] == pytest.approx(2 * TRUE["gain_dc"], rel=1e-3)


def test_pixel_fit_sees_the_sign_of_the_phase():
    # An inverting stage has the same magnitude, and the fit must refuse it
    with pytest.raises(ValueError):
        fit_pixel(FREQUENCY, -pixel_response(FREQUENCY, **TRUE))


def test_fit_band_ends_past_the_phase_limit():
    # The low-pass alone reaches -135 degrees where r^2 - r / q - 1 = 0 with r = f / f0
    band = fit_band(FREQUENCY, pixel_response(FREQUENCY, **TRUE))
    inverse_q = 1 / TRUE["q"]
    crossing = TRUE["f0"] * (inverse_q + math.sqrt(inverse_q ** 2 + 4)) / 2
    kept = FREQUENCY[band]
    assert kept[0] == FREQUENCY[0]
    assert kept[-2] < crossing < kept[-1]
    assert np.count_nonzero(band) == np.count_nonzero(FREQUENCY < crossing) + 1


def test_pixel_fit_ignores_the_response_beyond_the_band():
    response = pixel_response(FREQUENCY, **TRUE)
    beyond = ~fit_band(FREQUENCY, response)
    response[beyond] *= np.exp(-2j * np.pi * FREQUENCY[beyond] * 1e-4)
    fit = fit_pixel(FREQUENCY, response)
    assert fit["gain_transient_v"] == pytest.approx(TRUE["gain_transient"], rel=1e-3)
    assert fit["f0_hz"] == pytest.approx(TRUE["f0"], rel=1e-3)
    assert fit["q"] == pytest.approx(TRUE["q"], rel=1e-3)


def test_pixel_fit_keeps_the_gain_under_a_third_pole():
    # A pole at three times f0 takes the phase past -180 degrees, as the receptor's does
    s = 2j * np.pi * FREQUENCY
    response = pixel_response(FREQUENCY, **TRUE) / (1 + s / (2 * np.pi * 3 * TRUE["f0"]))
    fit = fit_pixel(FREQUENCY, response)
    assert fit["gain_transient_v"] == pytest.approx(TRUE["gain_transient"], rel=2e-3)
    assert fit["gain_dc_v"] == pytest.approx(TRUE["gain_dc"], rel=2e-3)
    assert fit["f0_hz"] < TRUE["f0"]


@pytest.mark.parametrize("spoil", ["magnitude only", "nan", "short", "no adaptation", "backwards",
                                   "no low-pass"])
def test_pixel_fit_rejects_bad_input(spoil):
    frequency = FREQUENCY.copy()
    response = pixel_response(frequency, **TRUE)
    if spoil == "magnitude only":
        response = np.abs(response)
    elif spoil == "nan":
        response[40] = np.nan
    elif spoil == "short":
        frequency, response = frequency[:5], response[:5]
    elif spoil == "no adaptation":
        response = pixel_response(frequency, 0.2, 0.2, 0.3, 900.0, 0.6)
    elif spoil == "backwards":
        frequency = frequency[::-1]
    elif spoil == "no low-pass":
        response = pixel_response(frequency, 0.21, 0.012, 0.3, 1e9, 0.62)
    with pytest.raises(ValueError):
        fit_pixel(frequency, response)


def test_slope_per_efold():
    currents = np.array([0.5e-9, 1e-9, 2e-9])
    voltages = 0.3 + 0.025 * np.log(currents / 1e-9)
    assert slope_per_efold(currents, voltages) == pytest.approx(0.025, rel=1e-9)
    assert slope_per_efold(currents, voltages[::-1]) == pytest.approx(-0.025, rel=1e-9)
    with pytest.raises(ValueError):
        slope_per_efold([1e-9, 1e-9], [0.3, 0.31])
    with pytest.raises(ValueError):
        slope_per_efold([1e-9, -1e-9], [0.3, 0.31])
    with pytest.raises(ValueError):
        slope_per_efold([1e-9], [0.3])


def step(time, size, decay, base):
    response = size * (1 - np.exp(-(time - 5e-3) / 1e-3)) * np.exp(-(time - 5e-3) / decay)
    return base + np.where(time >= 5e-3, response, 0.0)


def test_step_error_known_answer_in_both_orders():
    time = np.linspace(0, 60e-3, 6001)
    small = step(time, 0.020, 1.0, 0.40)
    large = step(time, 0.022, 1.0, 0.35)
    peak = np.max(small - 0.40)
    assert step_error_pct(time, small, time, large, 5e-3, 60e-3) == pytest.approx(10.0, rel=1e-6)
    assert step_error_pct(time, large, time, small, 5e-3, 60e-3) == \
        pytest.approx(100 * 0.1 * peak / (1.1 * peak), rel=1e-6)


def test_step_error_interpolates_other_time_points():
    time = np.linspace(0, 60e-3, 6001)
    coarse = np.linspace(0, 60e-3, 1201)
    reference = step(time, 0.020, 1.0, 0.40)
    same = step(coarse, 0.020, 1.0, 0.40)
    assert step_error_pct(time, reference, coarse, same, 5e-3, 60e-3) < 0.5


@pytest.mark.parametrize("spoil", ["short", "nan", "flat", "backwards"])
def test_step_error_rejects_bad_input(spoil):
    time = np.linspace(0, 60e-3, 601)
    wave = step(time, 0.020, 1.0, 0.40)
    other = wave.copy()
    if spoil == "short":
        time_other = time[:300]
        other = other[:300]
    else:
        time_other = time.copy()
    if spoil == "nan":
        other[100] = np.nan
    if spoil == "flat":
        wave = np.full_like(wave, 0.4)
    if spoil == "backwards":
        time_other = time_other[::-1]
    with pytest.raises(ValueError):
        step_error_pct(time, wave, time_other, other, 5e-3, 60e-3)


def test_power_exponent_known_answer_in_both_orders():
    assert power_exponent(100e-12, 988.0, 1e-9, 988.0 * 10 ** 0.43) == pytest.approx(0.43)
    assert power_exponent(1e-9, 988.0 * 10 ** 0.43, 100e-12, 988.0) == pytest.approx(0.43)
    assert power_exponent(100e-12, 2000.0, 1e-9, 1000.0) == pytest.approx(-np.log10(2))
    with pytest.raises(ValueError):
        power_exponent(1e-9, 988.0, 1e-9, 2000.0)
    with pytest.raises(ValueError):
        power_exponent(1e-9, -988.0, 2e-9, 2000.0)


# The Icarus model itself

TYPICAL = dict(gain_transient_v=0.258, gain_dc_v=0.0382, level_v=0.381, f_hp_hz=0.0525,
               f0_hz=2505.0, f0_exponent=0.338, q=0.536, q_exponent=-0.316, offset_a_v=-5e-4,
               offset_b_v=-5e-4, dac_low_v=-0.0236, dac_high_v=0.0252, comparator_offset_v=0.0)

STEP_BENCH = """`timescale 1ns/1ps
module step_bench;
  real photocurrent_a = 1e-9;
  real photocurrent_b = 100e-12;
  real out_a;
  real out_b;
  logic cmp_out;
  integer file;
  rodeye_pair_model pair (.photocurrent_a(photocurrent_a), .photocurrent_b(photocurrent_b),
                          .trim(5'd15), .half(1'b0), .swap(1'b0), .cmp_clk(1'b0),
                          .out_a(out_a), .out_b(out_b), .cmp_out(cmp_out));
  initial begin
    file = $fopen("step.txt", "w");
    #1ms;
    photocurrent_a = 1.1e-9;
    photocurrent_b = 110e-12;
    #1ns;
    for (int count = 0; count <= 300; count++) begin
      $fdisplay(file, "%.9e %.12e %.12e", count * 10e-6, out_a, out_b);
      #10us;
    end
    $fclose(file);
    $finish;
  end
endmodule
"""


@pytest.fixture(scope="module")
def step_binary(tmp_path_factory):
    folder = tmp_path_factory.mktemp("model")
    (folder / "step_bench.sv").write_text(STEP_BENCH)
    binary = folder / "step_bench.vvp"
    subprocess.run(["iverilog", "-g2012", "-s", "step_bench", "-o", str(binary),
                    str(ROOT / "model" / "rodeye_pair_model.sv"), str(folder / "step_bench.sv")],
                   check=True)
    return binary


def run_model(binary, folder, parameters, lines=None):
    path = folder / "model.params"
    write_parameters(path, parameters)
    if lines is not None:
        path.write_text("\n".join(lines) + "\n")
    return subprocess.run(["vvp", "-n", str(binary), f"+model_params={path}"], cwd=folder,
                          capture_output=True, text=True)


def exact_step(parameters, current, time):
    """Response of H(s) at the given light to a step of ln(1.1) e-folds."""
    ratio = current / 1e-9
    natural = 2 * np.pi * parameters["f0_hz"] * ratio ** parameters["f0_exponent"]
    q = parameters["q"] * ratio ** parameters["q_exponent"]
    pole = 2 * np.pi * parameters["f_hp_hz"]
    numerator = np.polymul([parameters["gain_transient_v"], pole * parameters["gain_dc_v"]],
                           [natural ** 2])
    denominator = np.polymul([1, pole], [1, natural / q, natural ** 2])
    _, response = signal.step((numerator, denominator), T=time)
    return math.log(1.1) * response


def test_model_step_follows_its_equations_at_two_lights(step_binary, tmp_path):
    done = run_model(step_binary, tmp_path, TYPICAL)
    assert done.returncode == 0, done.stdout
    data = np.loadtxt(tmp_path / "step.txt")
    time = data[:, 0]
    dac_v = TYPICAL["dac_low_v"] + (TYPICAL["dac_high_v"] - TYPICAL["dac_low_v"]) * 15 / 31
    for column, current, offset in ((1, 1e-9, TYPICAL["offset_a_v"] + dac_v),
                                    (2, 100e-12, TYPICAL["offset_b_v"])):
        start = TYPICAL["level_v"] + TYPICAL["gain_dc_v"] * math.log(current / 1e-9) + offset
        # The step is instant, so the low-pass runs at the light after it throughout
        model = data[:, column] - start
        exact = exact_step(TYPICAL, 1.1 * current, time)
        assert np.max(np.abs(model - exact)) < 0.002 * np.max(exact)
    # Near 100 pA the low-pass rings with q near 1.1, near 1 nA it does not
    assert np.max(data[:, 2]) - data[-1, 2] > 0.1 * (data[-1, 2] - data[0, 2])
    assert np.max(data[:, 1]) - data[-1, 1] < 0.002 * (data[-1, 1] - data[0, 1])


@pytest.mark.parametrize("spoil", ["missing", "twice", "unknown", "garbled", "old name",
                                   "negative q", "fast low-pass", "overdamped low-pass"])
def test_model_stops_on_bad_parameters(step_binary, tmp_path, spoil):
    parameters = dict(TYPICAL)
    lines = [f"{name} {parameters[name]}" for name in NAMES]
    if spoil == "missing":
        lines = [line for line in lines if not line.startswith("q_exponent ")]
    elif spoil == "twice":
        lines.append("q_exponent -0.3")
    elif spoil == "unknown":
        lines.append("q_slope -0.3")
    elif spoil == "garbled":
        lines[NAMES.index("q_exponent")] = "q_exponent -0.3x"
    elif spoil == "old name":
        lines.append("gain_expansion_per_v 0.7")
    elif spoil == "negative q":
        lines[NAMES.index("q")] = "q -0.536"
    elif spoil == "fast low-pass":
        # w0 times the 100 ns step is 0.13 at 1 nA, while w0 / q times it stays at 0.063
        lines[NAMES.index("f0_hz")] = "f0_hz 2e5"
        lines[NAMES.index("q")] = "q 2"
    elif spoil == "overdamped low-pass":
        # w0 / q times the step is 0.16 at 1 nA, while w0 times it stays at 0.0016
        lines[NAMES.index("q")] = "q 0.01"
    done = run_model(step_binary, tmp_path, parameters, lines)
    assert done.returncode != 0
    assert "FATAL" in done.stdout + done.stderr
