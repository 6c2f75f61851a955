# ---------------------------------------------------------------------------
# model_params.py  fitted parameters of the behavioural loop
# ---------------------------------------------------------------------------
"""Parameters of the behavioural loop, fitted at one corner.

The block benches and the model bench fill these from their own runs, and
every deck of the model reads them from here. ``runs`` names the run that
gave each figure, so that a model figure can name its sources.
"""

import dataclasses
import json
import math
from pathlib import Path

import numpy as np

BANDS = 8
FINE_CODES = 16


def _positive(name, value):
    if not isinstance(value, (int, float)) or not math.isfinite(value) or value <= 0:
        raise ValueError(f"{name} must be positive and finite, got {value!r}")


def _finite(name, value):
    if not isinstance(value, (int, float)) or not math.isfinite(value):
        raise ValueError(f"{name} must be finite, got {value!r}")


@dataclasses.dataclass
class ModelParams:
    corner: str
    vdd: float                 # supply, V
    vmid: float                # control voltage during the search, V
    tuning_hz: list            # [band][fine] VCO frequency at vctrl = vmid, Hz
    law_v: list                # vctrl points of the tuning law, V, increasing
    law_hz: list               # frequency change from vctrl = vmid at law_v, Hz
    icp_up: float              # pump source current, A
    icp_dn: float              # pump sink current, A
    r: float                   # filter zero resistor, ohm
    c1: float                  # series capacitor, F
    c2: float                  # shunt capacitor, F
    reset_overlap: float       # time both pump outputs are on, s
    divider_delay: float       # VCO edge to fb edge, s
    pd_err_window: float = 250e-12  # phase error beyond which pd_err samples high, s
    skew_ps: list = dataclasses.field(default_factory=lambda: [0.0, 0.0, 0.0])
                                    # untrimmed Ib, Q and Qb edges against I, late positive, ps
    trim_lsb_ps: float = 0.5        # delay of one bank LSB, ps
    window_offset_ps: list = dataclasses.field(default_factory=lambda: [0.0, 0.0, 0.0, 0.0])
                                    # sensor windows 0 to 3, read as longer spacing, ps
    sensor_settle: float = 10e-9    # rst fall to a right skew decision, s
    dac_settle: float = 420e-9      # fine DAC full-scale step into vfine to half a code, s
    cp_headroom: float = 0.1        # pump output voltage from a rail where the current falls off, V
    n: int = 32
    f_ref: float = 250e6
    runs: dict = dataclasses.field(default_factory=dict)

    def __post_init__(self):
        for name in ("vdd", "vmid", "icp_up", "icp_dn", "r", "c1", "c2", "f_ref"):
            _positive(name, getattr(self, name))
        _positive("n", self.n)
        for name, size in (("skew_ps", 3), ("window_offset_ps", 4)):
            values = getattr(self, name)
            if not isinstance(values, (list, tuple)) or len(values) != size:
                raise ValueError(f"{name} must hold {size} values, got {values!r}")
            for value in values:
                _finite(name, value)
        _positive("trim_lsb_ps", self.trim_lsb_ps)
        _positive("sensor_settle", self.sensor_settle)
        for name in ("reset_overlap", "divider_delay", "pd_err_window", "dac_settle",
                     "cp_headroom"):
            _finite(name, getattr(self, name))
            if getattr(self, name) < 0:
                raise ValueError(f"{name} must not be negative, got {getattr(self, name)!r}")

        table = np.asarray(self.tuning_hz, dtype=float)
        if table.shape != (BANDS, FINE_CODES):
            raise ValueError(f"tuning_hz must be {BANDS} by {FINE_CODES}, got {table.shape}")
        if not np.all(np.isfinite(table)) or np.any(table <= 0):
            raise ValueError("tuning_hz must hold positive finite frequencies")

        law_v = np.asarray(self.law_v, dtype=float)
        law_hz = np.asarray(self.law_hz, dtype=float)
        if law_v.ndim != 1 or law_v.size < 2 or law_v.shape != law_hz.shape:
            raise ValueError("law_v and law_hz must be equal 1-D lists of two or more points")
        if not (np.all(np.isfinite(law_v)) and np.all(np.isfinite(law_hz))):
            raise ValueError("the tuning law must be finite")
        if np.any(np.diff(law_v) <= 0):
            raise ValueError("law_v must increase")
        if not law_v[0] <= self.vmid <= law_v[-1]:
            raise ValueError("the tuning law must span vmid")

    # -----------------------------------------------------------------------
    # derived figures
    # -----------------------------------------------------------------------

    @property
    def icp(self):
        """Mean of the source and sink currents, A."""
        return 0.5 * (self.icp_up + self.icp_dn)

    def frequency(self, band, fine, vctrl):
        """VCO frequency at a code and control voltage, Hz."""
        shift = np.interp(vctrl, self.law_v, self.law_hz)
        return self.tuning_hz[band][fine] + float(shift)

    def kvco(self, vctrl=None):
        """Slope of the tuning law at vctrl (default vmid), Hz/V."""
        v = self.vmid if vctrl is None else vctrl
        return float(np.gradient(np.asarray(self.law_hz, dtype=float),
                                 np.asarray(self.law_v, dtype=float))[
            int(np.argmin(np.abs(np.asarray(self.law_v) - v)))])

    # -----------------------------------------------------------------------
    # files
    # -----------------------------------------------------------------------

    def to_json(self, path):
        Path(path).write_text(json.dumps(dataclasses.asdict(self), indent=1) + "\n")

    @classmethod
    def from_json(cls, path):
        try:
            data = json.loads(Path(path).read_text())
        except json.JSONDecodeError as error:
            raise ValueError(f"{path}: not JSON ({error})") from None
        names = {field.name for field in dataclasses.fields(cls)}
        unknown = set(data) - names
        if unknown:
            raise ValueError(f"{path}: unknown keys {sorted(unknown)}")
        return cls(**data)
