import pytest

from meas import datasheet

LIMITS = {
    "spec": [
        {"name": "gain", "figure": "sp.gain_min_db", "min": 13.0, "unit": "dB", "about": "Gain"},
        {"name": "model_gain", "figure": "model.gain_err_db", "min": -1.0, "max": 1.0, "unit": "dB"},
        {"name": "nf", "figure": "nf.nf_max_db", "max": 5.0, "unit": "dB"},
        {"name": "power", "figure": "trim.power_mw", "max": 36.0, "unit": "mW", "corners": ["tt"]},
    ]
}


def write_values(path, rows):
    path.write_text("row,where,value,unit,netlist\n" + "".join(f"{r},{w},{v},dB,schematic\n" for r, w, v in rows))
    return path


def test_least_typical_greatest(tmp_path):
    values = datasheet.read_values([write_values(tmp_path / "v.csv", [
        ("gain", "tt", "17.75"), ("gain", "ss_hot", "13.44"), ("gain", "ff_cold", "19.89"),
        ("gain", "tt_sample_3", "1.0"), ("model_gain", "tt", "-0.0001"),
        ("power", "tt", "33.8"), ("power", "ff_cold", "37.2"),
    ])])
    text = datasheet.table(LIMITS, values, "a run", "extracted core")
    gain = next(line for line in text.splitlines() if line.startswith("| Gain"))
    assert "13.44 (ss_hot)" in gain and "| 17.75 |" in gain and "19.89 (ff_cold)" in gain
    assert "13 dB or more" in gain and gain.endswith("| extracted core |")
    model = next(line for line in text.splitlines() if "model_gain" in line)
    assert model.endswith("| model |") and "-1 dB or more and 1 dB or less" in model and "0.000 (tt)" in model
    # a row held at tt alone is not shown at the other corners
    power = next(line for line in text.splitlines() if "| power |" in line)
    assert "33.8 (tt)" in power and "37.2" not in power
    # a sample of the mismatch run is not a corner, and a row with no value is left out
    assert "1 (tt_sample_3)" not in text and "| nf |" not in text


def test_garbled_value_fails(tmp_path):
    with pytest.raises(SystemExit):
        datasheet.read_values([write_values(tmp_path / "v.csv", [("gain", "tt", "nan?")])])


def test_not_a_values_file_fails(tmp_path):
    path = tmp_path / "v.csv"
    path.write_text("a,b\n1,2\n")
    with pytest.raises(SystemExit):
        datasheet.read_values([path])


def test_markers_required(tmp_path):
    sheet = tmp_path / "sheet.md"
    sheet.write_text("# Datasheet\n\nno markers\n")
    limits = tmp_path / "limits.toml"
    limits.write_text('[[spec]]\nname = "gain"\nfigure = "sp.gain_min_db"\nmin = 13.0\n')
    values = write_values(tmp_path / "v.csv", [("gain", "tt", "17.0")])
    with pytest.raises(SystemExit):
        datasheet.main([str(sheet), str(limits), "run", "--transistors", "x", str(values)])


def test_table_between_markers(tmp_path):
    sheet = tmp_path / "sheet.md"
    sheet.write_text(f"head\n{datasheet.BEGIN}\nold\n{datasheet.END}\ntail\n")
    limits = tmp_path / "limits.toml"
    limits.write_text('[[spec]]\nname = "gain"\nfigure = "sp.gain_min_db"\nmin = 13.0\nunit = "dB"\n')
    values = write_values(tmp_path / "v.csv", [("gain", "tt", "17.0"), ("gain", "ss_hot", "13.5")])
    datasheet.main([str(sheet), str(limits), "make datasheet", "--transistors", "x", str(values)])
    text = sheet.read_text()
    assert text.startswith("head\n") and text.endswith("tail\n") and "old" not in text
    assert "13.5 (ss_hot)" in text and "from make datasheet" in text
