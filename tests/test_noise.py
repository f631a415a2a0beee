import numpy as np
import pytest

from meas import noise
from meas.wrdata import MeasureError, read
from wrdata_files import write

F = np.linspace(10e9, 18e9, 81)


def table(tmp_path, total, source, extra=()):
    return read(write(tmp_path / "n.dat", [("frequency", F), ("onoise_spectrum", total),
                                           ("onoise_rsig", source), *extra]))


def test_noise_figure_known_answer(tmp_path):
    source = np.full(F.shape, 4e-9)
    result = noise.figures(table(tmp_path, np.sqrt(2) * source, source))
    assert result["nf_max_db"] == pytest.approx(10 * np.log10(2), abs=1e-9)


@pytest.mark.parametrize("worst_at", [10.2e9, 17.8e9])
def test_worst_noise_figure_in_either_order(tmp_path, worst_at):
    source = np.full(F.shape, 4e-9)
    total = 1.5 * source
    total[np.argmin(abs(F - worst_at))] = 3 * 4e-9
    result = noise.figures(table(tmp_path, total, source))
    assert result["nf_max_db"] == pytest.approx(20 * np.log10(3), abs=1e-9)


def test_contribution_shares(tmp_path):
    source = np.full(F.shape, 3e-9)
    series = np.full(F.shape, 3e-9)
    shunt = np.full(F.shape, 4e-9)
    total = np.sqrt(source**2 + series**2 + shunt**2)
    data = table(tmp_path, total, source, [("onoise_rser", series), ("onoise_rpar", shunt)])
    result = noise.figures(data, groups=[noise.parse_group("l2=onoise_rser+onoise_rpar"),
                                         noise.parse_group("shunt=onoise_rpar")])
    assert result["share_l2_14ghz_pct"] == pytest.approx(100 * 25 / 34, abs=1e-6)
    assert result["share_shunt_14ghz_pct"] == pytest.approx(100 * 16 / 34, abs=1e-6)


def test_malformed_group_fails():
    with pytest.raises(MeasureError):
        noise.parse_group("m1")


def test_source_above_total_fails(tmp_path):
    source = np.full(F.shape, 4e-9)
    with pytest.raises(MeasureError):
        noise.figures(table(tmp_path, 0.5 * source, source))


def test_missing_source_vector_fails(tmp_path):
    data = read(write(tmp_path / "n.dat", [("frequency", F), ("onoise_spectrum", F * 0 + 1e-9)]))
    with pytest.raises(MeasureError):
        noise.figures(data)


def test_garbled_file_fails(tmp_path):
    path = tmp_path / "n.dat"
    path.write_text(" frequency onoise_spectrum onoise_rsig\n 1e10 nan 1e-9\n")
    with pytest.raises(MeasureError):
        read(path)
