import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "tests" / "cocotb"))

import simulate  # noqa: E402

# 10 us of reference cycles, past the 3 us lock limit so that a slow lock still gives a figure
LIMIT_CYCLES = 2500


def lock_time_us(parameters_path, ndiv, workdir, seed=1):
    """Time from reset release to the lock flag, with pll_ctrl in Icarus around the stepping model."""
    workdir = Path(workdir)
    workdir.mkdir(parents=True, exist_ok=True)
    entry = dict(name=f"lock_time_n{ndiv}", kind="lock_time", parameters=str(Path(parameters_path).resolve()),
                 n=int(ndiv), write_ndiv=True, seed=int(seed), limit=LIMIT_CYCLES)

    runner = simulate.build(workdir)
    record = simulate.run(runner, workdir, [entry])[entry["name"]]
    if not record["passed"]:
        raise RuntimeError(f"lock at N = {ndiv} failed: {record['reason']}")
    return float(record["figures"]["lock_time_us"])
