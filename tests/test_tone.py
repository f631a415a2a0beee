import numpy as np
import pytest

from meas import tone
from meas.wrdata import MeasureError, read
from wrdata_files import write

F0 = 14e9
TONE_OFF = 6e-9


def uneven_time():
    rng = np.random.default_rng(7)
    steps = rng.uniform(0.2e-12, 1.5e-12, 12000)
    return np.concatenate([[0.0], np.cumsum(steps)])


def output(tmp_path, amplitude, decay_s, offset=0.6):
    t = uneven_time()
    v = offset + amplitude * np.sin(2 * np.pi * F0 * t)
    late = t > TONE_OFF
    v[late] = offset + amplitude * np.exp(-(t[late] - TONE_OFF) / decay_s) * np.sin(2 * np.pi * F0 * t[late])
    return read(write(tmp_path / "t.dat", [("time", t), ("v(rfout)", v)]))


def test_gain_known_answer(tmp_path):
    result = tone.figures(output(tmp_path, 0.05, 0.05e-9), F0, TONE_OFF, source_amplitude=0.005)
    assert result["gain_db"] == pytest.approx(20 * np.log10(2 * 0.05 / 0.005), abs=0.02)


def test_ringdown_known_answer(tmp_path):
    decay = 0.2e-9
    result = tone.figures(output(tmp_path, 0.05, decay), F0, TONE_OFF, source_amplitude=0.005)
    expected = 20 * np.log10(np.exp(-1e-9 / decay))
    # the window peak lies up to a quarter cycle after 1 ns
    assert result["ringdown_db"] == pytest.approx(expected, abs=1.0)


def test_faster_decay_reads_lower(tmp_path):
    slow = tone.figures(output(tmp_path, 0.05, 0.3e-9), F0, TONE_OFF, 0.005)["ringdown_db"]
    fast = tone.figures(output(tmp_path, 0.05, 0.1e-9), F0, TONE_OFF, 0.005)["ringdown_db"]
    assert fast < slow - 20


def test_window_outside_run_fails(tmp_path):
    with pytest.raises(MeasureError):
        tone.figures(output(tmp_path, 0.05, 0.1e-9), F0, 9e-9, 0.005)


def test_missing_output_fails(tmp_path):
    t = uneven_time()
    data = read(write(tmp_path / "t.dat", [("time", t), ("v(other)", t * 0)]))
    with pytest.raises(MeasureError):
        tone.figures(data, F0, TONE_OFF, 0.005)


def test_truncated_row_fails(tmp_path):
    path = tmp_path / "t.dat"
    path.write_text(" time v(rfout)\n 0 0.6\n 1e-12\n")
    with pytest.raises(MeasureError):
        read(path)
