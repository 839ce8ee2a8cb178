"""Fixtures shared across test modules.

clean_flow: one unpatched copy of the project through the flow's gen, drc, lvs, guard and pex
steps (RC extraction), run once per test session. The fault tests use it as their baseline and
the hand-model tests read its extracted netlist.
"""
from __future__ import annotations

import pytest

from flowcopy import copy_project, run_flow


@pytest.fixture(scope="session")
def clean_flow(tmp_path_factory) -> dict:
    """flow.json of the clean copy (with 'exit' and 'log' added), see tests/flowcopy.py."""
    copy = copy_project(tmp_path_factory.mktemp("clean"))
    return run_flow(copy, "gen,drc,lvs,guard,pex")
