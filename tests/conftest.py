"""Fixtures shared across test modules.

clean_flow: one unpatched copy of the project through the flow's gen, drc, lvs, guard and pex
steps (RC extraction), run once per test session. The fault tests use it as their baseline and
the hand-model tests read its extracted netlist.
spiral_checks: each spiral's model, filament solve and kpex capacitances, made once per session.
"""
from __future__ import annotations

import pytest

from flowcopy import copy_project, run_flow


@pytest.fixture(scope="session")
def clean_flow(tmp_path_factory) -> dict:
    """flow.json of the clean copy (with 'exit' and 'log' added), see tests/flowcopy.py."""
    copy = copy_project(tmp_path_factory.mktemp("clean"))
    return run_flow(copy, "gen,drc,lvs,guard,pex")


@pytest.fixture(scope="session")
def spiral_checks(tmp_path_factory):
    """name -> (model, filament solve at checks.CHECK_HZ, kpex capacitances) of a spiral of
    dalnac.inductor.report.SPIRALS, each made once per session on first use."""
    from dalnac import pdk
    from dalnac.inductor import checks, filament, kpexcap, model, report
    from dalnac.layout import pcell_gds

    root = tmp_path_factory.mktemp("spirals")
    cache: dict = {}

    def get(name: str):
        if name not in cache:
            w, s, d, nr_r = report.size_of(name)
            gds = pcell_gds.write_pcell_gds(pdk.INDUCTOR_PCELL, report.params(w, s, d, nr_r),
                                            root / name / "spiral.gds")
            fil = filament.solve(gds, checks.CHECK_HZ)
            cut = kpexcap.cut_copy(root / name / "cut",
                                   params=kpexcap.spiral_params(w, s, d, nr_r))
            caps = kpexcap.extract(cut, root / name / "kpex", threads=1)
            cache[name] = (model.model(w, s, d, nr_r), fil, caps)
        return cache[name]

    return get
