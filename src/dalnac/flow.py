"""The spine flow: description -> cell -> GDS + netlist -> DRC, LVS, guard-ring rule ->
RC extraction -> post-layout DC drift -> corner benches -> judged figures -> report.

    python -m dalnac.flow lna_core_small [--build build] [--corners ci|full]
                                         [--steps gen,drc,lvs,guard,pex,drift,sim,judge]
                                         [--cores N]

Every step is a gate: a step that fails or cannot run makes the flow exit non-zero, and
the steps after it that need its output are recorded as not run, with that reason. The
record of each step (verdict, seconds, summary) goes to <build>/<cell>/flow.json and a
report to <build>/<cell>/report.md. Times in s.
"""
from __future__ import annotations

import argparse
import datetime as _dt
import importlib
import json
import os
import sys
import time
import traceback
from dataclasses import asdict, dataclass, field
from pathlib import Path

from dalnac import figures as figures_io
from dalnac import pdk

DESIGNS = {"lna_core_small": "dalnac.designs.lna_core_small"}
STEPS = ("gen", "drc", "lvs", "guard", "pex", "drift", "sim", "judge")
NEEDS = {"drc": "gen", "lvs": "gen", "guard": "gen", "pex": "gen", "drift": "pex", "sim": "pex",
         "judge": "sim"}
STALE_OUTPUTS = ("judge.txt", "judge.md")
"""Files of an earlier run's judge, removed as a run starts (CI prints judge.txt)."""
PEX_THREADS = 4
"""kpex's worker threads (a count)."""


@dataclass
class Step:
    name: str
    ok: bool | None = None          # None: not run
    seconds: float = 0.0
    summary: str = ""
    data: dict = field(default_factory=dict)


def ci_corners(limits) -> list[figures_io.Corner]:
    """The typical combination and the extremes CI runs on every landing: slow (ss, wcs,
    wcs) and fast (ff, bcs, bcs), at least ci_min_extremes of the specification's set."""
    c = limits.corners
    chosen = [figures_io.Corner("mos_ss", "res_wcs", "cap_wcs"),
              figures_io.Corner("mos_ff", "res_bcs", "cap_bcs")]
    extremes = set(c.extremes)
    for corner in chosen:
        if corner not in extremes:
            raise ValueError(f"CI corner {corner.name} is not one of the specification's extremes")
    if len(chosen) < c.ci_min_extremes:
        raise ValueError(f"CI runs {len(chosen)} extremes, the specification asks {c.ci_min_extremes}")
    return [c.typical] + chosen


def full_corners(limits) -> list[figures_io.Corner]:
    """The typical combination and all 16 extremes of the specification."""
    return [limits.corners.typical] + list(limits.corners.extremes)


