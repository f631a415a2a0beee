import subprocess
from pathlib import Path

import numpy as np
import pytest

from meas import model_fit
from meas.wrdata import MeasureError

ROOT = Path(__file__).resolve().parents[1]
SWEEP = np.linspace(8e9, 20e9, 49)


def test_bandpass_law_known_values():
    # unity at resonance with the gain's sign, and 1/sqrt(1 + Q^2 (x - 1/x)^2) off it
    assert model_fit.bandpass(11e9, -4.0, 11e9, 4.0) == pytest.approx(-4.0 + 0j)
    high = model_fit.bandpass(22e9, -4.0, 11e9, 4.0)
    assert abs(high) == pytest.approx(4.0 / np.sqrt(37.0), rel=1e-9)
    assert np.angle(-high) == pytest.approx(-np.arctan(6.0), rel=1e-9)
    assert abs(model_fit.bandpass(5.5e9, -4.0, 11e9, 4.0)) == pytest.approx(abs(high), rel=1e-9)


def test_lowpass_law_known_values():
    # the gain well below resonance, -j Q times the gain at it, 1/(-3 + 2j/Q) at twice it
    assert model_fit.lowpass(1e6, 0.5, 16e9, 4.5) == pytest.approx(0.5, abs=1e-4)
    assert model_fit.lowpass(16e9, 0.5, 16e9, 4.5) == pytest.approx(-2.25j)
    assert model_fit.lowpass(32e9, 0.5, 16e9, 4.5) == pytest.approx(0.5 / (-3 + 2j / 4.5))


def test_cascade_is_the_product_of_its_sections():
    sections = [("bandpass", 3.9e9, 1.45), ("lowpass", 15.9e9, 4.5)]
    expected = -2.0 * model_fit.bandpass(SWEEP, 1.0, 3.9e9, 1.45) * model_fit.lowpass(SWEEP, 1.0, 15.9e9, 4.5)
    assert model_fit.cascade(SWEEP, -2.0, sections) == pytest.approx(expected)


def delayed(response, delay):
    return response * np.exp(-2j * np.pi * SWEEP * delay)


@pytest.mark.parametrize("gain, sections, delay", [
    (-7.8, [("bandpass", 11.5e9, 7.0)], 0.0),
    (2.5, [("bandpass", 17.5e9, 1.5)], 5e-12),
    (0.49, [("lowpass", 15.9e9, 4.5)], 12e-12),
    (-14.0, [("bandpass", 3.9e9, 1.45), ("bandpass", 11.1e9, 4.2)], 15e-12),
])
def test_cascade_fit_known_answer(gain, sections, delay):
    response = delayed(model_fit.cascade(SWEEP, gain, sections), delay)
    fitted_gain, fitted, fitted_delay = model_fit.fit_cascade(SWEEP, response, [kind for kind, _, _ in sections])
    assert fitted_gain == pytest.approx(gain, rel=1e-6)
    assert [kind for kind, _, _ in fitted] == [kind for kind, _, _ in sections]
    by_q = sorted(fitted, key=lambda section: section[2])
    assert [value for _, center, q in by_q for value in (center, q)] == pytest.approx(
        [value for _, center, q in sorted(sections, key=lambda section: section[2]) for value in (center, q)],
        rel=1e-6)
    assert fitted_delay == pytest.approx(delay, abs=1e-15)


def test_swapped_resonances_keep_the_law():
    gain, sections = model_fit.swap_sections(-8.3, [("bandpass", 22.3e9, 6.5), ("lowpass", 7.8e9, 4.8)])
    assert sections == [("bandpass", 7.8e9, 4.8), ("lowpass", 22.3e9, 6.5)]
    assert gain == pytest.approx(-8.3 * 7.8e9 * 4.8 / (22.3e9 * 6.5))
    assert model_fit.cascade(SWEEP, gain, sections) == pytest.approx(
        model_fit.cascade(SWEEP, -8.3, [("bandpass", 22.3e9, 6.5), ("lowpass", 7.8e9, 4.8)]))


