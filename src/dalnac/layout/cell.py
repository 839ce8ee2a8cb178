"""The Cell: placed kit devices, own shapes, nets and ordered pins of one layout cell.

One Cell object is the single source of both views: :mod:`dalnac.layout.gds` writes its
GDS and :mod:`dalnac.netlist` writes its SPICE netlist. Coordinates are in um and are
rounded onto the 5 nm grid when a shape is added. A bad description raises
:class:`DescriptionError` naming the field and the value, before anything is written.
"""
from __future__ import annotations

from dataclasses import dataclass, field

from dalnac import pdk

# Terminal names of each device, in the order the kit's LVS netlist lists them.
TERMINALS: dict[str, tuple[str, ...]] = {
    pdk.NMOS: ("d", "g", "s", "b"),
    pdk.PMOS: ("d", "g", "s", "b"),
    pdk.RPPD: ("a", "b", "sub"),
    pdk.CMIM: ("plus", "minus"),
    pdk.INDUCTOR: ("la", "lb", "sub"),
}
PREFIX = {pdk.NMOS: "M", pdk.PMOS: "M", pdk.RPPD: "R", pdk.CMIM: "C", pdk.INDUCTOR: "L"}


class DescriptionError(ValueError):
    """A description field holds a value the compiler cannot build; names field and value."""

    def __init__(self, field_name: str, value, why: str):
        super().__init__(f"{field_name}={value!r}: {why}")
        self.field = field_name
        self.value = value


def parse_um(value: str, field_name: str) -> float:
    """A PCell length string such as '2u' or '0.13u' in um."""
    if not isinstance(value, str) or not value.endswith("u"):
        raise DescriptionError(field_name, value, "a length is a string in um such as '2u'")
    try:
        return float(value[:-1])
    except ValueError:
        raise DescriptionError(field_name, value, "not a number followed by 'u'") from None


def um_str(value_um: float) -> str:
    """Length in um as the PCells and netlists spell it, on the grid: 2.0 -> '2u'."""
    v = pdk.snap(value_um)
    return f"{v:.3f}".rstrip("0").rstrip(".") + "u"


@dataclass(frozen=True)
class Box:
    """Axis-aligned rectangle, um, on the grid."""

    x0: float
    y0: float
    x1: float
    y1: float

    @staticmethod
    def of(x0: float, y0: float, x1: float, y1: float) -> "Box":
        xa, xb = sorted((pdk.snap(x0), pdk.snap(x1)))
        ya, yb = sorted((pdk.snap(y0), pdk.snap(y1)))
        return Box(xa, ya, xb, yb)

    @property
    def w(self) -> float:
        return round(self.x1 - self.x0, 6)

    @property
    def h(self) -> float:
        return round(self.y1 - self.y0, 6)

    @property
    def cx(self) -> float:
        return pdk.snap((self.x0 + self.x1) / 2)

    @property
    def cy(self) -> float:
        return pdk.snap((self.y0 + self.y1) / 2)

    def moved(self, dx: float, dy: float) -> "Box":
        return Box.of(self.x0 + dx, self.y0 + dy, self.x1 + dx, self.y1 + dy)

    def grown(self, d: float) -> "Box":
        return Box.of(self.x0 - d, self.y0 - d, self.x1 + d, self.y1 + d)

    def overlaps(self, other: "Box") -> bool:
        return (self.x0 < other.x1 and other.x0 < self.x1
                and self.y0 < other.y1 and other.y0 < self.y1)

    def touches(self, other: "Box") -> bool:
        return (self.x0 <= other.x1 and other.x0 <= self.x1
                and self.y0 <= other.y1 and other.y0 <= self.y1)


@dataclass
class Device:
    """One kit device placed from its SG13_dev PCell.

    ``params`` are the PCell parameters as the kit declares them (strings such as '2u'; an
    inductor's nr_r is an int); the netlist takes its sizes from the same dict, so both views
    agree by construction.
    ``x``, ``y`` place the PCell origin (um); ``rot`` is 0/90/180/270 degrees.
    """

    name: str
    model: str
    params: dict[str, str | int]
    nets: dict[str, str]
    x: float = 0.0
    y: float = 0.0
    rot: int = 0
    dummy: bool = False


@dataclass
class Shape:
    layer: str
    box: Box
    net: str | None = None


@dataclass
class Pin:
    """A port of the cell. A schematic cell's ports (:meth:`Cell.add_port`) have no layer and
    no box: such a cell has a netlist and no layout yet."""

    name: str
    layer: str | None
    box: Box | None


@dataclass
class Label:
    """A net name written as text (datatype 25) on ``layer`` at the centre of ``box``, with no
    pin shape: it names an internal net for LVS and extraction without making it a port."""

    net: str
    layer: str
    box: Box


