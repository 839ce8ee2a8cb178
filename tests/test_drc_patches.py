"""DRC cases of the project's own, planted as patches (tests/cases/patches/) in a copy of the
project: the kit's DRC must fail on each with exactly the rules the case names, and every
marker must lie beside the edge the patch moved, within the named rule's space of it.

These are not faults of the specification (those are in tests/faults/, see test_faults.py).
"""
from __future__ import annotations

import json
import os
import subprocess
import sys
from pathlib import Path

import pytest

from dalnac import pdk
from dalnac.layout import pcells
from dalnac.layout.cell import Box
from dalnac.signoff import drc
from flowcopy import ROOT, copy_project, run_flow

pytestmark = pytest.mark.xdist_group("clean_flow")
"""Its tests share the session's clean flow copy (conftest.clean_flow): one test process
runs them all (make test, --dist loadgroup), so the copy is made once."""

PATCHES = ROOT / "tests" / "cases" / "patches"

# patch stem -> (device whose left edge the patch moves, {rule: (plate index of
# pcells.cmim_plates, metal whose least space the rule is)}).
CASES = {
    "cf_metal5_space": ("CF", {"M5.b": (1, "Metal5"), "TM1.b": (2, "TopMetal1")}),
}


def _device_in_copy(copy: Path, name: str) -> dict:
    """Position (um) and parameters of device ``name`` as the copy's own design places it."""
    env = dict(os.environ, PYTHONPATH=str(copy / "src"), PDK="ihp-sg13g2")
    code = ("import json\nfrom dalnac.designs import lna_core_small as d\n"
            f"dev = next(x for x in d.build().devices if x.name == {name!r})\n"
            "print('DEVICE ' + json.dumps({'x': dev.x, 'y': dev.y, 'params': dev.params}))\n")
    p = subprocess.run([sys.executable, "-c", code], env=env, cwd=copy, capture_output=True,
                       text=True, check=True)
    lines = [ln for ln in p.stdout.splitlines() if ln.startswith("DEVICE ")]
    assert len(lines) == 1, p.stdout + p.stderr
    return json.loads(lines[0][len("DEVICE "):])


def _inside(marker: tuple[float, float, float, float], window: Box, eps: float = 1e-6) -> bool:
    x0, y0, x1, y1 = marker
    return (window.x0 - eps <= x0 and x1 <= window.x1 + eps
            and window.y0 - eps <= y0 and y1 <= window.y1 + eps)


def test_every_case_patch_is_known():
    """Each patch here has its case in CASES or, for the inductor model's cases, in
    test_inductor_patches.CASES, and says in its first lines that it is a test bug."""
    from test_inductor_patches import CASES as MODEL_CASES
    found = sorted(p.stem for p in PATCHES.glob("*.patch"))
    assert found == sorted([*CASES, *MODEL_CASES]), found
    for p in PATCHES.glob("*.patch"):
        head = p.read_text().splitlines()[:5]
        assert any("deliberate test bug" in ln for ln in head), f"{p.name}: first lines must say so"


def test_window_check_refuses_a_marker_off_the_edge():
    """The window check of the flow case below, on a marker just outside the window."""
    window = Box.of(10.0, 0.0, 10.21, 5.0)
    assert _inside((10.0, 1.0, 10.21, 2.0), window)
    assert not _inside((9.995, 1.0, 10.21, 2.0), window)
    assert not _inside((10.0, 1.0, 10.215, 2.0), window)
    assert not _inside((10.0, -0.005, 10.21, 2.0), window)


@pytest.mark.flow
@pytest.mark.parametrize("case", sorted(CASES))
def test_drc_case_fires_only_at_the_moved_edge(case, tmp_path, clean_flow):
    dev_name, rules = CASES[case]
    assert clean_flow["steps"]["drc"]["ok"] is True, clean_flow["steps"]["drc"]["summary"]
    copy = copy_project(tmp_path / "copy", PATCHES / f"{case}.patch")
    rec = run_flow(copy, "gen,drc")
    st = rec["steps"]["drc"]
    assert st["ok"] is False, f"{case}: DRC did not fail: {st['summary']}\n{rec['log']}"
    assert not st["summary"].startswith("could not run"), f"{case}: {st['summary']}\n{rec['log']}"
    # the rules named, and no other
    assert set(st["data"]["by_rule"]) == set(rules), st["data"]["by_rule"]
    markers = drc.read_markers(Path(st["data"]["report"]))
    assert {r: len(m) for r, m in markers.items()} == st["data"]["by_rule"]
    dev = _device_in_copy(copy, dev_name)
    plates = pcells.cmim_plates(dev["params"])
    for rule, (index, metal) in rules.items():
        plate = plates[index].moved(dev["x"], dev["y"])
        space = pdk.metal_rules(metal)["space"]
        # the strip of width ``space`` left of the plate's left edge, along that edge
        window = Box.of(plate.x0 - space, plate.y0, plate.x0, plate.y1)
        off = [m for m in markers[rule] if not _inside(m, window)]
        assert not off, f"{case}: {rule} markers away from {dev_name}'s left edge {window}: {off}"
