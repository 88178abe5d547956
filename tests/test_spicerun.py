import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))), "benches"))
import spicerun  # noqa: E402

GOOD = """Circuit: tb
delay               =  3.640000e-11 targ=  1.036400e-09 trig=  1.000000e-09
width               =  2.500000e-10
Doing analysis at TEMP = 25.000000 and TNOM = 27.000000
binary raw file "tb.raw" of 2 bytes.
"""


def test_measures_read_by_name():
    values = spicerun.measures("tb", GOOD, 0, "tb.log")
    assert values["delay"] == pytest.approx(36.4e-12)
    assert values["width"] == pytest.approx(250e-12)
    assert set(values) == {"delay", "width"}


def test_exit_code_fails():
    with pytest.raises(spicerun.RunError, match="exit 1"):
        spicerun.measures("tb", GOOD, 1, "tb.log")


def test_failed_measure_fails_unless_allowed():
    output = GOOD + ".meas tran edge when v(out)=0.35 rise=3 failed!\n"
    with pytest.raises(spicerun.RunError, match="measures edge"):
        spicerun.measures("tb", output, 0, "tb.log")
    assert "edge" not in spicerun.measures("tb", output, 0, "tb.log", may_fail=("edge",))


@pytest.mark.parametrize("line", ["Error: unknown subckt: xdut", "doAnalyses: TRAN:  Timestep too small; time = 1e-09",
                                  "simulation aborted"])
def test_error_and_stop_lines_fail(line):
    with pytest.raises(spicerun.RunError):
        spicerun.measures("tb", GOOD + line + "\n", 0, "tb.log")