@dataclass
class Cell:
    """A layout cell: devices, shapes, nets and ordered pins; see the module docstring."""

    name: str
    kit: str = pdk.PDK_NAME
    devices: list[Device] = field(default_factory=list)
    shapes: list[Shape] = field(default_factory=list)
    pins: list[Pin] = field(default_factory=list)
    labels: list[Label] = field(default_factory=list)
    nets: set[str] = field(default_factory=set)
    marks: dict[str, Box] = field(default_factory=dict)
    """Named boxes a generator leaves for its users (e.g. 'ring_inner'), um."""

    def __post_init__(self) -> None:
        try:
            pdk.check_kit(self.kit)
        except pdk.KitError as exc:
            raise DescriptionError("kit", self.kit, str(exc)) from None
        if not self.name or not self.name.replace("_", "").isalnum():
            raise DescriptionError("name", self.name, "a cell name is letters, digits and '_'")

    # -- building -----------------------------------------------------------------------
    def add_device(self, dev: Device) -> Device:
        check_device(dev)
        if any(d.name == dev.name for d in self.devices):
            raise DescriptionError("device.name", dev.name, "used twice in one cell")
        self.devices.append(dev)
        self.nets.update(dev.nets.values())
        return dev

    def add_shape(self, layer: str, box: Box, net: str | None = None) -> Shape:
        if layer not in pdk.LAYERS:
            raise DescriptionError("shape.layer", layer, "not a layer dalnac knows")
        if box.w <= 0 or box.h <= 0:
            raise DescriptionError("shape.box", box, "empty rectangle")
        shape = Shape(layer, box, net)
        self.shapes.append(shape)
        if net:
            self.nets.add(net)
        return shape

    def add_pin(self, name: str, layer: str, box: Box) -> Pin:
        """A pin: drawing shape, pin shape (datatype 2) and text (datatype 25) on ``layer``."""
        if any(p.name == name for p in self.pins):
            raise DescriptionError("pin.name", name, "used twice in one cell")
        if layer not in pdk.METALS:
            raise DescriptionError("pin.layer", layer, "pins sit on a routing metal")
        pin = Pin(name, layer, box)
        self.pins.append(pin)
        self.add_shape(layer, box, name)
        return pin

    def add_port(self, name: str) -> Pin:
        """A port of a schematic cell: a netlist pin with no shape (the cell is not laid out;
        :func:`dalnac.layout.gds.to_layout` refuses it)."""
        if any(p.name == name for p in self.pins):
            raise DescriptionError("pin.name", name, "used twice in one cell")
        if not name or not name.replace("_", "").isalnum():
            raise DescriptionError("pin.name", name, "a port name is letters, digits and '_'")
        pin = Pin(name, None, None)
        self.pins.append(pin)
        return pin

    @property
    def schematic_only(self) -> bool:
        """Whether the cell has a port with no shape (a netlist, no layout)."""
        return any(p.box is None for p in self.pins)

    def add_label(self, net: str, layer: str | None = None) -> Label:
        """Name internal net ``net`` in the layout: a text on the first shape of ``net`` on
        ``layer`` (default: the first routing metal it has a shape on). Raises if the net has
        no such shape or is a pin (pins carry their own text)."""
        if any(p.name == net for p in self.pins):
            raise DescriptionError("label.net", net, "is a pin; pins carry their own text")
        if any(lb.net == net for lb in self.labels):
            raise DescriptionError("label.net", net, "labelled twice")
        layers = (layer,) if layer else pdk.METALS
        for name in layers:
            if name not in pdk.METALS:
                raise DescriptionError("label.layer", name, "labels sit on a routing metal")
            shape = next((s for s in self.shapes if s.net == net and s.layer == name), None)
            if shape is not None:
                label = Label(net, name, shape.box)
                self.labels.append(label)
                return label
        raise DescriptionError("label.net", net, f"has no shape on {'/'.join(layers)}")

    def merge(self, other: "Cell", dx: float = 0.0, dy: float = 0.0,
              rename: dict[str, str] | None = None, prefix: str = "") -> None:
        """Copy ``other``'s devices and shapes into this cell, moved by (dx, dy) um.

        Nets are renamed through ``rename`` (nets not in it get ``prefix``); pins of
        ``other`` become plain shapes here. This is how arrays are placed in a design.
        """
        rename = rename or {}

        def net_of(n: str | None) -> str | None:
            if n is None:
                return None
            return rename.get(n, prefix + n)

        for d in other.devices:
            self.add_device(Device(prefix + d.name, d.model, dict(d.params),
                                   {t: net_of(n) for t, n in d.nets.items()},
                                   pdk.snap(d.x + dx), pdk.snap(d.y + dy), d.rot, d.dummy))
        for s in other.shapes:
            self.add_shape(s.layer, s.box.moved(dx, dy), net_of(s.net))
        for key, box in other.marks.items():
            self.marks[f"{other.name}.{key}"] = box.moved(dx, dy)

    # -- checks -------------------------------------------------------------------------
    def check(self) -> None:
        """Raise DescriptionError if a pin names no net of the cell."""
        if not self.pins:
            raise DescriptionError("pins", [], "a cell needs at least one pin")
        device_nets = {n for d in self.devices for n in d.nets.values()}
        for p in self.pins:
            if p.name not in device_nets:
                raise DescriptionError("pin", p.name, "names no net of any device in the cell")

    def bbox(self) -> Box:
        xs0 = [s.box.x0 for s in self.shapes]
        if not xs0:
            raise DescriptionError("shapes", [], "the cell has no shapes")
        return Box.of(min(xs0), min(s.box.y0 for s in self.shapes),
                      max(s.box.x1 for s in self.shapes), max(s.box.y1 for s in self.shapes))


