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


def search_band(vctrl, frequency, vmid, half_step, target):
    """The band that the logic's search ends on: the highest code whose ring, slowed by the half step with
    vctrl precharged to vmid, runs below the target (rtl/pll_core.sv, found_band)."""
    gated = [float(np.interp(vmid, vctrl, row)) * (1 + half_step) for row in frequency]
    slow = [band for band in range(len(gated)) if gated[band] < target]
    if not slow or slow[-1] == len(gated) - 1:
        raise ValueError(f"the search for {target / 1e9:.4f} GHz ends at the edge of the bank, "
                         f"{'no band is slow' if not slow else 'every band is slow'}")
    return slow[-1]


@dataclasses.dataclass
class LoopValues:
    """What the linear loop is built from: pumps, filter, and each band in use with its Kvco and varactor load."""

    fref_hz: float

    # pumps
    strong_vctrl_v: list
    strong_up_a: list
    strong_down_a: list
    weak_vctrl_v: list
    weak_up_a: list
    weak_down_a: list

    # filter
    r_ohm: float
    c1_f: float
    c2_f: float

    # ring-swept bands: Kvco and the varactors' load on vctrl, one list per band code on band_vctrl_v
    band_codes: list
    band_vctrl_v: list
    band_kvco_hz_per_v: list
    band_varactor_f: list

    def __post_init__(self):
        self.check()

    def check(self):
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

        codes = list(self.band_codes)
        if len(set(codes)) != len(codes) or any(not 0 <= code < BANDS for code in codes):
            raise ValueError(f"band_codes must hold distinct codes from 0 to {BANDS - 1}")
        if codes:
            points = np.asarray(self.band_vctrl_v, dtype=float)
            if points.ndim != 1 or points.size < 2 or np.any(np.diff(points) <= 0):
                raise ValueError("band_vctrl_v must hold two or more increasing voltages")
        band_shape = (len(codes), len(self.band_vctrl_v)) if codes else (0,)
        for name in ("band_kvco_hz_per_v", "band_varactor_f"):
            if np.shape(getattr(self, name)) != band_shape:
                raise ValueError(f"{name} must have the shape {band_shape}")

        for field in dataclasses.fields(self):
            value = getattr(self, field.name)
            if field.type is float and not np.isfinite(value):
                raise ValueError(f"{field.name} is not finite")
        for name in ("fref_hz", "r_ohm", "c1_f", "c2_f"):
            if getattr(self, name) <= 0:
                raise ValueError(f"{name} must be positive")

    def pump_current(self, mode, ndiv, vctrl):
        """Mean of up and down at vctrl: the strong pump in acquisition, the weak pump at N's code in hold."""
        if mode == "acquisition":
            voltages, up, down = self.strong_vctrl_v, self.strong_up_a, self.strong_down_a
        elif mode == "hold":
            code = hold_code(ndiv)
            voltages, up, down = self.weak_vctrl_v, self.weak_up_a[code], self.weak_down_a[code]
        else:
            raise ValueError(f"no loop mode {mode}")
        return float(np.interp(vctrl, voltages, up) + np.interp(vctrl, voltages, down)) / 2

    def band_values(self, band, vctrl):
        """Kvco (Hz/V) and varactor load (F) of a swept band at vctrl."""
        if band not in self.band_codes:
            raise ValueError(f"band {band} has no ring sweep, so it has no Kvco or varactor load")
        if not self.band_vctrl_v[0] <= vctrl <= self.band_vctrl_v[-1]:
            raise ValueError(f"vctrl {vctrl:.4f} V lies outside the swept {self.band_vctrl_v[0]:.3f} to "
                             f"{self.band_vctrl_v[-1]:.3f} V")
        row = self.band_codes.index(band)
        return (float(np.interp(vctrl, self.band_vctrl_v, self.band_kvco_hz_per_v[row])),
                float(np.interp(vctrl, self.band_vctrl_v, self.band_varactor_f[row])))


@dataclasses.dataclass
class LoopParameters(LoopValues):
    """Inputs of the stepping and linear loop models, in SI units."""

    corner: str
    vdd_v: float

    # ring tuning curve, one list of frequencies per band code
    tuning_vctrl_v: list
    tuning_frequency_hz: list
    half_step: float

    # precharge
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

    source: str

    def check(self):
        super().check()
        vctrl = np.asarray(self.tuning_vctrl_v, dtype=float)
        if vctrl.ndim != 1 or vctrl.size < 2 or np.any(np.diff(vctrl) <= 0):
            raise ValueError("tuning_vctrl_v must hold two or more increasing voltages")
        frequency = np.asarray(self.tuning_frequency_hz, dtype=float)
        if frequency.shape != (BANDS, vctrl.size):
            raise ValueError(f"tuning_frequency_hz must be {BANDS} lists of {vctrl.size} frequencies")
        for name in ("precharge_tau_s", "lockind_tau_s"):
            if getattr(self, name) <= 0:
                raise ValueError(f"{name} must be positive")

    def search_band(self, ndiv):
        return search_band(self.tuning_vctrl_v, self.tuning_frequency_hz, self.vmid_v, self.half_step,
                           ndiv * self.fref_hz)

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
