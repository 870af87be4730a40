"""Model bench readers on synthetic block records."""

import pytest

from measure import fit, model
from measure.waveform import MeasureError

V_ON = 1.2
R_ON = 1.25
TAU_DETECTOR = 30e-9
TRIP = 0.78
TRIP_WIDTH = 0.02
TRIP_SLOPE = 0.2
HOLD = 0.75
HOLD_RESISTANCE = 4.5e3
GATE = (1.3e-9, 0.45, 4e-9, 0.9)
TAU_RELEASE = 3e-6
STANDBY = 0.9e-6
RAIL_CAP = 7e-12


def fitted(folder):
    current, voltage = model.clamp_iv(folder)
    detector = model.detector(folder)
    return {
        "clamp": fit.clamp_line(current, voltage),
        "detector": detector,
        "trip": model.trip(folder, 3.3),
        "hold": model.hold(folder, model.detector_resistance(detector)),
        "gate": model.gate(folder, 3.3),
        "release": model.release(folder),
        "standby": model.standby(folder),
    }


def test_known_answers(cases):
    figures = fitted(cases / "model")
    assert figures["clamp"] == pytest.approx((V_ON, R_ON), rel=1e-6)
    assert figures["detector"] == pytest.approx(TAU_DETECTOR, rel=1e-3)
    assert figures["trip"] == pytest.approx((TRIP, TRIP_SLOPE, TRIP_WIDTH), rel=5e-3)
    assert figures["hold"] == pytest.approx((HOLD, HOLD_RESISTANCE), rel=1e-3)
    assert figures["gate"] == pytest.approx(GATE, rel=1e-2)
    assert figures["release"] == pytest.approx(TAU_RELEASE, rel=1e-3)
    assert figures["standby"] == pytest.approx((STANDBY, RAIL_CAP), rel=1e-3)


def test_factor_of_two(cases):
    figures = fitted(cases / "model_doubled")
    assert figures["clamp"] == pytest.approx((V_ON, 2 * R_ON), rel=1e-6)
    assert figures["detector"] == pytest.approx(2 * TAU_DETECTOR, rel=1e-3)
    assert figures["trip"] == pytest.approx((2 * TRIP, 2 * TRIP_SLOPE, 2 * TRIP_WIDTH), rel=5e-3)
    assert figures["hold"] == pytest.approx((HOLD, HOLD_RESISTANCE), rel=1e-3)
    assert figures["gate"] == pytest.approx((2 * GATE[0], GATE[1], 2 * GATE[2], GATE[3]), rel=1e-2)
    assert figures["release"] == pytest.approx(2 * TAU_RELEASE, rel=1e-3)
    assert figures["standby"] == pytest.approx((STANDBY, RAIL_CAP / 2), rel=1e-3)


def test_swapped_sign_is_refused(cases):
    folder = cases / "model_swapped"
    with pytest.raises(MeasureError, match="short of 0.25 A to 2 A"):
        model.clamp_iv(folder)
    with pytest.raises(fit.FitError):
        model.detector(folder)
    with pytest.raises(fit.FitError):
        model.release(folder)
    with pytest.raises(fit.FitError, match="slope"):
        model.hold(folder, 30e3)
    with pytest.raises(fit.FitError, match="does not rise"):
        model.gate(folder, 3.3)
    with pytest.raises(MeasureError, match="not positive"):
        model.standby(folder)


def test_short_clamp_record_is_refused(cases):
    with pytest.raises(MeasureError, match="7 runs, expected 8"):
        model.clamp_iv(cases / "model_short")


def test_missing_record_is_refused(cases):
    with pytest.raises(MeasureError, match="missing file"):
        model.release(cases / "model_missing")


def test_garbled_record_is_refused(cases):
    with pytest.raises(MeasureError, match="not a number"):
        model.trip(cases / "model_garbled", 3.3)


def test_transistor_deck_includes_corner_and_cells(tmp_path):
    deck = tmp_path / "deck.sp"
    deck.write_text("Title line\n.include cells/digrail.spice\nXdut vdd 0 vssc digrail\n.end\n")
    lines = model.transistor_deck(deck, "/run/header.spice", "/run/cells.spice").splitlines()
    assert lines[:3] == ["Title line", ".include /run/header.spice", ".include /run/cells.spice"]
    assert lines[3] == f".include {model.ROOT}/cells/digrail.spice"


def test_bench_outside_signoff_fails(monkeypatch, capsys):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert model.main() == 1
    assert "SIGNOFF_DIR is not set" in capsys.readouterr().err


def test_card_names_every_parameter():
    parameters = model.Parameters(V_ON, R_ON, TAU_DETECTOR, TRIP, TRIP_SLOPE, TRIP_WIDTH, *GATE, HOLD,
                                  HOLD_RESISTANCE, TAU_RELEASE, STANDBY, 3.3, RAIL_CAP)
    card = parameters.card("tt")
    assert card.splitlines()[0] == "* Digrail model card, fitted at corner tt by the model bench"
    for name in vars(parameters):
        assert f" {name}=" in card or f"({name}=" in card
