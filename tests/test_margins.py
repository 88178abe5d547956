import json
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))

import margins  # noqa: E402

KIT = """.subckt PM_INV%A vss 1 2
c1 1 vss 0.01f
.ends PM_INV%A
.subckt INVx1 VSS VDD A Y
x_PM_INV%A vss A
+ N_1 PM_INV%A
NM0 Y A VSS VSS nmos_rvt L=2e-08 nfin=1
.ends INVx1
.subckt BUFx2 VSS VDD A Y
x1 VSS VDD A m INVx1
x2 VSS VDD m Y INVx1
.ends BUFx2
.subckt unused VSS
.ends unused
"""


def test_figures_keep_name_value_lines_only():
    text = "osc: corner tt\nf_low_ghz = 3.1234\nnote: a = b\noverlap_pct = -2.5e1\n  jitter_ps = 1.2  \nf_low_ghz = 3.2\n"
    assert margins.figures(text) == {"f_low_ghz": 3.2, "overlap_pct": -25.0, "jitter_ps": 1.2}


def test_garbled_figure_is_not_read():
    assert margins.figures("spur_dbc = -4x\nlock = yes\n") == {}


def test_kit_cells_come_before_their_user_once(tmp_path):
    kit_path = tmp_path / "kit.sp"
    kit_path.write_text(KIT)
    kit = margins.kit_cells(kit_path)
    lines = margins.with_parts("BUFX2", kit, set())
    starts = [line.split()[1] for line in lines if line.startswith(".subckt")]
    assert starts == ["PM_INV%A", "INVx1", "BUFx2"]


def test_header_doubles_the_wire_load_only():
    text = margins.header("ss_hot")
    assert ".param wire_scale=2\n" in text
    assert ".param res_scale=1.2\n" in text and ".temp 125\n" in text and ".param vdd=0.665\n" in text


def test_environment_names_every_signoff_variable(tmp_path):
    values = margins.environment("ff_cold", str(tmp_path))
    assert values["SIGNOFF_WIRE_SCALE"] == "2.0"
    assert values["SIGNOFF_CAP_SCALE"] == "0.8"
    assert values["SIGNOFF_TEMP"] == "-40"
    assert values["SIGNOFF_NETLIST"].endswith("cells.spice")
    assert {"SIGNOFF_HEADER", "SIGNOFF_DIR", "SIGNOFF_CORNER", "SIGNOFF_VDD", "SIGNOFF_PROCESS",
            "SIGNOFF_RES_SCALE", "SIGNOFF_SEED"} <= set(values)


def test_stand_in_bench_runs_and_missing_bench_is_reported(tmp_path):
    configuration = tmp_path / "stand_in.toml"
    configuration.write_text(
        '[[bench]]\nname = "osc"\n'
        'command = "python3 -c \\"import os; print(\'wire_scale = \' + os.environ[\'SIGNOFF_WIRE_SCALE\'])\\""\n'
        'cell = []\n'
        '[[bench]]\nname = "loop"\ncommand = "exit 3"\ncell = []\n')
    output = tmp_path / "out"
    code = margins.main(["--configuration", str(configuration), "--output", str(output), "--corner", "tt",
                         "--bench", "osc", "--bench", "loop", "--bench", "duty", "--jobs", "2"])
    assert code == 1
    runs = {run["bench"]: run for run in json.loads((output / "results.json").read_text())["runs"]}
    assert runs["osc"]["exit_code"] == 0 and runs["osc"]["figures"] == {"wire_scale": 2.0}
    assert runs["loop"]["exit_code"] == 3
    assert runs["duty"]["status"] == "not run"
    assert (output / "osc" / "tt" / "header.spice").read_text().count("wire_scale=2") == 1


def test_unknown_corner_fails():
    with pytest.raises(SystemExit):
        margins.main(["--corner", "ss_cold", "--bench", "osc"])