def check_device(dev: Device) -> None:
    """Raise DescriptionError for an unknown model, missing terminals, or W/L under the minimum."""
    if dev.model not in TERMINALS:
        raise DescriptionError("device.model", dev.model,
                               f"unknown device; known: {', '.join(TERMINALS)}")
    want = set(TERMINALS[dev.model])
    if set(dev.nets) != want:
        raise DescriptionError(f"{dev.name}.nets", sorted(dev.nets),
                               f"{dev.model} has terminals {TERMINALS[dev.model]}")
    for t, n in dev.nets.items():
        if not n or not isinstance(n, str):
            raise DescriptionError(f"{dev.name}.nets.{t}", n, "a terminal needs a net name")
    if dev.model == pdk.INDUCTOR:
        check_inductor(dev)
        return
    w = parse_um(dev.params.get("w", ""), f"{dev.name}.w")
    l_ = parse_um(dev.params.get("l", ""), f"{dev.name}.l")
    wmin, lmin = pdk.min_w_um(dev.model), pdk.min_l_um(dev.model)
    ng = 1
    if dev.model in (pdk.NMOS, pdk.PMOS):
        try:
            ng = int(dev.params.get("ng", "1"))
        except ValueError:
            raise DescriptionError(f"{dev.name}.ng", dev.params.get("ng"), "not an integer") from None
        if ng < 1:
            raise DescriptionError(f"{dev.name}.ng", ng, "at least one finger")
    if w / ng < wmin - 1e-9:
        raise DescriptionError(f"{dev.name}.w", dev.params["w"],
                               f"under the kit's least width {wmin}u for {dev.model}")
    if l_ < lmin - 1e-9:
        raise DescriptionError(f"{dev.name}.l", dev.params["l"],
                               f"under the kit's least length {lmin}u for {dev.model}")
    if dev.rot not in (0, 90, 180, 270):
        raise DescriptionError(f"{dev.name}.rot", dev.rot, "0, 90, 180 or 270")


def _on_step(value: float, step: float) -> bool:
    return abs(value / step - round(value / step)) < 1e-6


def check_inductor(dev: Device) -> None:
    """Raise DescriptionError for an inductor2 the PCell would draw otherwise than asked: w, s,
    d strings in um (w >= the kit's Wmin, s >= Smin, on the steps the PCell keeps), nr_r an
    int >= 1, d >= the PCell's least d for w, s and nr_r; placed upright (rot 0: the LVS deck
    tells LA from LB by x)."""
    p = dev.params
    extra = sorted(set(p) - {"w", "s", "d", "nr_r"})
    if extra:
        raise DescriptionError(f"{dev.name}.params", extra, "an inductor takes w, s, d and nr_r")
    nr = p.get("nr_r")
    if isinstance(nr, bool) or not isinstance(nr, int) or nr < 1:
        raise DescriptionError(f"{dev.name}.nr_r", nr, "a Python int >= 1 (turns)")
    size = {k: parse_um(p.get(k, ""), f"{dev.name}.{k}") for k in ("w", "s", "d")}
    for k, least in (("w", pdk.INDUCTOR_W_MIN_UM), ("s", pdk.INDUCTOR_S_MIN_UM)):
        if size[k] < least - 1e-9:
            raise DescriptionError(f"{dev.name}.{k}", p[k], f"under the PCell's least {k} {least}u")
    for k, step in (("w", pdk.INDUCTOR_WD_STEP_UM), ("s", pdk.INDUCTOR_S_STEP_UM),
                    ("d", pdk.INDUCTOR_WD_STEP_UM)):
        if not _on_step(size[k], step):
            raise DescriptionError(f"{dev.name}.{k}", p[k],
                                   f"not a multiple of {step} um (the PCell truncates it)")
    d_min = pdk.inductor_min_d_um(size["w"], size["s"], nr)
    if size["d"] < d_min - 1e-9:
        raise DescriptionError(f"{dev.name}.d", p["d"],
                               f"under the PCell's least d {d_min}u for w={p['w']}, s={p['s']}, "
                               f"nr_r={nr} (the PCell would draw d={d_min}u)")
    if dev.rot != 0:
        raise DescriptionError(f"{dev.name}.rot", dev.rot,
                               "an inductor is placed upright (0): LVS tells LA from LB by x")
