import numpy as np
import pytest

from meas import sparam
from meas.wrdata import MeasureError
from wrdata_files import write

F = np.linspace(0.5e9, 40e9, 396)


def two_port(path, s11, s21, s12, s22, f=F):
    full = lambda value: np.broadcast_to(np.asarray(value, dtype=complex), f.shape)
    return write(path, [("frequency", f), ("s_1_1", full(s11)), ("s_2_1", full(s21)),
                        ("s_1_2", full(s12)), ("s_2_2", full(s22))])


def gamma_150ff(f):
    z = 1 / (2j * np.pi * f * 150e-15)
    return (z - 50) / (z + 50)


def test_gain_into_mixer_known_answer(tmp_path):
    net = sparam.network(two_port(tmp_path / "a.dat", 0.1, 5.0, 0.01, 0.0))
    result = sparam.figures(net)
    band = (F >= 10e9) & (F <= 18e9)
    expected = 20 * np.log10(np.abs(5.0 * (1 + gamma_150ff(F[band]))))
    assert result["gain_min_db"] == pytest.approx(expected.min(), abs=1e-6)
    # into 50 ohm it would read 14 dB; the open-ish load lifts it by up to 6 dB
    assert 14.5 < result["gain_min_db"] < 20.0


def test_output_match_enters_gain(tmp_path):
    matched = sparam.figures(sparam.network(two_port(tmp_path / "a.dat", 0.1, 5.0, 0.01, 0.0)))
    mismatched = sparam.figures(sparam.network(two_port(tmp_path / "b.dat", 0.1, 5.0, 0.01, 0.5)))
    gamma = gamma_150ff(14e9)
    ratio = abs(1 / (1 - 0.5 * gamma))
    assert mismatched["gain_14ghz_db"] - matched["gain_14ghz_db"] == pytest.approx(20 * np.log10(ratio), abs=1e-3)


def test_mu_known_answer_and_port_sense(tmp_path):
    forward = sparam.network(two_port(tmp_path / "a.dat", 0.5, 5.0, 0.05, 0.3))
    reverse = sparam.network(two_port(tmp_path / "b.dat", 0.3, 5.0, 0.05, 0.5))
    assert sparam.figures(forward)["mu_min"] == pytest.approx(0.75 / 0.60, rel=1e-9)
    assert sparam.figures(reverse)["mu_min"] == pytest.approx(0.91 / 0.78, rel=1e-9)


@pytest.mark.parametrize("dip_at", [10.5e9, 17.5e9])
def test_least_gain_and_flatness_in_either_order(tmp_path, dip_at):
    s21 = np.full(F.shape, 5.0 + 0j)
    s21[np.argmin(abs(F - dip_at))] = 2.5
    s21[np.argmin(abs(F - 25e9))] = 0.1  # out of band, must not count
    result = sparam.figures(sparam.network(two_port(tmp_path / "a.dat", 0.1, s21, 0.01, 0.0)))
    at_dip = 20 * np.log10(abs(2.5 * (1 + gamma_150ff(F[np.argmin(abs(F - dip_at))]))))
    assert result["gain_min_db"] == pytest.approx(at_dip, abs=1e-6)
    assert result["gain_flat_db"] > 6.0


@pytest.mark.parametrize("peak_at", [11.2e9, 16.8e9])
def test_worst_s11_in_either_order(tmp_path, peak_at):
    s11 = np.full(F.shape, 0.1 + 0j)
    s11[np.argmin(abs(F - peak_at))] = 0.5
    s11[np.argmin(abs(F - 18.5e9))] = 0.9  # outside 11-17 GHz
    result = sparam.figures(sparam.network(two_port(tmp_path / "a.dat", s11, 5.0, 0.01, 0.0)))
    assert result["s11_max_db"] == pytest.approx(20 * np.log10(0.5), abs=1e-9)


def test_missing_file_fails(tmp_path):
    with pytest.raises(MeasureError):
        sparam.network(tmp_path / "none.dat")


def test_missing_column_fails(tmp_path):
    path = write(tmp_path / "a.dat", [("frequency", F), ("s_1_1", F * 0j), ("s_2_1", F * 0j)])
    with pytest.raises(MeasureError):
        sparam.network(path)


def test_garbled_line_fails(tmp_path):
    path = two_port(tmp_path / "a.dat", 0.1, 5.0, 0.01, 0.0)
    lines = path.read_text().splitlines()
    lines[5] = lines[5].replace("e", "x", 1)
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(MeasureError):
        sparam.network(path)


def test_short_sweep_fails(tmp_path):
    f = np.linspace(0.5e9, 15e9, 50)
    net = sparam.network(two_port(tmp_path / "a.dat", 0.1, 5.0, 0.01, 0.0, f=f))
    with pytest.raises(MeasureError):
        sparam.figures(net)


