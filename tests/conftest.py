"""Fixtures shared across test modules.

clean_flow: one unpatched copy of the project through the flow's gen, drc, lvs, guard and pex
steps (RC extraction), run once per test session. The fault tests use it as their baseline and
the hand-model tests read its extracted netlist.
spiral_checks: each spiral's model, filament solve and kpex capacitances, made once per session.

make test runs the tests in several processes (pytest-xdist, --dist loadgroup): the tests of a
module with module-scope fixtures stay in one process (pytest_collection_modifyitems below),
and so do the three modules that share the clean flow copy (their xdist_group "clean_flow");
the tests of other modules are spread one by one.
"""
from __future__ import annotations

import pytest

from flowcopy import copy_project, run_flow


def pytest_collection_modifyitems(config, items):
    """Each test of a module that holds a module- or session-scope fixture of its own, and is
    not in a group already, goes to the group of its module (one process makes the fixture)."""
    for item in items:
        if item.get_closest_marker("xdist_group") is not None:
            continue
        defs = getattr(item, "_fixtureinfo", None)
        scopes = set()
        if defs is not None:
            for name in defs.names_closure:
                for fdef in defs.name2fixturedefs.get(name, ()):
                    if fdef.baseid and fdef.scope in ("module", "session", "package"):
                        scopes.add(fdef.scope)
        if scopes:
            item.add_marker(pytest.mark.xdist_group(item.module.__name__))


@pytest.fixture(scope="session")
def clean_flow(tmp_path_factory) -> dict:
    """flow.json of the clean copy (with 'exit' and 'log' added), see tests/flowcopy.py."""
    copy = copy_project(tmp_path_factory.mktemp("clean"))
    return run_flow(copy, "gen,drc,lvs,guard,pex")


@pytest.fixture(scope="session")
def spiral_checks(tmp_path_factory):
    """name -> (model, filament figures at checks.CHECK_HZ, kpex capacitances) of a spiral of
    dalnac.inductor.report.SPIRALS, each made once per session on first use. When the flow's
    own run (make spirals) left build/<name>/inductor.json made from this very commit (no
    changes beside it) for the same drawing, its filament and kpex figures are taken from
    there instead of running both again; the LNA's spirals are sized as the flow's LNA
    schematic run of this commit sized them (build/lna_schematic/schematic.json), else here."""
    import json
    from types import SimpleNamespace

    from dalnac import pdk, provenance
    from dalnac.inductor import checks, filament, kpexcap, model, report
    from dalnac.layout import pcell_gds

    root = tmp_path_factory.mktemp("spirals")
    here = provenance.commit()
    cache: dict = {}
    schematic = provenance.ROOT / "build" / "lna_schematic" / "schematic.json"
    if not report.LNA_SIZING and "+" not in here and schematic.is_file():
        made = report.lna_sizing_from(schematic)   # the LNA's spirals as the flow sized them
        if made["provenance"]["commit"] == here:
            report.LNA_SIZING.update(made)

    def from_build(name: str, size: tuple):
        rec_path = provenance.ROOT / "build" / name / "inductor.json"
        if "+" in here or "unknown" in here or not rec_path.is_file():
            return None
        rec = json.loads(rec_path.read_text())
        sz = rec["size"]
        if rec["provenance"]["commit"] != here or \
                (sz["w_um"], sz["s_um"], sz["d_um"], sz["nr_r"]) != tuple(size):
            return None
        f, k = rec["filament"], rec["kpex"]
        fil = SimpleNamespace(freqs_hz=checks.CHECK_HZ, l_dc_h=f["l_dc_h"],
                              l_lead_h=f["l_lead_h"], r_dc_ohm=f["r_dc_ohm"],
                              r_ohm=tuple(f["r_ohm"]), l_h=tuple(f["l_h"]),
                              r_eddy_ohm=tuple(f["r_eddy_ohm"]))
        caps = SimpleNamespace(coupling_total_f=k["c_turns_f"], substrate_total_f=k["c_sub_f"])
        return fil, caps

    def get(name: str):
        if name not in cache:
            w, s, d, nr_r = report.size_of(name)
            made = from_build(name, (w, s, d, nr_r))
            if made is None:
                gds = pcell_gds.write_pcell_gds(pdk.INDUCTOR_PCELL,
                                                report.params(w, s, d, nr_r),
                                                root / name / "spiral.gds")
                fil = filament.solve(gds, checks.CHECK_HZ)
                cut = kpexcap.cut_copy(root / name / "cut",
                                       params=kpexcap.spiral_params(w, s, d, nr_r))
                made = (fil, kpexcap.extract(cut, root / name / "kpex", threads=1))
            cache[name] = (model.model(w, s, d, nr_r), *made)
        return cache[name]

    return get
