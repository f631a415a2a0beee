import importlib.util
from pathlib import Path

import pytest

spec = importlib.util.spec_from_file_location("mismatch_spread", Path(__file__).parents[1] / "benches/mismatch_spread.py")
mismatch_spread = importlib.util.module_from_spec(spec)
spec.loader.exec_module(mismatch_spread)


def write_run(root, name, before, after, step=0, stopped=False):
    folder = root / name
    folder.mkdir()
    text = f"idd_untrimmed_err_pct = {before}\nidd_err_pct = {after}\ncode_step = {step}\n"
    if stopped:
        text = "doAnalyses: TRAN:  Timestep too small; time = 4.8e-06\nidd_err_pct = -100\n"
    (folder / "run.log").write_text(text)


def test_known_spread(tmp_path):
    runs = tmp_path / "trim"
    runs.mkdir()
    write_run(runs, "tt_sample_1", 4.0, -1.0)
    write_run(runs, "tt_sample_2", 6.0, 1.0, step=1)
    write_run(runs, "tt_sample_3", 0.0, 0.0, stopped=True)
    record = tmp_path / "record.md"
    record.write_text("# record\n")
    mismatch_spread.main(runs, record)
    text = record.read_text()
    # mean 5, sigma sqrt(2) before; mean 0, sigma sqrt(2) after; the stopped run's -100 is not averaged
    assert "| tt | 3 | 1 | +5.00 | 1.41 | +4.00 | +6.00 | +0.00 | 1.41 | -1.00 | +1.00 | 0 | 1 |" in text
    assert "tt_sample_3" in text


def test_missing_figure_fails(tmp_path):
    runs = tmp_path / "trim"
    runs.mkdir()
    write_run(runs, "tt_sample_1", 4.0, -1.0)
    (runs / "tt_sample_2").mkdir()
    (runs / "tt_sample_2" / "run.log").write_text("idd_err_pct = 1\n")
    with pytest.raises(SystemExit):
        mismatch_spread.main(runs, tmp_path / "record.md")