def test_complex_output_match_known_answer(tmp_path):
    # S22 = 0.5j: a conjugated load reflection moves the gain by about 8 dB
    result = sparam.figures(sparam.network(two_port(tmp_path / "a.dat", 0.1, 5.0, 0.01, 0.5j)))
    gamma = gamma_150ff(14e9)
    exact = 20 * np.log10(abs(5.0 * (1 + gamma) / (1 - 0.5j * gamma)))
    slipped = 20 * np.log10(abs(5.0 * (1 + np.conj(gamma)) / (1 - 0.5j * np.conj(gamma))))
    assert abs(exact - slipped) > 6.0
    assert result["gain_14ghz_db"] == pytest.approx(exact, abs=1e-6)


def test_complex_transmission_phase_is_kept(tmp_path):
    # a sign slip in the imaginary column of S21 or S22 changes this gain
    s21 = 3.0 - 4.0j
    result = sparam.figures(sparam.network(two_port(tmp_path / "a.dat", 0.1, s21, 0.01, 0.3 + 0.4j)))
    gamma = gamma_150ff(14e9)
    exact = 20 * np.log10(abs(s21 * (1 + gamma) / (1 - (0.3 + 0.4j) * gamma)))
    flipped = 20 * np.log10(abs(s21 * (1 + gamma) / (1 - (0.3 - 0.4j) * gamma)))
    assert abs(exact - flipped) > 1.0
    assert result["gain_14ghz_db"] == pytest.approx(exact, abs=1e-6)


def test_flatness_is_exact(tmp_path):
    s21 = np.full(F.shape, 5.0 + 0j)
    s21[np.argmin(abs(F - 12e9))] = 2.5
    s21[np.argmin(abs(F - 16e9))] = 7.0
    result = sparam.figures(sparam.network(two_port(tmp_path / "a.dat", 0.1, s21, 0.01, 0.0)))
    gain = 20 * np.log10(np.abs(s21 * (1 + gamma_150ff(F))))
    band = (F >= 10e9) & (F <= 18e9)
    assert result["gain_flat_db"] == pytest.approx(gain[band].max() - gain[band].min(), abs=1e-9)


@pytest.mark.parametrize("dip_at", [9.5e9, 18.6e9])
def test_gain_dip_outside_band_is_ignored(tmp_path, dip_at):
    s21 = np.full(F.shape, 5.0 + 0j)
    s21[np.argmin(abs(F - dip_at))] = 0.5
    result = sparam.figures(sparam.network(two_port(tmp_path / "a.dat", 0.1, s21, 0.01, 0.0)))
    gain = 20 * np.log10(np.abs(5.0 * (1 + gamma_150ff(F))))
    band = (F >= 10e9) & (F <= 18e9)
    assert result["gain_min_db"] == pytest.approx(gain[band].min(), abs=1e-9)


@pytest.mark.parametrize("peak_at", [10.4e9, 17.6e9])
def test_s11_peak_between_band_edges_is_ignored(tmp_path, peak_at):
    # inside the gain band but outside 11 to 17 GHz
    s11 = np.full(F.shape, 0.1 + 0j)
    s11[np.argmin(abs(F - peak_at))] = 0.9
    result = sparam.figures(sparam.network(two_port(tmp_path / "a.dat", s11, 5.0, 0.01, 0.0)))
    assert result["s11_max_db"] == pytest.approx(20 * np.log10(0.1), abs=1e-9)


def mu_of(s11, s21, s12, s22):
    delta = s11 * s22 - s12 * s21
    return (1 - abs(s11) ** 2) / (abs(s22 - delta * np.conj(s11)) + abs(s12 * s21))


@pytest.mark.parametrize("low_at, high_at", [(5e9, 30e9), (30e9, 5e9)])
def test_mu_takes_the_least_in_either_order(tmp_path, low_at, high_at):
    s11 = np.full(F.shape, 0.3 + 0j)
    s11[np.argmin(abs(F - low_at))] = 0.7
    s11[np.argmin(abs(F - high_at))] = 0.1
    s11[np.argmin(abs(F - 0.5e9))] = 0.95  # below 1 GHz, must not count
    result = sparam.figures(sparam.network(two_port(tmp_path / "a.dat", s11, 5.0, 0.05, 0.3)))
    assert result["mu_min"] == pytest.approx(mu_of(0.7, 5.0, 0.05, 0.3), rel=1e-9)
    assert result["mu_band_min"] == pytest.approx(mu_of(0.3, 5.0, 0.05, 0.3), rel=1e-9)


def test_mu_inside_band_sees_an_in_band_dip(tmp_path):
    s11 = np.full(F.shape, 0.3 + 0j)
    s11[np.argmin(abs(F - 14e9))] = 0.6
    result = sparam.figures(sparam.network(two_port(tmp_path / "a.dat", s11, 5.0, 0.05, 0.3)))
    assert result["mu_band_min"] == pytest.approx(mu_of(0.6, 5.0, 0.05, 0.3), rel=1e-9)
    assert result["mu_min"] == pytest.approx(result["mu_band_min"], rel=1e-12)
