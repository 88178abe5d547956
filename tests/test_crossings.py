import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))

import corner  # noqa: E402
import crossings  # noqa: E402

ENTRY = """[[crossing]]
name = "{name}"
process = "ss"
vdd = 0.665
temp = -40
params = {{res_scale = 1.2, cap_scale = 1.2, wire_scale = 1.0}}
about = "test"
"""


def test_the_four_crossings():
    found = corner.crossings()
    assert set(found) == {"ss_cold", "ff_hot", "ss_hot_rc_low", "ff_cold_rc_high"}
    assert (found["ss_cold"]["process"], found["ss_cold"]["temp"]) == ("ss", -40)
    assert (found["ff_hot"]["vdd"], found["ff_hot"]["temp"]) == (0.665, 125)
    assert found["ss_hot_rc_low"]["params"]["cap_scale"] == 0.8
    assert found["ff_cold_rc_high"]["params"]["res_scale"] == 1.2


def test_crossing_header_and_signoff_header():
    text = corner.header("ff_hot")
    assert "7nm_FF.pm" in text and ".temp 125\n" in text and ".param vdd=0.665\n" in text
    assert ".param cap_scale=0.8\n" in text
    assert ".temp 25\n" in corner.header("tt")


def test_unknown_name_fails():
    with pytest.raises(SystemExit):
        corner.setting("nokit")


def test_missing_field_fails(tmp_path):
    path = tmp_path / "bad.toml"
    path.write_text(ENTRY.format(name="cold").replace('about = "test"\n', ""))
    with pytest.raises(ValueError):
        corner.crossings(path)


def test_signoff_name_is_refused(tmp_path):
    path = tmp_path / "bad.toml"
    path.write_text(ENTRY.format(name="ss_hot"))
    with pytest.raises(ValueError):
        corner.crossings(path)


def test_empty_file_fails(tmp_path):
    path = tmp_path / "empty.toml"
    path.write_text("")
    with pytest.raises(ValueError):
        corner.crossings(path)


def test_verdicts_and_table():
    record = crossings.Record("filter", "tb_filter.sp", "ss_cold")
    record.at_most("precharge_ns", 150.0, 200, "ns")
    record.at_most("late_ns", 250.0, 200, "ns")
    record.at_least("f_high_ghz", 4.4, 4.5, "GHz")
    assert [row["passed"] for row in record.rows] == [True, False, False]
    assert record.failed()
    result = record.as_dict()
    assert result["status"] == "fail"
    assert "FAIL" in crossings.table([result])


def test_a_run_error_fails_with_no_figures():
    record = crossings.Record("divider", "tb_div.sp", "ss_cold")
    record.error = "RuntimeError: no operating point"
    result = record.as_dict()
    assert result["status"] == "fail"
    assert "no operating point" in crossings.table([result])


def test_numpy_figures_are_written_as_plain_values():
    import json

    import numpy as np

    record = crossings.Record("ring", "osc.py", "ff_hot")
    record.at_least("f_high_ghz", np.float64(6.8), 4.5, "GHz")
    text = json.dumps(record.as_dict())
    assert '"passed": true' in text and "6.8" in text