def test_split_tank_gives_the_tank_its_own_resonance():
    # stage B's tank at 20.5 GHz behind which the follower's LO peaks at 15.9 GHz
    tank, follower = (-7.3, 20.5e9, 5.3), (0.49, 15.9e9, 4.5)
    node = model_fit.bandpass(SWEEP, *tank)
    response = delayed(node * model_fit.lowpass(SWEEP, *follower), 12e-12)
    gain, sections, _ = model_fit.fit_cascade(SWEEP, response, ["bandpass", "lowpass"])
    for candidate in [(gain, sections), model_fit.swap_sections(gain, sections)]:
        split = model_fit.split_tank(SWEEP, *candidate, node, 15e9)
        assert split[0] == pytest.approx(tank, rel=1e-6)
        assert split[1] == pytest.approx(follower, rel=1e-6)


def test_split_tank_sets_the_node_at_the_given_frequency():
    # a node 1 dB above the tank's own law moves the gain split, not the law
    tank, follower = (-7.3, 20.5e9, 5.3), (0.49, 15.9e9, 4.5)
    node = model_fit.bandpass(SWEEP, *tank) * 10 ** (1 / 20)
    law = [("bandpass", tank[1], tank[2]), ("lowpass", follower[1], follower[2])]
    split_tank, split_follower = model_fit.split_tank(SWEEP, tank[0] * follower[0], law, node, 15e9)
    assert split_tank[0] == pytest.approx(tank[0] * 10 ** (1 / 20), rel=1e-6)
    assert split_tank[0] * split_follower[0] == pytest.approx(tank[0] * follower[0], rel=1e-9)


def test_flat_response_fits_no_law():
    with pytest.raises(MeasureError):
        model_fit.fit_cascade(SWEEP, np.full(SWEEP.size, 2.0 + 0j), ["bandpass"])


def test_garbled_response_fails():
    response = model_fit.bandpass(SWEEP, 3.0, 14e9, 3.0)
    garbled = response.copy()
    garbled[10] = np.nan
    with pytest.raises(MeasureError):
        model_fit.fit_cascade(SWEEP, garbled, ["bandpass"])
    with pytest.raises(MeasureError):
        model_fit.fit_cascade(SWEEP[:4], response[:4], ["bandpass"])
    with pytest.raises(MeasureError):
        model_fit.fit_cascade(SWEEP, response[:-1], ["bandpass"])
    for kinds in [[], ["highpass"]]:
        with pytest.raises(MeasureError):
            model_fit.fit_cascade(SWEEP, response, kinds)


def test_split_tank_refuses_a_wrong_law_or_node():
    sections = [("bandpass", 20.5e9, 5.3), ("lowpass", 15.9e9, 4.5)]
    node = model_fit.bandpass(SWEEP, -7.3, 20.5e9, 5.3)
    with pytest.raises(MeasureError):
        model_fit.split_tank(SWEEP, -3.6, [("bandpass", 3.9e9, 1.45), ("bandpass", 11.1e9, 4.2)], node, 15e9)
    with pytest.raises(MeasureError):
        model_fit.split_tank(SWEEP, -3.6, sections, node[:-1], 15e9)
    with pytest.raises(MeasureError):
        model_fit.split_tank(SWEEP, -3.6, sections, node, 25e9)
    node[5] = np.inf
    with pytest.raises(MeasureError):
        model_fit.split_tank(SWEEP, -3.6, sections, node, 15e9)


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


SECTION_TB = """`timescale 1ps/1ps

module section_tb;
  logic sample = 1'b0;
  always #1 sample = ~sample;

  real x = 0.0, band, low;
  lna_model_bandpass #(.Gain(-4.0), .CenterHz(11e9), .Q(4.0)) bandpass (.sample(sample), .x(x), .y(band));
  lna_model_lowpass #(.Gain(0.5), .CenterHz(16e9), .Q(4.5)) lowpass (.sample(sample), .x(x), .y(low));

  integer out;
  initial begin
    out = $fopen("sections.txt", "w");
    repeat (5000) begin
      x = $sin(6.283185307179586 * 14e9 * $realtime * 1e-12);
      if ($realtime >= 3000) $fdisplay(out, "%0.1f %.12e %.12e %.12e", $realtime, x, band, low);
      #1;
    end
    $fclose(out);
    $finish;
  end
endmodule
"""


