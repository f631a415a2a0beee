import subprocess
from pathlib import Path

import numpy as np
import pytest

from meas import model_fit
from meas.wrdata import MeasureError

ROOT = Path(__file__).resolve().parents[1]
SWEEP = np.linspace(8e9, 20e9, 49)


def test_bandpass_fit_known_answer():
    response = model_fit.bandpass(SWEEP, -7.8, 11.5e9, 7.0)
    gain, center, q = model_fit.fit_bandpass(SWEEP, response)
    assert gain == pytest.approx(-7.8, rel=1e-6)
    assert center == pytest.approx(11.5e9, rel=1e-6)
    assert q == pytest.approx(7.0, rel=1e-6)


def test_bandpass_fit_keeps_the_sign_and_a_low_q():
    response = model_fit.bandpass(SWEEP, 2.5, 17.5e9, 1.5)
    gain, center, q = model_fit.fit_bandpass(SWEEP, response)
    assert gain == pytest.approx(2.5, rel=1e-6)
    assert center == pytest.approx(17.5e9, rel=1e-6)
    assert q == pytest.approx(1.5, rel=1e-6)


def test_bandpass_fit_with_a_delay_reads_the_magnitude():
    # an extra phase that grows with frequency does not move the magnitude fit
    response = model_fit.bandpass(SWEEP, -4.0, 14e9, 3.0) * np.exp(-2j * np.pi * SWEEP * 5e-12)
    gain, center, q = model_fit.fit_bandpass(SWEEP, response)
    assert abs(gain) == pytest.approx(4.0, rel=1e-6)
    assert center == pytest.approx(14e9, rel=1e-6)
    assert q == pytest.approx(3.0, rel=1e-6)


def test_pole_fit_known_answer():
    gain, pole = model_fit.fit_pole(SWEEP, model_fit.pole(SWEEP, 0.8, 20.4e9))
    assert gain == pytest.approx(0.8, rel=1e-6)
    assert pole == pytest.approx(20.4e9, rel=1e-6)


def test_flat_response_is_no_bandpass():
    with pytest.raises(MeasureError):
        model_fit.fit_bandpass(SWEEP, np.full(SWEEP.size, 2.0 + 0j))


@pytest.mark.parametrize("fit", [model_fit.fit_bandpass, model_fit.fit_pole])
def test_garbled_response_fails(fit):
    response = model_fit.bandpass(SWEEP, 3.0, 14e9, 3.0)
    response[10] = np.nan
    with pytest.raises(MeasureError):
        fit(SWEEP, response)
    with pytest.raises(MeasureError):
        fit(SWEEP[:2], response[:2])
    with pytest.raises(MeasureError):
        fit(SWEEP, response[:-1])


def test_compression_law_p1db_closed_form():
    clip = 0.36
    amplitude = model_fit.p1db_amplitude(clip)
    assert amplitude == pytest.approx(0.6594 * clip, rel=1e-3)
    assert model_fit.describing_gain(amplitude, clip)[0] == pytest.approx(10 ** (-1 / 20), rel=1e-6)
    # twice the amplitude is well past the 1 dB point
    assert model_fit.describing_gain(2 * amplitude, clip)[0] < 10 ** (-3 / 20)


def test_compression_law_is_odd_and_flat_beyond_clip():
    x = np.array([-2.0, -0.5, 0.5, 2.0])
    y = model_fit.compress(x, 1.0)
    assert y == pytest.approx([-2 / 3, -0.5 + 0.125 / 3, 0.5 - 0.125 / 3, 2 / 3])


def test_clip_fit_recovers_the_law():
    clip = 0.9
    linear = np.array([0.01, 0.1, 0.2, 0.4, 0.6, 0.8, 1.0])
    compression = model_fit.describing_gain(linear, clip)
    assert model_fit.fit_clip(linear, compression) == pytest.approx(clip, rel=0.02)


def test_clip_fit_fails_without_compression():
    linear = np.array([0.01, 0.1, 0.2, 0.3])
    with pytest.raises(MeasureError):
        model_fit.fit_clip(linear, np.ones(4))
    with pytest.raises(MeasureError):
        model_fit.fit_clip(linear, np.array([1.0, 0.99, np.nan, 0.9]))


