"""The specification loader and the project's copy of the limits (no kit tool is run)."""
import dataclasses

import pytest

from dalnac import spec
from dalnac.figures import Corner

SPEC_FILE = spec.spec_path()


def test_limits_copy_equals_spec_file_field_by_field():
    copy, original = spec.load_limits(), spec.load_spec().limits
    assert spec.differences(copy, original) == []
    # The same, spelled out, so a difference names its field.
    for kind in ("binding", "stretch"):
        a, b = getattr(copy, kind), getattr(original, kind)
        assert [r.id for r in a] == [r.id for r in b]
        for ra, rb in zip(a, b):
            for f in ("sense", "limit", "unit", "strict", "over", "low_ghz", "high_ghz"):
                assert getattr(ra, f) == getattr(rb, f), f"{kind} {ra.id}.{f}"
    assert copy.band == original.band
    assert copy.two_tone == original.two_tone
    assert copy.corners == original.corners
    assert copy.corners.extremes == original.corners.extremes
    assert copy.monte_carlo == original.monte_carlo


def test_differences_finds_one_changed_field():
    lim = spec.load_limits()
    rows = list(lim.binding)
    rows[0] = dataclasses.replace(rows[0], limit=rows[0].limit - 0.1)
    changed = dataclasses.replace(lim, binding=tuple(rows))
    assert spec.differences(changed, lim) == [f"limits.binding[{rows[0].id}].limit: 9.9 != 10.0"]
    mc = dataclasses.replace(lim, monte_carlo=dataclasses.replace(lim.monte_carlo, ci_samples=29))
    assert spec.differences(mc, lim) == ["limits.monte_carlo.ci_samples: 29 != 30"]


def test_corner_sets_of_the_spec():
    c = spec.load_spec().limits.corners
    assert c.typical == Corner("mos_tt", "res_typ", "cap_typ")
    assert len(c.extremes) == 16
    assert set(c.extremes) == {Corner(m, r, k) for m in ("mos_ss", "mos_ff", "mos_sf", "mos_fs")
                               for r in ("res_bcs", "res_wcs") for k in ("cap_bcs", "cap_wcs")}
    assert c.ci_min_extremes == 2


def test_spec_contents():
    s = spec.load_spec()
    assert s.process == "ihp-sg13g2"
    assert [r.id for r in s.limits.binding] == ["S21", "S11", "NF", "IIP3", "PDC", "K"]
    assert s.limits.row("K").strict and not s.limits.row("S21").strict
    assert (s.limits.band.low_ghz, s.limits.band.high_ghz, s.limits.band.max_step_mhz) == (3.1, 4.8, 50.0)
    assert (s.limits.monte_carlo.ci_samples, s.limits.monte_carlo.full_samples) == (30, 300)
    assert len(s.cells) == 14 and len(s.faults) == 8
    assert {c.id for c in s.cells if c.phase == 2} == {"SWITCH", "MIXER", "TOP", "LNA_6G"}


def test_missing_spec_raises(tmp_path):
    with pytest.raises(spec.SpecError, match="not found"):
        spec.load_spec(tmp_path / "absent.toml")
    with pytest.raises(spec.SpecError, match="not found"):
        spec.load_limits(tmp_path / "absent.toml")


def test_garbled_spec_raises(tmp_path):
    bad = tmp_path / "bad.toml"
    bad.write_text("[band\nlow_ghz = 3.1\n")
    with pytest.raises(spec.SpecError, match="not valid TOML"):
        spec.load_spec(bad)
    with pytest.raises(spec.SpecError, match="not valid TOML"):
        spec.load_limits(bad)


@pytest.mark.parametrize("old, new, match", [
    ('limit = 10.0\nover = "band"', 'over = "band"', "missing"),          # S21 without a limit
    ('sense = "max"\nlimit = -10.0', 'sense = "most"\nlimit = -10.0', "sense"),
    ("max_step_mhz = 50.0", 'max_step_mhz = "fifty"', "not a number"),
    ("ci_min_extremes = 2", "ci_min_extremes = 2\nci_max = 3", "unknown keys"),
    ("[monte_carlo]", "[monte_carlo]\nseed = 1", "unknown keys"),
    ('typical = { mos = "mos_tt"', 'typical = { mos = "mos_xx"', "typical"),
])
def test_incomplete_or_wrong_spec_raises(tmp_path, old, new, match):
    text = SPEC_FILE.read_text()
    assert old in text
    bad = tmp_path / "spec.toml"
    bad.write_text(text.replace(old, new, 1))
    with pytest.raises(spec.SpecError, match=match):
        spec.load_spec(bad)


def test_env_overrides_spec_path(tmp_path, monkeypatch):
    moved = tmp_path / "moved.toml"
    moved.write_text(SPEC_FILE.read_text().replace("limit = 4.0", "limit = 3.5", 1))
    monkeypatch.setenv(spec.SPEC_ENV, str(moved))
    assert spec.spec_path() == moved
    assert spec.load_spec().limits.row("NF").limit == 3.5
    monkeypatch.setenv(spec.SPEC_ENV, str(tmp_path / "none.toml"))
    with pytest.raises(spec.SpecError):
        spec.load_spec()


def test_default_spec_path_is_beside_the_repository(monkeypatch):
    monkeypatch.delenv(spec.SPEC_ENV, raising=False)
    assert spec.spec_path() == spec.repo_root().parent / "shared" / "specification" / "uwb-lna.toml"
    assert (spec.repo_root() / "src" / "dalnac" / "limits.toml").is_file()


# ---------------------------------------------------------------- supply, Z0, temperature

def _deck(template: str, **extra) -> str:
    """A bench deck rendered as the benches render it (no run)."""
    from types import SimpleNamespace

    from dalnac.benches.runner import render
    from dalnac.benches.setup import Bench

    prepared = SimpleNamespace(cell="dut", ports=["IN", "OUT", "VDD", "VSS", "VB", "VCAS"])
    bench = Bench(prepared=prepared, corner=Corner("mos_tt", "res_typ", "cap_typ"),
                  bias={"VB": 0.7, "VCAS": 1.0})
    ctx = bench.context(npoints=3, fstart=3.1e9, fstop=4.8e9, **extra)
    return render(template, **ctx)


def test_supply_reference_impedance_and_temperature_are_the_specifications():
    """The code's supply, port impedance and temperature against supply_v, z0_ohm and
    temperature_c of the specification file, as constants and as the decks carry them."""
    import re

    from dalnac import pdk
    from dalnac.benches import runner, setup
    from dalnac.designs import sizing

    s = spec.load_spec()
    assert s.process == pdk.PDK_NAME
    assert pdk.VDD_V == s.supply_v
    assert runner.Z0_OHM == sizing.Z0 == s.z0_ohm
    assert setup.TEMP_C == s.temperature_c
    sp = _deck("sp.j2")
    assert [float(t) for t in re.findall(r"^\.options temp=(\S+)$", sp, re.M)] == [s.temperature_c]
    assert [float(z) for z in re.findall(r"portnum \d z0 (\S+)", sp)] == [s.z0_ohm] * 2
    assert [float(v) for v in re.findall(r"^VDD vdd 0 dc (\S+)$", sp, re.M)] == [s.supply_v]
    noise = _deck("noise.j2")
    assert [float(r) for r in re.findall(r"^R(?:SRC|LOAD) \S+ \S+ (\S+)", noise, re.M)] == \
        [s.z0_ohm] * 2
