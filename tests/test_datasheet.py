import pytest

from horlux.datasheet import TableError, main, read_values, table, worst

VALUES = """row,where,value,unit,netlist
bw_high,tt,1250,MHz,schematic
bw_high,ss_cold,1075,MHz,schematic
z_high,tt iavg=0,69.9,dBOhm,schematic
z_high,tt iavg=500u,71.5,dBOhm,schematic
offset,ff_cold sample 3,-4.0,mV,schematic
offset,ff_cold sample 4,6.5,mV,schematic
"""

ROWS = [("bw_high", "ac.bw_high_mhz", 600, None, False),
        ("z_high", "ac.z_high_dbohm", 68, 72, False),
        ("offset", "offset.vos_mv", -15, 15, False),
        ("model_bw", "model.bw_error_pct", -10, 10, False)]


def write(tmp_path, text):
    path = tmp_path / "values.csv"
    path.write_text(text)
    return path


def test_worst_of_a_band_is_the_value_nearest_a_limit_in_both_orders():
    assert worst([69.9, 71.5], 68, 72) == 71.5
    assert worst([71.5, 69.9], 68, 72) == 71.5
    assert worst([-4.0, 6.5], -15, 15) == 6.5
    assert worst([-12.0, 6.5], -15, 15) == -12.0


def test_worst_of_a_least_bound_is_the_smallest_in_both_orders():
    assert worst([1250, 1075], 600, None) == 1075
    assert worst([1075, 1250], 600, None) == 1075
    assert worst([2.0, 5.0], None, 9) == 5.0


def test_table_gives_each_corner_and_source(tmp_path):
    values, units = read_values(write(tmp_path, VALUES))
    text = table(ROWS, values, units)
    lines = {line.split()[0]: line.split() for line in text.splitlines() if line and line[0].isalpha()}
    assert lines["bw_high"][4:6] == ["1250", "1075"]
    assert "71.5" in lines["z_high"] and "69.9" not in lines["z_high"]
    assert "6.5" in lines["offset"] and "-4" not in lines["offset"]
    assert lines["model_bw"][-1] == "model"
    assert "not measured" in text


def test_missing_and_garbled_values_fail(tmp_path):
    with pytest.raises(TableError):
        read_values(tmp_path / "absent.csv")
    with pytest.raises(TableError):
        read_values(write(tmp_path, "row,where,value,unit\nbw_high,tt,fast,MHz\n"))
    with pytest.raises(TableError):
        read_values(write(tmp_path, "name,corner\nbw_high,tt\n"))
    assert main(["--values", str(tmp_path / "absent.csv"), "--out", str(tmp_path / "out.rst")]) == 1
