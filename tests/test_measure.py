"""Measurement package"""

import math
from pathlib import Path

import numpy as np
import pytest

from measure import (MeasureError, amplitude, envelope_at, frequency, linear_range, quadrature_error, read_wrdata, thd)
from measure.post import linear_range_figures, main as post_main, range_change

CASES = Path(__file__).parent / "cases"
FREQUENCY = 12.5e3
AMPLITUDE = 0.12
THD_DBC = 20 * math.log10(math.hypot(0.01, 0.005))
KNEE = math.atanh(math.sqrt(0.1))


@pytest.fixture(scope="module")
def quadrature():
    return read_wrdata(CASES / "sine_quadrature.txt", 2)


def test_frequency(quadrature):
    scale, (first, _) = quadrature
    assert frequency(scale, first) == pytest.approx(FREQUENCY, rel=1e-3)
    assert frequency(scale, first, cycles=5) == pytest.approx(FREQUENCY, rel=1e-3)


def test_thd(quadrature):
    scale, (first, second) = quadrature
    assert thd(scale, first) == pytest.approx(THD_DBC, abs=0.3)
    assert thd(scale, second, cycles=8) == pytest.approx(THD_DBC, abs=0.3)


def test_thd_of_a_clean_tone():
    scale = np.linspace(0, 10 / FREQUENCY, 4001)
    assert thd(scale, np.sin(2 * np.pi * FREQUENCY * scale)) < -80


def test_amplitude_counts_half_the_swing(quadrature):
    scale, (first, _) = quadrature
    swing = AMPLITUDE * (np.max(_shape()) - np.min(_shape())) / 2
    assert amplitude(scale, first) == pytest.approx(swing, rel=5e-3)


def _shape():
    phase = np.linspace(0, 2 * np.pi, 20001)
    return np.sin(phase) + 0.01 * np.sin(2 * phase) + 0.005 * np.sin(3 * phase)


def test_quadrature_error(quadrature):
    scale, (first, second) = quadrature
    assert quadrature_error(scale, first, second) == pytest.approx(2.0, abs=0.05)
    assert quadrature_error(scale, second, first) == pytest.approx(2.0, abs=0.05)


def test_quadrature_error_of_inverted_signal(quadrature):
    scale, (first, second) = quadrature
    assert quadrature_error(scale, first, 1.2 - second) == pytest.approx(2.0, abs=0.05)


def test_envelope_follows_decay():
    scale, (values,) = read_wrdata(CASES / "sine_decay.txt", 1)
    early, late = envelope_at(scale, values, 0.2e-3), envelope_at(scale, values, 0.76e-3)
    assert late / early == pytest.approx(math.exp(-0.56e-3 / 0.4e-3), rel=0.05)
    assert early == pytest.approx(AMPLITUDE * math.exp(-0.2e-3 / 0.4e-3), rel=0.05)


def test_envelope_outside_the_cycles_fails():
    scale, (values,) = read_wrdata(CASES / "sine_decay.txt", 1)
    with pytest.raises(MeasureError):
        envelope_at(scale, values, 2e-3)


def test_linear_range_picks_the_smaller_side_in_both_orders():
    inputs = np.linspace(-0.4, 0.4, 321)
    for positive, negative in ((0.4, 0.5), (0.5, 0.4)):
        outputs = np.where(inputs >= 0, positive * np.tanh(inputs / positive), negative * np.tanh(inputs / negative))
        found, sides = linear_range(inputs, outputs)
        assert sides == pytest.approx((KNEE * negative, KNEE * positive), rel=0.01)
        assert found == pytest.approx(KNEE * 0.4, rel=0.01)


def test_linear_range_ignores_sign_of_slope():
    inputs = np.linspace(-0.5, 0.5, 201)
    assert linear_range(inputs, -np.tanh(inputs / 0.3))[0] == pytest.approx(KNEE * 0.3, rel=0.01)


def test_linear_range_needs_the_knee_inside_the_sweep():
    inputs = np.linspace(-0.05, 0.05, 41)
    with pytest.raises(MeasureError):
        linear_range(inputs, np.tanh(inputs / 0.3))


def test_range_change_in_both_orders():
    assert range_change([100, 120]) == pytest.approx(20)
    assert range_change([120, 100]) == pytest.approx(20)
    assert range_change([110, 100, 130, 105]) == pytest.approx(30)


def test_linear_range_figures():
    figures = linear_range_figures(CASES / "linear_range.txt")
    assert figures["range_k1_mv"] == pytest.approx(1e3 * KNEE * 0.40, rel=0.01)
    assert figures["range_k0p001_mv"] == pytest.approx(1e3 * KNEE * 0.40, rel=0.01)
    assert figures["range_k0p01_mv"] == pytest.approx(1e3 * KNEE * 0.44, rel=0.01)
    assert figures["range_gmp_mv"] == pytest.approx(1e3 * KNEE * 0.05, rel=0.05)
    assert figures["change_pct"] == pytest.approx(10.0, abs=0.3)


@pytest.mark.parametrize("name", ["sine_truncated.txt", "sine_garbled.txt", "missing.txt"])
def test_broken_file_fails(name):
    with pytest.raises(MeasureError):
        read_wrdata(CASES / name, 2)


def test_short_run_fails():
    with pytest.raises(MeasureError, match="incomplete"):
        read_wrdata(CASES / "sine_quadrature.txt", 2, stop=2e-3)


def test_wrong_column_count_fails():
    with pytest.raises(MeasureError, match="columns"):
        read_wrdata(CASES / "sine_quadrature.txt", 1)


def test_post_exits_non_zero_on_garbled_file(tmp_path, capsys):
    (tmp_path / "linear_range.txt").write_text((CASES / "sine_garbled.txt").read_text())
    assert post_main(["linear_range", "--dir", str(tmp_path)]) == 1
    assert "error:" in capsys.readouterr().err


def test_post_prints_figures(tmp_path, capsys):
    (tmp_path / "linear_range.txt").write_text((CASES / "linear_range.txt").read_text())
    assert post_main(["linear_range", "--dir", str(tmp_path)]) == 0
    assert "change_pct = " in capsys.readouterr().out


def test_flat_signal_fails():
    scale = np.linspace(0, 1e-3, 100)
    with pytest.raises(MeasureError):
        frequency(scale, np.full(100, 0.6))
