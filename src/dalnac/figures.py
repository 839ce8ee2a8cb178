"""Figures measured by the benches, per model corner, as the judge reads them.

A corner is one combination of the kit's corner-library sections (mos, res, cap). Units:
frequencies in GHz, S21/S11/NF in dB, IIP3 in dBm, PDC in mW; K and |Delta| are plain.
The benches write one ``figures.json`` per cell; the judge reads it back. Data flows one
way: benches -> figures -> judge.
"""
from __future__ import annotations

import json
import math
from dataclasses import dataclass, field
from pathlib import Path


@dataclass(frozen=True)
class Corner:
    """One combination of corner-library sections, e.g. Corner('mos_tt','res_typ','cap_typ')."""

    mos: str
    res: str
    cap: str

    @property
    def name(self) -> str:
        return f"{self.mos}/{self.res}/{self.cap}"

    @classmethod
    def parse(cls, name: str) -> "Corner":
        parts = name.split("/")
        if len(parts) != 3:
            raise ValueError(f"corner name {name!r} is not mos/res/cap")
        return cls(*parts)


@dataclass
class Sweep:
    """Values of one figure over a frequency grid (GHz)."""

    freq_ghz: list[float]
    values: list[float]

    def __post_init__(self) -> None:
        if len(self.freq_ghz) != len(self.values):
            raise ValueError("sweep: frequency and value lists differ in length")
        if not self.freq_ghz:
            raise ValueError("sweep: no points")
        for v in self.values:
            if not isinstance(v, (int, float)) or math.isnan(v):
                raise ValueError(f"sweep: value {v!r} is not a number")


@dataclass
class CornerFigures:
    """Everything the benches measured at one corner; ``runs`` names the run folder of each."""

    corner: Corner
    s21_db: Sweep
    s11_db: Sweep
    nf_db: Sweep
    k: Sweep
    delta: Sweep
    iip3_dbm: float
    pdc_mw: float
    runs: dict[str, str] = field(default_factory=dict)

    def to_json(self) -> dict:
        out = {"corner": self.corner.name, "iip3_dbm": self.iip3_dbm, "pdc_mw": self.pdc_mw,
               "runs": dict(self.runs)}
        for key in ("s21_db", "s11_db", "nf_db", "k", "delta"):
            sw: Sweep = getattr(self, key)
            out[key] = {"freq_ghz": list(sw.freq_ghz), "values": list(sw.values)}
        return out

    @classmethod
    def from_json(cls, data: dict) -> "CornerFigures":
        sweeps = {key: Sweep(data[key]["freq_ghz"], data[key]["values"])
                  for key in ("s21_db", "s11_db", "nf_db", "k", "delta")}
        return cls(corner=Corner.parse(data["corner"]), iip3_dbm=float(data["iip3_dbm"]),
                   pdc_mw=float(data["pdc_mw"]), runs=dict(data.get("runs", {})), **sweeps)


def write(path: Path, cell: str, figures: list[CornerFigures]) -> None:
    """Write the figures of ``cell`` at every corner to ``path`` (JSON)."""
    Path(path).write_text(json.dumps(
        {"cell": cell, "corners": [f.to_json() for f in figures]}, indent=1))


def read(path: Path) -> tuple[str, list[CornerFigures]]:
    """Read back what :func:`write` wrote; a missing or garbled file raises."""
    data = json.loads(Path(path).read_text())
    corners = [CornerFigures.from_json(c) for c in data["corners"]]
    if not corners:
        raise ValueError(f"{path}: no corners")
    return data["cell"], corners