class Flow:
    """Runs the steps for one design into ``build/<cell>``; see the module docstring."""

    def __init__(self, cell: str, build: Path, corners: str = "ci", cores: int | None = None,
                 command: str | None = None):
        if cell not in DESIGNS:
            raise SystemExit(f"flow: unknown design {cell!r}; known: {', '.join(DESIGNS)}")
        self.cell = cell
        self.dir = (Path(build) / cell).resolve()
        self.corner_set = corners
        from dalnac.provenance import cores as available

        self.cores = cores or available()
        self.steps: dict[str, Step] = {s: Step(s) for s in STEPS}
        self.design = importlib.import_module(DESIGNS[cell])
        self.command = command or f"python -m dalnac.flow {cell} --corners {corners}"
        from dalnac.provenance import provenance
        self.provenance = provenance(self.command)   # the sources as the run starts
        self.gds = self.dir / f"{cell}.gds"
        self.spice = self.dir / f"{cell}.spice"

    # -- steps ----------------------------------------------------------------------------
    def gen(self, st: Step) -> None:
        from dalnac.netlist import emit

        import klayout.db as kdb

        cell = self.design.build()
        emit(cell, self.dir)
        ly = kdb.Layout()
        ly.read(str(self.gds))
        bb = ly.top_cell().dbbox()      # devices included, um
        st.data = {"gds": str(self.gds), "spice": str(self.spice), "devices": len(cell.devices),
                   "area_mm2": bb.width() * bb.height() * 1e-6,
                   "bbox_um": [bb.left, bb.bottom, bb.right, bb.top],
                   "pins": [p.name for p in cell.pins], "bias": self.design.bias()}
        st.ok = True
        st.summary = (f"{len(cell.devices)} devices, {bb.width():.1f} x {bb.height():.1f} um "
                      f"({st.data['area_mm2']:.4f} mm2), pins {' '.join(st.data['pins'])}")

    def drc(self, st: Step) -> None:
        from dalnac.signoff.drc import run_drc

        r = run_drc(self.gds, self.cell, self.dir / "drc", cores=min(4, self.cores))
        st.ok = r.count == 0
        st.data = {"count": r.count, "by_rule": r.by_rule, "report": str(r.report),
                   "tool_seconds": r.seconds}
        st.summary = f"{r.count} violation(s)" + (f": {r.by_rule}" if r.by_rule else "")

    def lvs(self, st: Step) -> None:
        from dalnac.signoff.lvs import run_lvs_wrapped

        ports = list(self.design.PINS)
        r = run_lvs_wrapped(self.gds, self.spice, self.cell, ports, self.dir / "lvs")
        st.ok = r.match
        st.data = {"match": r.match, "details": r.details, "lvsdb": str(r.lvsdb),
                   "tool_seconds": r.seconds}
        st.summary = ("match (wrapped in a positional parent, device sizes compared)"
                      if r.match else "MISMATCH: " + "; ".join(r.details[:8]))

    def guard(self, st: Step) -> None:
        from dalnac.signoff.guardring import check_gds

        r = check_gds(self.gds, self.cell)
        st.ok = r.ok
        st.data = {"report": r.report(), "arrays": [asdict(a) for a in r.arrays]}
        st.summary = f"{len(r.arrays)} array(s) checked, " + ("all in closed rings" if r.ok
                                                               else "FAIL")

    def pex(self, st: Step) -> None:
        from dalnac.signoff.pex import net_capacitance, run_pex

        run_dir = self.dir / "pex"
        if run_dir.exists():
            import shutil
            shutil.rmtree(run_dir)
        run_dir.mkdir(parents=True)
        r = run_pex(self.gds, self.cell, run_dir, mode="RC", threads=PEX_THREADS)
        caps = {n: net_capacitance(r, n) for n in ("IN", "OUT")}
        parsed = r.parsed
        st.ok = True
        st.data = {"netlist": str(r.netlist), "mode": r.mode, "cap_f": caps,
                   "tool_seconds": r.seconds, "counts": {"R": len(parsed.resistors),
                                                        "C": len(parsed.capacitors),
                                                        "devices": len(parsed.devices)},
                   "substrate_nets": sorted(parsed.substrate_nets),
                   "same_net_caps_off_substrate": list(parsed.same_net_caps_off_substrate),
                   "nets": [asdict(n) for n in r.nets]}
        st.summary = (f"RC: {len(parsed.resistors)} R, {len(parsed.capacitors)} C; "
                      + ", ".join(f"C({n}) = {c * 1e15:.2f} fF" for n, c in caps.items()))

    def _corners(self) -> list[figures_io.Corner]:
        from dalnac.spec import load_limits

        limits = load_limits()
        return ci_corners(limits) if self.corner_set == "ci" else full_corners(limits)

    def drift(self, st: Step) -> None:
        import concurrent.futures as cf

        from dalnac.benches.corner import corner_tag
        from dalnac.benches.drift import run_drift

        netlist = Path(self.steps["pex"].data["netlist"])
        corners = self._corners()
        internal = tuple(getattr(self.design, "INTERNAL_NETS", ()))
        with cf.ThreadPoolExecutor(max_workers=min(len(corners), self.cores)) as pool:
            results = list(pool.map(lambda c: run_drift(
                self.spice, netlist, self.cell, c, self.design.bias(),
                self.dir / "drift" / corner_tag(c), internal_ports=internal), corners))
        st.ok = all(r.ok for r in results)
        st.data = {"corners": [r.to_json() for r in results],
                   "reports": [r.report() for r in results]}
        worst_i = max(results, key=lambda r: abs(r.supply_rel))
        worst_g = max(results, key=lambda r: abs(r.worst_vgs.d_vgs))
        worst_d = max(results, key=lambda r: abs(r.worst_vds.d_vds))
        st.summary = (f"{len(results)} corners, {'all hold' if st.ok else 'FAIL'}: supply "
                      f"{worst_i.supply_rel * 100:+.2f} % ({worst_i.corner}), Vgs "
                      f"{worst_g.worst_vgs.d_vgs * 1e3:+.2f} mV ({worst_g.corner}), Vds "
                      f"{worst_d.worst_vds.d_vds * 1e3:+.2f} mV ({worst_d.corner})")

    def sim(self, st: Step) -> None:
        from dalnac.benches import run_corners

        corners = self._corners()
        netlist = Path(self.steps["pex"].data["netlist"])
        figs = run_corners(netlist, self.cell, corners, self.design.bias(),
                           self.dir / "benches", workers=self.cores,
                           internal_ports=tuple(getattr(self.design, "INTERNAL_NETS", ())))
        out = self.dir / "figures.json"
        figures_io.write(out, self.cell, figs)
        st.ok = True
        per_corner = {}
        for f in figs:
            rep = json.loads(Path(f.runs["report"]).read_text())
            per_corner[f.corner.name] = {"checks": rep["checks"], "reduction": rep["reduction"],
                                         "seconds": rep["seconds"],
                                         "iip3_settings": rep["iip3"]["settings"],
                                         "iip3_deltas_db": {k: rep["iip3"][k] for k in (
                                             "settle_delta_db", "reltol_delta_db",
                                             "step_delta_db")}}
        st.data = {"figures": str(out), "corners": [c.name for c in corners],
                   "per_corner": per_corner}
        st.summary = f"{len(figs)} corners simulated on the extracted (RC) netlist"

    def judge(self, st: Step) -> None:
        import subprocess

        root = Path(__file__).resolve().parents[2]
        md = self.dir / "judge.md"
        cmd = [sys.executable, "-m", "dalnac.judge", "--figures", self.steps["sim"].data["figures"],
               "--record", str(root / "reports" / "met.toml"), "--md", str(md),
               "--area-mm2", str(self.steps["gen"].data["area_mm2"])]
        p = subprocess.run(cmd, capture_output=True, text=True)
        print(p.stdout, end="")
        print(p.stderr, end="", file=sys.stderr)
        (self.dir / "judge.txt").write_text(p.stdout + p.stderr)
        st.data = {"exit": p.returncode, "md": str(md), "stdout": p.stdout}
        st.ok = p.returncode == 0
        st.summary = {0: "judged; no regression of a met row", 1: "REGRESSION of a met row",
                      2: "judging could not run"}.get(p.returncode, f"exit {p.returncode}")

    # -- driver ---------------------------------------------------------------------------
    def run(self, wanted: list[str]) -> bool:
        self.dir.mkdir(parents=True, exist_ok=True)
        for stale in STALE_OUTPUTS:     # an earlier run's verdict never stands in for this one
            (self.dir / stale).unlink(missing_ok=True)
        for name in STEPS:
            st = self.steps[name]
            if name not in wanted:
                st.summary = "not asked for"
                continue
            need = NEEDS.get(name)
            if need and self.steps[need].ok is not True and not self._have(need):
                st.summary = f"not run: step {need} did not pass"
                continue
            print(f"== {self.cell}: {name}", flush=True)
            t0 = time.monotonic()
            try:
                getattr(self, name)(st)
            except Exception as exc:  # a step that cannot run is a failed gate, never a pass
                st.ok = False
                st.summary = f"could not run: {type(exc).__name__}: {exc}"
                traceback.print_exc()
            st.seconds = round(time.monotonic() - t0, 1)
            print(f"   {'PASS' if st.ok else 'FAIL'} ({st.seconds} s): {st.summary}", flush=True)
            self._save()
        self._save()
        return all(self.steps[s].ok for s in wanted)

    def _have(self, need: str) -> bool:
        """An earlier run's output may stand in for a step not asked for this time."""
        if need == "gen":
            return self.gds.is_file() and self.spice.is_file()
        return False

    def _save(self) -> None:
        rec = {"cell": self.cell, "date": _dt.datetime.now(_dt.timezone.utc).isoformat(timespec="seconds"),
               "corner_set": self.corner_set, "provenance": self.provenance,
               "steps": {n: asdict(s) for n, s in self.steps.items()}}
        (self.dir / "flow.json").write_text(json.dumps(rec, indent=1, default=str))
        from dalnac.report import write_report
        write_report(self.dir / "flow.json", self.dir / "report.md")


def main(argv: list[str] | None = None) -> int:
    ap = argparse.ArgumentParser(description=__doc__.split("\n\n")[0])
    ap.add_argument("cell", choices=sorted(DESIGNS))
    ap.add_argument("--build", type=Path, default=Path("build"))
    ap.add_argument("--corners", choices=("ci", "full"), default="ci")
    ap.add_argument("--steps", default=",".join(STEPS))
    ap.add_argument("--cores", type=int, default=None)
    args = ap.parse_args(argv)
    wanted = [s for s in args.steps.split(",") if s]
    bad = [s for s in wanted if s not in STEPS]
    if bad:
        ap.error(f"unknown step(s) {bad}; steps are {', '.join(STEPS)}")
    os.environ["PDK"] = pdk.PDK_NAME
    command = "python -m dalnac.flow " + " ".join(sys.argv[1:] if argv is None else argv)
    flow = Flow(args.cell, args.build, args.corners, args.cores, command=command)
    ok = flow.run(wanted)
    print(f"flow {args.cell}: {'PASS' if ok else 'FAIL'}; record in {flow.dir / 'flow.json'}")
    return 0 if ok else 1


if __name__ == "__main__":
    sys.exit(main())
