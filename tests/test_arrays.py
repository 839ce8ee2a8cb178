"""ARRAY_NMOS: the nmos unit-finger array at three sizes, each emitted from one Cell and
signed off with the kit's DRC (all tables, extra, antenna; no density), the kit's LVS
(wrapped in a positional parent, device sizes compared) and the guard-ring rule."""
from __future__ import annotations

import pytest

from dalnac.designs.arrays import NMOS_SIZES, PINS, nmos_cells
from dalnac.netlist import emit
from dalnac.signoff.drc import run_drc
from dalnac.signoff.guardring import check_gds
from dalnac.signoff.lvs import run_lvs_wrapped

CELLS = {c.name: c for c in nmos_cells()}


def test_three_sizes_are_distinct():
    assert len({v[:2] for v in NMOS_SIZES.values()}) == 3


@pytest.mark.flow
@pytest.mark.parametrize("name", sorted(CELLS))
def test_nmos_array_signs_off(name, tmp_path):
    nf, w, l_ = NMOS_SIZES[name]
    gds, spice = emit(CELLS[name], tmp_path)
    assert spice.read_text().count(" G S B sg13_lv_nmos") == nf
    drc = run_drc(gds, name, tmp_path / "drc", cores=2)
    assert drc.count == 0, drc.by_rule
    lvs = run_lvs_wrapped(gds, spice, name, list(PINS), tmp_path / "lvs")
    assert lvs.match, lvs.details
    guard = check_gds(gds, name)
    assert guard.ok and len(guard.arrays) == 1, guard.report()
