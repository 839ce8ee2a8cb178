"""The spine flow: description -> cell -> GDS + netlist -> DRC, LVS, guard-ring rule ->
RC extraction -> post-layout DC drift -> corner benches -> judged figures -> report.

    python -m dalnac.flow lna_core_small [--build build] [--corners ci|full]
                                         [--steps gen,drc,lvs,guard,pex,drift,sim,judge]
                                         [--cores N]

Every step is a gate: a step that fails or cannot run makes the flow exit non-zero, and
the steps after it that need its output are recorded as not run, with that reason. The
record of each step (verdict, seconds, summary) goes to <build>/<cell>/flow.json and a
report to <build>/<cell>/report.md. Times in s.

A cell that holds inductor2 spirals (ind_nmos) is extracted with each spiral cut out and its
lumped model stitched back (dalnac.signoff.stitch); cells without one are extracted as a
whole. A design may name steps that do not apply to it (``NOT_APPLICABLE``: step -> reason):
such a step asked for is recorded as not applicable with the reason (no verdict, never a
pass), and the flow's verdict is that of the other steps asked for. A design whose ``SIM`` is
'two_port' (a stage with pins IN, OUT, VDD, VSS) gets the two-port sim step
(:meth:`Flow.sim_two_port`) instead of the LNA core's benches.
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

DESIGNS = {"lna_core_small": "dalnac.designs.lna_core_small",
           "ind_nmos": "dalnac.designs.ind_nmos"}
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
        from dalnac.netlist import sim_path
        self.sim_spice = sim_path(self.dir, cell)     # cells with an inductor2 only
        self.not_applicable: dict[str, str] = dict(getattr(self.design, "NOT_APPLICABLE", {}))
        self._cell = None                               # the Cell gen built, when it ran

    # -- steps ----------------------------------------------------------------------------
    def gen(self, st: Step) -> None:
        from dalnac.netlist import emit, has_inductor

        import klayout.db as kdb

        self.sim_spice.unlink(missing_ok=True)      # an earlier run's never stands in
        cell = self.design.build()
        emit(cell, self.dir)
        self._cell = cell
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
        if has_inductor(cell):
            if not self.sim_spice.is_file():
                raise RuntimeError(f"emit wrote no simulation netlist {self.sim_spice}")
            n = sum(d.model == pdk.INDUCTOR for d in cell.devices)
            st.data["sim_spice"] = str(self.sim_spice)
            st.summary += f"; simulation netlist with {n} inductor model(s)"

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

    def _holds_inductor(self) -> bool:
        """Whether the cell holds an inductor2: the Cell gen built, else the LVS netlist."""
        from dalnac.netlist import has_inductor

        if self._cell is not None:
            return has_inductor(self._cell)
        from dalnac.signoff.stitch import read_schematic

        return any(d.model == pdk.INDUCTOR for d in read_schematic(self.spice, self.cell).devices)

    def pex(self, st: Step) -> None:
        from dalnac.signoff.pex import net_capacitance, run_pex

        run_dir = self.dir / "pex"
        if run_dir.exists():
            import shutil
            shutil.rmtree(run_dir)
        if self._holds_inductor():
            self.pex_stitched(st, run_dir)
            return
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

    def pex_stitched(self, st: Step, run_dir: Path) -> None:
        """RC extraction of a cell with inductor2 spirals: each cut out, the rest extracted by
        kpex, each spiral's model stitched back (dalnac.signoff.stitch.extract_stitched)."""
        from dalnac.signoff.pex import net_capacitance, net_report
        from dalnac.signoff.stitch import extract_stitched

        cell = self._cell if self._cell is not None else self.design.build()
        r = extract_stitched(cell, self.gds, self.spice, run_dir,
                             threads=min(PEX_THREADS, self.cores))
        parsed = r.extracted
        ports = [p for p in self.design.PINS if p in ("IN", "OUT")]
        caps = {n: net_capacitance(parsed, n) for n in ports}
        leads = [ld for sp in r.spirals for ld in sp.leads]
        st.ok = True
        st.data = {"netlist": str(r.path), "mode": "RC, inductors stitched",
                   "what": "klayout-pex 2.5D RC extraction of the cut view (each inductor2 cut "
                           "out), each spiral's lumped model stitched back between its leads",
                   "kpex_netlist": str(parsed.path), "cap_f": caps,
                   "counts": {"R": len(parsed.resistors), "C": len(parsed.capacitors),
                              "devices": len(parsed.devices), "leads": len(leads),
                              "models": len(r.spirals)},
                   "devices": r.devices, "stitched_nets": sorted(r.nets),
                   "substrate_nets": sorted(parsed.substrate_nets),
                   "same_net_caps_off_substrate": list(parsed.same_net_caps_off_substrate),
                   "nets": [asdict(n) for n in net_report(parsed)],
                   "spirals": [{"name": sp.name, "nets": list(sp.nets), "subckt": sp.subckt,
                                "l_h": sp.model.l_h, "r_dc_ohm": sp.model.r_dc,
                                "sub_node": sp.sub_node,
                                "leads": [{"terminal": ld.terminal, "net": ld.net,
                                           "node": ld.node, "metal": ld.metal,
                                           "length_um": ld.length_um, "ohm": ld.ohm}
                                          for ld in sp.leads]} for sp in r.spirals]}
        st.summary = (f"RC of the cut view: {len(parsed.resistors)} R, {len(parsed.capacitors)} "
                      f"C, {len(parsed.devices)} devices; {len(r.spirals)} spiral model(s) "
                      f"stitched with {len(leads)} lead resistor(s) ("
                      + ", ".join(f"{ld.spiral}.{ld.terminal} {ld.ohm * 1e3:.1f} mohm"
                                  for ld in leads) + "); "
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
        if getattr(self.design, "SIM", None) == "two_port":
            self.sim_two_port(st)
            return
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

    def sim_two_port(self, st: Step) -> None:
        """The stage's two-port bench (dalnac.benches.stage_sp) at the typical corner on the
        schematic's simulation netlist (gen) and on the stitched netlist (pex): both
        Touchstone files, the side-by-side table of |S21|, |S11|, |S22| and the gate on |S21|
        at the design's S21_CHECK_HZ within its S21_TOL_DB."""
        import shutil

        from dalnac.benches.stage_sp import TABLE_HZ, compare, judge_s21, run_stage_sp, table_md
        from dalnac.spec import load_limits

        corner = load_limits().corners.typical
        run_dir = self.dir / "sp"
        if run_dir.exists():
            shutil.rmtree(run_dir)
        for stale in (f"{self.cell}_schematic.s2p", f"{self.cell}_stitched.s2p", "sparams.md"):
            (self.dir / stale).unlink(missing_ok=True)
        bias = self.design.bias()
        stitched = Path(self.steps["pex"].data["netlist"])
        sch = run_stage_sp(self.sim_spice, self.cell, corner, bias, run_dir / "schematic",
                           label="schematic")
        ext = run_stage_sp(stitched, self.cell, corner, bias, run_dir / "stitched",
                           label="stitched")
        files = {}
        for res in (sch, ext):
            dest = self.dir / f"{self.cell}_{res.label}.s2p"
            shutil.copyfile(res.touchstone, dest)
            files[res.label] = str(dest)
        rows = compare(sch.network, ext.network, TABLE_HZ)
        check = judge_s21(sch.network, ext.network, self.design.S21_CHECK_HZ,
                          self.design.S21_TOL_DB)
        table = table_md(rows, "schematic", "stitched")
        md = self.dir / "sparams.md"
        md.write_text(f"# {self.cell}: S-parameters, schematic against stitched netlist\n\n"
                      f"Bench dalnac.benches.stage_sp (templates/stage_sp.j2) at {corner.name}; "
                      f"schematic: {self.sim_spice.name} (the spiral as its lumped model); "
                      f"stitched: {stitched.name} (kpex RC of the cut view, the same model "
                      f"stitched back). diff = stitched - schematic.\n\n{table}")
        st.ok = check.ok
        st.data = {"what": "two-port .sp bench (dalnac.benches.stage_sp) at the typical corner "
                           "on the schematic's simulation netlist and on the stitched netlist",
                   "two_port": True, "corner": corner.name, "touchstone": files,
                   "table_md": table, "md": str(md),
                   "rows": [{"f_hz": r.f_hz, "schematic_db": r.first_db,
                             "stitched_db": r.second_db, "diff_db": r.diff_db} for r in rows],
                   "s21_check": {"f_hz": check.f_hz, "diff_db": check.diff_db,
                                 "tol_db": check.tol_db, "ok": check.ok},
                   "op": {res.label: {"i_supply_a": res.i_supply_a, "v_in": res.v_in,
                                      "v_out": res.v_out, "seconds": res.run.seconds}
                          for res in (sch, ext)}}
        (at,) = compare(sch.network, ext.network, (check.f_hz,))
        st.summary = (f"{corner.name} only: |S21| at {check.f_hz / 1e9:g} GHz: schematic "
                      f"{at.first_db['S21']:.3f} dB, stitched {at.second_db['S21']:.3f} dB, "
                      f"difference {check.diff_db:+.3f} dB, "
                      f"{'within' if check.ok else 'BEYOND'} the tolerance of "
                      f"{check.tol_db:g} dB; supply current schematic "
                      f"{sch.i_supply_a * 1e3:.3f} mA, stitched {ext.i_supply_a * 1e3:.3f} mA")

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
            if name in self.not_applicable:
                st.summary = f"not applicable to {self.cell}: {self.not_applicable[name]}"
                st.data = {"applicable": False, "reason": self.not_applicable[name]}
                print(f"== {self.cell}: {name}\n   NOT APPLICABLE: {st.summary}", flush=True)
                self._save()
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
        judged = [s for s in wanted if s not in self.not_applicable]
        return bool(judged) and all(self.steps[s].ok for s in judged)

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
    na = [s for s in wanted if s in flow.not_applicable]
    print(f"flow {args.cell}: {'PASS' if ok else 'FAIL'}"
          + (f" (not applicable: {', '.join(na)})" if na else "")
          + f"; record in {flow.dir / 'flow.json'}")
    return 0 if ok else 1


if __name__ == "__main__":
    sys.exit(main())
