import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))

import duty  # noqa: E402


def test_the_logic_keeps_the_highest_code_below_half(tmp_path):
    # duty in percent at code 0 and its step a code, one line per phase
    lines = [[44.1, 0.4], [40.3, 0.4], [56.0, 0.1], [30.0, 0.1]]
    records = duty.trim_search(str(tmp_path), dict(seeds=[1], synthetic=lines))
    record = records[1]
    assert record["codes"] == [14, 24, 0, 31]
    assert record["trim_failed"] == 1
    assert len(record["trials"]) == 20
    assert record["trials"][0] == [16, 16, 16, 16]
    assert [trial[0] for trial in record["trials"][:5]] == [16, 8, 12, 14, 15]


def test_a_seed_inside_the_range_is_not_flagged(tmp_path):
    lines = [[47.9, 0.25], [46.2, 0.3], [45.05, 0.4], [48.3, 0.2]]
    records = duty.trim_search(str(tmp_path), dict(seeds=[3, 4], synthetic=lines))
    for seed in (3, 4):
        assert records[seed]["codes"] == [8, 12, 12, 8]
        assert records[seed]["trim_failed"] == 0