def test_model_sections_known_answer(tmp_path):
    # each section alone at 14 GHz, where the prewarped transform is exact, one sample step late
    (tmp_path / "section_tb.sv").write_text(SECTION_TB)
    subprocess.run(["iverilog", "-g2012", "-s", "section_tb", "-o", "tb.vvp",
                    str(ROOT / "rtl/lna_model.sv"), "section_tb.sv"], cwd=tmp_path, check=True)
    subprocess.run(["vvp", "-n", "tb.vvp"], cwd=tmp_path, check=True, capture_output=True)
    data = np.loadtxt(tmp_path / "sections.txt")
    time = data[:, 0] * 1e-12
    step = np.exp(-2j * np.pi * 14e9 * 1e-12)

    def phasor(values):
        return np.mean(values * np.exp(-2j * np.pi * 14e9 * time))

    band = phasor(data[:, 2]) / phasor(data[:, 1])
    low = phasor(data[:, 3]) / phasor(data[:, 1])
    assert band == pytest.approx(model_fit.bandpass(14e9, -4.0, 11e9, 4.0) * step, rel=1e-6)
    assert low == pytest.approx(model_fit.lowpass(14e9, 0.5, 16e9, 4.5) * step, rel=1e-6)


def test_model_tone_gain_known_answer(tmp_path):
    # lna_model in Icarus against the product of its own laws at 10, 14 and 18 GHz
    laws = {"InGain": -14.0, "InMatchHz": 3.9e9, "InMatchQ": 1.45, "InCenterHz": 11.1e9, "InQ": 4.2,
            "AGain": -8.3, "ACenterHz": 22.3e9, "AQ": 6.5, "Ls2Gain": 2.46, "Ls2CenterHz": 7.8e9, "Ls2Q": 4.8,
            "BGain": -7.3, "BCenterHz": 20.5e9, "BQ": 5.3, "BClip": 100.0,
            "FollowerGain": 0.49, "FollowerCenterHz": 15.9e9, "FollowerQ": 4.5, "FollowerClip": 100.0}
    options = [f"-Pmodel_tb.{key}={value:g}" for key, value in laws.items()]
    frequencies = [10e9, 14e9, 18e9]
    (tmp_path / "tones.txt").write_text("".join(f"{hz:g} 1e-3 3000 2000\n" for hz in frequencies))
    subprocess.run(["iverilog", "-g2012", "-s", "model_tb",
                    "-o", "tb.vvp", *options, str(ROOT / "rtl/lna_model.sv"), str(ROOT / "benches/model_tb.sv")],
                   cwd=tmp_path, check=True)
    subprocess.run(["vvp", "-n", "tb.vvp"], cwd=tmp_path, check=True, capture_output=True)
    windows = model_fit.read_model_output(tmp_path / "model_out.txt")
    phases = []
    for index, hz in enumerate(frequencies):
        time, rf_in, rf_out = windows[index]
        gain = model_fit.tone_amplitude(time, rf_out, hz) / model_fit.tone_amplitude(time, rf_in, hz)
        law = (model_fit.cascade(hz, -14.0, [("bandpass", 3.9e9, 1.45), ("bandpass", 11.1e9, 4.2)])
               * model_fit.bandpass(hz, -8.3, 22.3e9, 6.5) * model_fit.lowpass(hz, 2.46, 7.8e9, 4.8)
               * model_fit.bandpass(hz, -7.3, 20.5e9, 5.3) * model_fit.lowpass(hz, 0.49, 15.9e9, 4.5))
        assert 20 * np.log10(gain) == pytest.approx(20 * np.log10(abs(law)), abs=0.05)
        phasor = np.mean(rf_out * np.exp(-2j * np.pi * hz * time)) / np.mean(rf_in * np.exp(-2j * np.pi * hz * time))
        phases.append(np.angle(phasor / law))

    # beyond the laws, only the sample steps' delay: a sign flipped anywhere adds 180 degrees
    delay = -(phases[2] - phases[0]) / (2 * np.pi * (frequencies[2] - frequencies[0]))
    assert 0 < delay < 10e-12
    assert phases[1] == pytest.approx(-2 * np.pi * frequencies[1] * delay, abs=np.radians(2))
