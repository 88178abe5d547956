import json
import sys
from pathlib import Path
from xml.etree import ElementTree

from cocotb_tools.runner import get_runner

ROOT = Path(__file__).resolve().parents[2]
HERE = Path(__file__).resolve().parent

# pll_cosim is left out, it only wraps pll_core for the transistor decks
SKIPPED = {"pll_cosim.sv"}


class SimulationError(RuntimeError):
    pass


def rtl_sources(rtl_dir=None):
    folder = Path(rtl_dir) if rtl_dir else ROOT / "rtl"
    sources = sorted(path for path in folder.glob("*.sv") if path.name not in SKIPPED)
    if not any(path.name == "pll_ctrl.sv" for path in sources):
        raise SimulationError(f"no pll_ctrl.sv in {folder}")
    return sources


def build(workdir, rtl_dir=None):
    workdir = Path(workdir).resolve()
    runner = get_runner("icarus")
    runner.build(sources=rtl_sources(rtl_dir), hdl_toplevel="pll_ctrl", build_dir=Path(workdir) / "sim_build",
                 timescale=("1ps", "1ps"), always=True, log_file=Path(workdir) / "build.log")
    return runner


def run(runner, workdir, plan, seed=1):
    """Run every entry of plan as its own cocotb test and return their records by name.

    A crash or an entry without a record raises, so a failed simulation is never read as a miss.
    """
    workdir = Path(workdir).resolve()
    plan_path = workdir / "plan.json"
    records_path = workdir / "records.jsonl"
    plan_path.write_text(json.dumps(plan, indent=1))
    records_path.write_text("")
    environment = {
        "LOGIC_BENCH_PLAN": str(plan_path),
        "LOGIC_BENCH_RECORDS": str(records_path),
    }

    # the runner hands its own sys.path to the simulator as PYTHONPATH
    for folder in (str(HERE), str(ROOT)):
        if folder not in sys.path:
            sys.path.insert(0, folder)

    try:
        results = runner.test(test_module="logic_cases", hdl_toplevel="pll_ctrl", test_dir=HERE,
                              build_dir=workdir / "sim_build", results_xml=str(workdir / "results.xml"),
                              extra_env=environment, seed=seed, log_file=workdir / "sim.log")
    except SystemExit as stop:
        raise SimulationError(f"simulator exited with {stop.code}, see {workdir / 'sim.log'}") from None
    if not Path(results).is_file():
        raise SimulationError(f"no results from the simulator, see {workdir / 'sim.log'}")

    records = {}
    for line in records_path.read_text().splitlines():
        record = json.loads(line)
        records[record["name"]] = record

    # cocotb reports a test that ended on its time-out as a failure with SimTimeoutError
    for case in ElementTree.parse(results).getroot().iter("testcase"):
        for failure in list(case.iter("failure")) + list(case.iter("error")):
            text = (failure.get("message") or "") + (failure.text or "")
            if "SimTimeoutError" in text:
                raise SimulationError(f"{case.get('name')} ran into the simulator time-out")

    missing = [entry["name"] for entry in plan if entry["name"] not in records]
    if missing:
        raise SimulationError(f"no record for {', '.join(missing)}, see {workdir / 'sim.log'}")
    return records
