"""What every bench of one corner shares: the DUT's simulation netlist, the corner, the bias."""
from __future__ import annotations

import math
from dataclasses import dataclass
from pathlib import Path

from .. import pdk
from ..figures import Corner
from .netlist_prep import DUT_PORTS, PreparedNetlist, prepare_file
from .runner import BENCH_NODES, DC_BLOCK_F, Z0_OHM, BenchError, bias_pins

R_NORTON_OHM = 1e-3
"""Resistance across the Norton supply and bias sources of the transient bench, ohm. At the
LNA core's 5.6 mA the supply sags 5.6 uV; its RF current ripples it by about 1e-7 V."""
TEMP_C = 27.0
"""Simulation temperature, degrees C (the specification's temperature_c)."""


def check_bias(bias: dict, ports: tuple[str, ...] | list[str] = DUT_PORTS) -> dict[str, float]:
    """Bias voltages of a DUT with ``ports``: {pin: V} for exactly its bias pins
    (runner.bias_pins: some of VB, VCAS, VAUX), names in any case, each within 0..VDD;
    returned upper case in BIAS_PINS order. Anything else raises BenchError.

    A 'VDD' entry (as the design's sizing gives it) is accepted only if it is the kit's
    1.2 V supply, which the benches apply anyway; it is not returned.
    """
    want = bias_pins(ports)
    keys = {str(k).upper(): k for k in bias}
    if len(keys) != len(bias):
        raise BenchError(f"bias names a voltage twice: {list(bias)}")
    if "VDD" in keys:
        vdd = bias[keys.pop("VDD")]
        if isinstance(vdd, bool) or not isinstance(vdd, (int, float)) \
                or not math.isclose(vdd, pdk.VDD_V, abs_tol=1e-9):
            raise BenchError(f"bias VDD={vdd!r} is not the {pdk.VDD_V} V supply the benches use")
    if sorted(keys) != sorted(want):
        raise BenchError(f"bias must name exactly the DUT's bias pins {list(want)} (volts), "
                         f"got {list(bias)}")
    out: dict[str, float] = {}
    for key in want:
        value = bias[keys[key]]
        if isinstance(value, bool) or not isinstance(value, (int, float)) \
                or not math.isfinite(value) or not 0.0 <= value <= pdk.VDD_V:
            raise BenchError(f"bias {key}={value!r} is not a voltage within 0..{pdk.VDD_V} V")
        out[key] = float(value)
    return out


@dataclass
class Bench:
    """One DUT at one corner and bias, ready to render any bench template."""

    prepared: PreparedNetlist
    corner: Corner
    bias: dict[str, float]
    temp_c: float = TEMP_C

    @classmethod
    def from_files(cls, dut_netlist: Path, cell: str, corner: Corner, bias: dict,
                   work_dir: Path, merge_parallel: bool = True,
                   internal_ports: tuple[str, ...] = (),
                   ports: tuple[str, ...] = DUT_PORTS) -> "Bench":
        """Convert ``dut_netlist`` (writing ``work_dir/dut.spice``) and check the bias against
        the DUT's bias pins. ``ports``: the DUT's ports (default the stand-in's DUT_PORTS);
        ``merge_parallel`` and ``internal_ports`` as in netlist_prep.prepare_text."""
        checked = check_bias(bias, ports)
        work_dir = Path(work_dir)
        work_dir.mkdir(parents=True, exist_ok=True)
        prepared = prepare_file(Path(dut_netlist), cell, work_dir / "dut.spice",
                                merge_parallel, tuple(internal_ports), tuple(ports))
        return cls(prepared=prepared, corner=corner, bias=checked)

    def context(self, ground_probe: bool = False, norton: bool = False, **extra) -> dict:
        """Template variables shared by all benches, plus ``extra``. ``ground_probe``: VSS
        reaches ground through a 0 V source (node vss) instead of being node 0. ``norton``:
        supply and bias as current sources with R_NORTON_OHM across (transient bench).
        ``bias_sources``: (source name, node, V) per bias pin of the DUT, in BIAS_PINS order;
        a bias that does not name exactly those pins raises BenchError."""
        bias = check_bias(self.bias, self.prepared.ports)
        nodes = dict(BENCH_NODES, VSS="vss" if ground_probe else "0")
        ctx = {
            "corner": self.corner, "cell": self.prepared.cell, "temp_c": self.temp_c,
            "vdd": pdk.VDD_V, "bias": bias, "z0": Z0_OHM, "c_block": DC_BLOCK_F,
            "bias_sources": [(pin, BENCH_NODES[pin], v) for pin, v in bias.items()],
            "dut_nodes": [nodes[p] for p in self.prepared.ports], "ground_probe": ground_probe,
            "norton": norton, "r_norton": R_NORTON_OHM,
        }
        ctx.update(extra)
        return ctx
