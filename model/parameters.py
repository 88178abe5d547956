import dataclasses
import json
from pathlib import Path

import numpy as np

BANDS = 64
WEAK_CODES = 8


def hold_code(ndiv):
    """The hold pump code that the logic sets at ratio N (rtl/pll_core.sv, icp_follow): Iw = 2.5 uA x (4 + code)
    falls as 1 / N, so that the hold loop's gain Iw Kvco / N stays flat while Kvco grows as f^2."""
    if ndiv <= 10:
        return 7
    if ndiv >= 24:
        return 0
    return (24 - ndiv) >> 1


@dataclasses.dataclass
class LoopParameters:
    """Inputs of the stepping and linear loop models, in SI units."""

    corner: str
    vdd_v: float
    fref_hz: float

    # ring tuning curve, one list of frequencies per band code
    tuning_vctrl_v: list
    tuning_frequency_hz: list
    half_step: float

    # pumps
    strong_vctrl_v: list
    strong_up_a: list
    strong_down_a: list
    weak_vctrl_v: list
    weak_up_a: list
    weak_down_a: list

    # filter and precharge
    r_ohm: float
    c1_f: float
    c2_f: float
    vmid_v: float
    precharge_tau_s: float

    # detector and lock indicator
    pfd_reset_s: float
    lockind_tau_s: float
    lockind_assert_deg: float
    lockind_release_deg: float

    # divider
    div_delay_s: float
    div_q_offset_deg: float
    restart_latency_s: float

    # linear model
    kvco_low_hz_per_v: float
    kvco_high_hz_per_v: float

    source: str

    def __post_init__(self):
        self.check()

    def check(self):
        vctrl = np.asarray(self.tuning_vctrl_v, dtype=float)
        if vctrl.ndim != 1 or vctrl.size < 2 or np.any(np.diff(vctrl) <= 0):
            raise ValueError("tuning_vctrl_v must hold two or more increasing voltages")
        frequency = np.asarray(self.tuning_frequency_hz, dtype=float)
        if frequency.shape != (BANDS, vctrl.size):
            raise ValueError(f"tuning_frequency_hz must be {BANDS} lists of {vctrl.size} frequencies")

        for name in ("strong", "weak"):
            points = np.asarray(getattr(self, f"{name}_vctrl_v"), dtype=float)
            if points.ndim != 1 or points.size < 2 or np.any(np.diff(points) <= 0):
                raise ValueError(f"{name}_vctrl_v must hold two or more increasing voltages")
        strong_shape = (len(self.strong_vctrl_v),)
        weak_shape = (WEAK_CODES, len(self.weak_vctrl_v))
        for name, shape in (("strong_up_a", strong_shape), ("strong_down_a", strong_shape),
                            ("weak_up_a", weak_shape), ("weak_down_a", weak_shape)):
            if np.shape(getattr(self, name)) != shape:
                raise ValueError(f"{name} must have the shape {shape}")

        for field in dataclasses.fields(self):
            value = getattr(self, field.name)
            if field.type is float and not np.isfinite(value):
                raise ValueError(f"{field.name} is not finite")
        for name in ("fref_hz", "r_ohm", "c1_f", "c2_f", "precharge_tau_s", "lockind_tau_s"):
            if getattr(self, name) <= 0:
                raise ValueError(f"{name} must be positive")

    def to_json(self, path):
        Path(path).write_text(json.dumps(dataclasses.asdict(self), indent=1) + "\n")

    @classmethod
    def from_json(cls, path):
        values = json.loads(Path(path).read_text())
        names = {field.name for field in dataclasses.fields(cls)}
        missing = names - values.keys()
        extra = values.keys() - names
        if missing or extra:
            raise ValueError(f"{path}: missing {sorted(missing)}, unknown {sorted(extra)}")
        return cls(**values)
