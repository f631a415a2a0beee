import sys

import pytest

sys.path.insert(0, "benches")
from drift import DriftError, deviation_pct, figures, run_figures, temperature_budget_pct  # noqa: E402


def test_figures_read_name_value_lines_only():
    text = "Circuit: load\nidd_ma = 28.35\ncode = 12\nidd_ma_code0 = 1e-3 extra\n"
    assert figures(text) == {"idd_ma": 28.35, "code": 12.0}


def test_deviation_sign_and_size():
    assert deviation_pct(29.0, 25.0) == pytest.approx(16.0)
    assert deviation_pct(25.0, 29.0) == pytest.approx(-13.793103, rel=1e-6)


def test_temperature_budget_both_ends():
    assert temperature_budget_pct(-40) == pytest.approx(0.03 * 67 + 0.75)
    assert temperature_budget_pct(85) == pytest.approx(0.03 * 58 + 0.75)


def test_missing_run_fails(tmp_path):
    with pytest.raises(DriftError):
        run_figures(str(tmp_path), "load")


def test_run_without_current_fails(tmp_path):
    folder = tmp_path / "spec" / "load" / "tt_temp_-40"
    folder.mkdir(parents=True)
    (folder / "run.log").write_text("code = 12\n")
    with pytest.raises(DriftError):
        run_figures(str(tmp_path), "load")


def test_zero_reference_fails():
    with pytest.raises(DriftError):
        deviation_pct(28.0, 0.0)