def test_clip_floor_of_a_linear_stage():
    # a stage that expands a little up to 0.93 V: the law may lose 0.2 dB there
    linear = np.array([0.01, 0.2, 0.4, 0.6, 0.93])
    compression = 10 ** (np.array([0.0, 0.09, 0.21, 0.2, 0.55]) / 20)
    clip = model_fit.clip_floor(linear, compression)
    assert 20 * np.log10(model_fit.describing_gain(0.93, clip)[0]) == pytest.approx(-0.2, abs=0.005)
    with pytest.raises(MeasureError):
        model_fit.clip_floor(linear, model_fit.describing_gain(linear, 0.9))


def test_tone_amplitude_known_answer():
    time = np.arange(2000) * 1e-12
    values = 0.3 + 0.05 * np.sin(2 * np.pi * 15e9 * time + 0.4) + 0.02 * np.sin(2 * np.pi * 45e9 * time)
    assert model_fit.tone_amplitude(time, values, 15e9) == pytest.approx(0.05, rel=1e-3)
    with pytest.raises(MeasureError):
        model_fit.tone_amplitude(time[:50], values[:50], 15e9)


def test_power_and_emf_agree():
    # -25 dBm available from 50 ohm is an EMF of 35.6 mV peak
    assert model_fit.emf_amplitude(-25.0) == pytest.approx(0.03557, rel=1e-3)
    assert model_fit.available_power_dbm(model_fit.emf_amplitude(-13.2)) == pytest.approx(-13.2)


def test_input_p1db_known_answer():
    # chain of a linear gain of 8 in front of the clipped cubic at 0.4 V
    power = np.arange(-50.0, 6.0, 1.0)
    linear = 8 * model_fit.emf_amplitude(power)
    gain = 20 * np.log10(8 * model_fit.describing_gain(linear, 0.4))
    expected = model_fit.available_power_dbm(model_fit.p1db_amplitude(0.4) / 8)
    assert model_fit.input_p1db(power, gain) == pytest.approx(expected, abs=0.1)


def test_input_p1db_fails_on_a_bad_sweep():
    power = np.arange(-50.0, -40.0, 1.0)
    with pytest.raises(MeasureError):
        model_fit.input_p1db(power, np.full(power.size, 20.0))
    with pytest.raises(MeasureError):
        model_fit.input_p1db(power[::-1], np.linspace(20, 15, power.size))


def test_model_output_missing_or_garbled(tmp_path):
    with pytest.raises(MeasureError):
        model_fit.read_model_output(tmp_path / "none.txt")
    garbled = tmp_path / "model_out.txt"
    garbled.write_text("0 0.0 1.0e-3 2.0e-3\n0 1.0 1.0e-3\n")
    with pytest.raises(MeasureError):
        model_fit.read_model_output(garbled)
    garbled.write_text("0 0.0 1.0e-3 nan\n")
    with pytest.raises(MeasureError):
        model_fit.read_model_output(garbled)


def test_model_tone_gain_known_answer(tmp_path):
    # lna_model in Icarus against the product of its own laws at 14 GHz
    laws = {"InGain": -4.0, "InCenterHz": 12e9, "InQ": 5.0, "AGain": -6.0, "ACenterHz": 11e9, "AQ": 4.0,
            "BGain": -3.0, "BCenterHz": 17e9, "BQ": 8.0, "BClip": 100.0,
            "FollowerGain": 0.8, "FollowerPoleHz": 20e9, "FollowerClip": 100.0}
    options = [f"-Pmodel_tb.{key}={value:g}" for key, value in laws.items()]
    (tmp_path / "tones.txt").write_text("14e9 1e-3 3000 2000\n")
    subprocess.run(["iverilog", "-g2012", "-s", "model_tb",
                    "-o", "tb.vvp", *options, str(ROOT / "rtl/lna_model.sv"), str(ROOT / "benches/model_tb.sv")],
                   cwd=tmp_path, check=True)
    subprocess.run(["vvp", "-n", "tb.vvp"], cwd=tmp_path, check=True, capture_output=True)
    time, rf_in, rf_out = model_fit.read_model_output(tmp_path / "model_out.txt")[0]
    gain = model_fit.tone_amplitude(time, rf_out, 14e9) / model_fit.tone_amplitude(time, rf_in, 14e9)
    expected = abs(model_fit.bandpass(14e9, -4.0, 12e9, 5.0) * model_fit.bandpass(14e9, -6.0, 11e9, 4.0)
                   * model_fit.bandpass(14e9, -3.0, 17e9, 8.0) * model_fit.pole(14e9, 0.8, 20e9))
    assert 20 * np.log10(gain) == pytest.approx(20 * np.log10(expected), abs=0.05)
