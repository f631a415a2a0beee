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


def output(tmp_path, amplitude, decay_s, offset=0.6, source_amplitude=0.005, tone_off=TONE_OFF):
    t = uneven_time()
    v = offset + amplitude * np.sin(2 * np.pi * F0 * t)
    late = t > tone_off
    v[late] = offset + amplitude * np.exp(-(t[late] - tone_off) / decay_s) * np.sin(2 * np.pi * F0 * t[late])
    source = np.where(t <= tone_off, source_amplitude * np.sin(2 * np.pi * F0 * t), 0.0)
    return read(write(tmp_path / "t.dat", [("time", t), ("v(rfout)", v), ("v(tone)", source)]))


def test_gain_known_answer(tmp_path):
    result = tone.figures(output(tmp_path, 0.05, 0.05e-9), F0)
    assert result["gain_db"] == pytest.approx(20 * np.log10(2 * 0.05 / 0.005), abs=0.02)


def test_source_amplitude_enters_gain(tmp_path):
    weak = tone.figures(output(tmp_path, 0.05, 0.05e-9, source_amplitude=0.0025), F0)
    assert weak["gain_db"] == pytest.approx(20 * np.log10(2 * 0.05 / 0.0025), abs=0.02)


def test_tone_end_found_from_the_source(tmp_path):
    data = output(tmp_path, 0.05, 0.05e-9, tone_off=5e-9)
    end, peak = tone.tone_end(data["time"], data["v(tone)"])
    assert end == pytest.approx(5e-9, abs=2e-12)
    assert peak == pytest.approx(0.005, rel=1e-3)


def test_ringdown_known_answer(tmp_path):
    decay = 0.2e-9
    result = tone.figures(output(tmp_path, 0.05, decay), F0)
    expected = 20 * np.log10(np.exp(-1e-9 / decay))
    # the window peak lies up to a quarter cycle after 1 ns
    assert result["ringdown_db"] == pytest.approx(expected, abs=1.0)


def test_ring_at_another_frequency_known_answer(tmp_path):
    # the tone at 14 GHz stops and a pole near 10.5 GHz rings on, as in the
    # extracted chain at ff_cold
    t = uneven_time()
    late = t > TONE_OFF
    v = 0.6 + np.where(late, 0.0, 0.05 * np.sin(2 * np.pi * F0 * t))
    ring_hz, decay = 10.5e9, 0.4e-9
    v[late] += 0.02 * np.exp(-(t[late] - TONE_OFF) / decay) * np.sin(2 * np.pi * ring_hz * (t[late] - TONE_OFF))
    source = np.where(t <= TONE_OFF, 0.005 * np.sin(2 * np.pi * F0 * t), 0.0)
    data = read(write(tmp_path / "t.dat", [("time", t), ("v(rfout)", v), ("v(tone)", source)]))
    result = tone.figures(data, F0)
    expected = 20 * np.log10(0.02 * np.exp(-1e-9 / decay) / 0.05)
    assert result["ringdown_db"] == pytest.approx(expected, abs=1.0)


def test_faster_decay_reads_lower(tmp_path):
    slow = tone.figures(output(tmp_path, 0.05, 0.3e-9), F0)["ringdown_db"]
    fast = tone.figures(output(tmp_path, 0.05, 0.1e-9), F0)["ringdown_db"]
    assert fast < slow - 20


def test_tone_still_on_at_the_end_fails(tmp_path):
    with pytest.raises(MeasureError):
        tone.figures(output(tmp_path, 0.05, 0.1e-9, tone_off=20e-9), F0)


def test_ringdown_window_outside_run_fails(tmp_path):
    with pytest.raises(MeasureError):
        tone.figures(output(tmp_path, 0.05, 0.1e-9, tone_off=9.5e-9), F0)


def test_silent_source_fails(tmp_path):
    with pytest.raises(MeasureError):
        tone.figures(output(tmp_path, 0.05, 0.1e-9, source_amplitude=0.0), F0)


def test_missing_output_fails(tmp_path):
    t = uneven_time()
    data = read(write(tmp_path / "t.dat", [("time", t), ("v(other)", t * 0), ("v(tone)", np.sin(t))]))
    with pytest.raises(MeasureError):
        tone.figures(data, F0)


def test_truncated_row_fails(tmp_path):
    path = tmp_path / "t.dat"
    path.write_text(" time v(rfout)\n 0 0.6\n 1e-12\n")
    with pytest.raises(MeasureError):
        read(path)
