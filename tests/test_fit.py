"""Model parameter fits on known answers."""

import numpy as np
import pytest

from measure import fit


def test_line_recovers_known_answer():
    current = np.linspace(0.25, 2.0, 8)
    assert fit.clamp_line(current, 1.2 + 1.25 * current) == pytest.approx((1.2, 1.25))


def test_line_follows_a_factor_of_two():
    current = np.linspace(0.25, 2.0, 8)
    assert fit.clamp_line(current, 2 * (1.2 + 1.25 * current)) == pytest.approx((2.4, 2.5))


def test_clamp_line_refuses_a_swapped_sign():
    current = np.linspace(0.25, 2.0, 8)
    with pytest.raises(fit.FitError, match="does not rise"):
        fit.clamp_line(-current, 1.2 + 1.25 * current)


def test_line_refuses_garbled_and_missing_points():
    with pytest.raises(fit.FitError, match="not a number"):
        fit.line([0.25, 0.5, 1.0], [1.5, float("nan"), 2.4])
    with pytest.raises(fit.FitError, match="at least 2"):
        fit.line([1.0], [2.4])
    with pytest.raises(fit.FitError, match="differ in length"):
        fit.line([0.25, 0.5, 1.0], [1.5, 1.8])


def test_time_constant_recovers_known_answer_and_its_double():
    time = np.linspace(0, 200e-9, 401)
    assert fit.time_constant(time, 0.2 * np.exp(-time / 30e-9)) == pytest.approx(30e-9, rel=1e-6)
    assert fit.time_constant(2 * time, 0.2 * np.exp(-time / 30e-9)) == pytest.approx(60e-9, rel=1e-6)


def test_time_constant_refuses_a_swapped_sign_and_a_rise():
    time = np.linspace(0, 200e-9, 401)
    with pytest.raises(fit.FitError, match="not positive"):
        fit.time_constant(time, -0.2 * np.exp(-time / 30e-9))
    with pytest.raises(fit.FitError, match="fewer than 3 points"):
        fit.time_constant(time, 0.2 * (2 - np.exp(-time / 30e-9)))


def test_step_recovers_centre_and_width_either_way():
    sweep = np.linspace(0, 1.5, 751)
    falling = 1.65 * (1 - np.tanh((sweep - 0.78) / 0.02))
    assert fit.step(sweep, falling) == pytest.approx((0.78, 0.02), rel=1e-3)
    assert fit.step(sweep, 3.3 - falling) == pytest.approx((0.78, 0.02), rel=1e-3)
    assert fit.step(2 * sweep, falling) == pytest.approx((1.56, 0.04), rel=1e-3)


def test_step_refuses_a_flat_record():
    with pytest.raises(fit.FitError, match="does not step"):
        fit.step(np.linspace(0, 1.5, 10), np.full(10, 3.3))


def test_crossing_interpolates():
    assert fit.crossing([0, 1, 2], [0, 2, 4], 3) == pytest.approx(1.5)
    with pytest.raises(fit.FitError, match="never passes"):
        fit.crossing([0, 1, 2], [0, 2, 4], 5)


def test_hold_diode_recovers_offset_and_resistance():
    gate = np.linspace(1.2, 3.0, 10)
    slope = 30e3 / (30e3 + 4.5e3)
    assert fit.hold_diode(gate, slope * (gate - 0.75), 30e3) == pytest.approx((0.75, 4.5e3))
    assert fit.hold_diode(gate, slope * (gate - 0.75), 60e3) == pytest.approx((0.75, 9e3))


def test_hold_diode_refuses_a_swapped_sign():
    gate = np.linspace(1.2, 3.0, 10)
    with pytest.raises(fit.FitError, match="slope"):
        fit.hold_diode(gate, -0.8 * (gate - 0.75), 30e3)


def test_rise_time_constant_recovers_known_answer():
    time = np.linspace(0, 20e-9, 2001)
    assert fit.rise_time_constant(time, 3.3 * (1 - np.exp(-time / 1.3e-9))) == pytest.approx(1.3e-9, rel=1e-3)
    with pytest.raises(fit.FitError, match="does not rise"):
        fit.rise_time_constant(time, -3.3 * (1 - np.exp(-time / 1.3e-9)))


def test_drive_threshold_and_time_constant_at_another_rail():
    def tau(rail):
        return 1.3e-9 * ((1.65 - 0.45) / (rail / 2 - 0.45)) ** 2

    threshold = fit.drive_threshold(1.8, tau(1.8), 3.3, tau(3.3))
    assert threshold == pytest.approx(0.45)
    assert fit.time_constant_at(3.13, 3.3, tau(3.3), threshold) == pytest.approx(tau(3.13))
    assert fit.drive_threshold(1.8, 2 * tau(1.8), 3.3, 2 * tau(3.3)) == pytest.approx(0.45)


def test_drive_threshold_refuses_a_faster_low_rail():
    with pytest.raises(fit.FitError, match="no slower"):
        fit.drive_threshold(1.8, 1e-9, 3.3, 2e-9)
    with pytest.raises(fit.FitError, match="below the threshold"):
        fit.time_constant_at(1.6, 3.3, 1e-9, 0.9)
