"""Hand-written CDL: parse, check, and convert for the two LVS tools.

The kit's KLayout LVS deck wants M-prefix devices; netgen and ngspice want X-prefix (the models
are subcircuits).  Both are derived mechanically from the one hand-written file.
"""
import re
from dataclasses import dataclass, field
from pathlib import Path

MODELS = {"sg13_hv_nmos": "n", "sg13_hv_pmos": "p"}
_VAL = re.compile(r"^([-+0-9.eE]+)([a-zA-Z]*)$")
_SCALE = {"": 1.0, "u": 1.0, "n": 1e-3, "m": 1e3, "p": 1e-6}   # to micrometres (value given with 'u')


class CdlError(ValueError):
    pass


@dataclass
class Device:
    name: str
    d: str
    g: str
    s: str
    b: str
    model: str
    w: float   # µm
    l: float   # µm

    @property
    def kind(self) -> str:
        return MODELS[self.model]


@dataclass
class Subckt:
    name: str
    pins: list[str]
    pininfo: dict[str, str] = field(default_factory=dict)
    devices: list[Device] = field(default_factory=list)
    path: Path | None = None

    @property
    def nets(self) -> set[str]:
        return {n for d in self.devices for n in (d.d, d.g, d.s, d.b)} | set(self.pins)

    def dev(self, name: str) -> Device:
        for d in self.devices:
            if d.name == name:
                return d
        raise CdlError(f"{self.path}: no device {name}")


def _um(tok: str, path, line) -> float:
    m = _VAL.match(tok)
    if not m or m.group(2).lower() not in _SCALE:
        raise CdlError(f"{path}: cannot read value '{tok}' in: {line}")
    return float(m.group(1)) * _SCALE[m.group(2).lower()]


def parse(path: Path) -> Subckt:
    path = Path(path)
    text = path.read_text()
    lines = []
    for raw in text.splitlines():   # join continuation lines
        if raw.startswith("+") and lines:
            lines[-1] += " " + raw[1:]
        else:
            lines.append(raw)
    sub = None
    for line in lines:
        s = line.strip()
        if not s:
            continue
        up = s.upper()
        if up.startswith("*.PININFO"):
            if sub is None:
                raise CdlError(f"{path}: *.PININFO before .SUBCKT")
            for tok in s.split()[1:]:
                pin, _, io = tok.partition(":")
                sub.pininfo[pin] = io.upper()
            continue
        if s.startswith("*"):
            continue
        if up.startswith(".SUBCKT"):
            if sub is not None:
                raise CdlError(f"{path}: more than one .SUBCKT (one cell per file)")
            tok = s.split()
            sub = Subckt(tok[1], tok[2:], path=path)
            continue
        if up.startswith(".ENDS"):
            continue
        if sub is None:
            raise CdlError(f"{path}: statement outside .SUBCKT: {s}")
        tok = s.split()
        if tok[0][0] not in "Mm":
            raise CdlError(f"{path}: only M devices are allowed, got: {s}")
        if len(tok) < 6 or tok[5] not in MODELS:
            raise CdlError(f"{path}: unknown device model in: {s} (allowed: {', '.join(MODELS)})")
        params = {}
        for p in tok[6:]:
            k, _, v = p.partition("=")
            params[k.lower()] = v
        if "w" not in params or "l" not in params:
            raise CdlError(f"{path}: device needs W= and L=: {s}")
        for k in ("ng", "m"):
            if params.get(k, "1") != "1":
                raise CdlError(f"{path}: {k}={params[k]} not supported (write fingers as devices): {s}")
        dev = Device(tok[0], tok[1], tok[2], tok[3], tok[4], tok[5],
                     _um(params["w"], path, s), _um(params["l"], path, s))
        want_bulk = "VSS" if dev.kind == "n" else "VDD"
        if dev.b != want_bulk:
            raise CdlError(f"{path}: {dev.name} bulk must be {want_bulk}, got {dev.b}")
        if any(d.name == dev.name for d in sub.devices):
            raise CdlError(f"{path}: device {dev.name} defined twice")
        sub.devices.append(dev)
    if sub is None:
        raise CdlError(f"{path}: no .SUBCKT found")
    if sub.name != path.stem:
        raise CdlError(f"{path}: subckt {sub.name} does not match the file name")
    for p in ("VDD", "VSS"):
        if p not in sub.pins:
            raise CdlError(f"{path}: pin {p} missing")
    if sub.pininfo and set(sub.pininfo) != set(sub.pins):
        raise CdlError(f"{path}: *.PININFO pins {sorted(sub.pininfo)} differ from .SUBCKT pins")
    return sub


def subckt_pins(text: str, cell: str) -> list[str]:
    """Pin order of subcircuit `cell` in a CDL/SPICE text (continuation lines allowed)."""
    flat = re.sub(r"\n\+", " ", text)
    m = re.search(rf"^\s*\.subckt\s+{re.escape(cell)}(?:[ \t]+(.*))?$", flat, re.I | re.M)
    if not m:
        raise CdlError(f"no .SUBCKT {cell}")
    return (m.group(1) or "").split()


def to_x_prefix(text: str) -> str:
    """M-prefix CDL -> X-prefix SPICE (netgen, ngspice); comments and PININFO dropped."""
    out = []
    for line in text.splitlines():
        s = line.strip()
        if s.startswith("*"):
            continue
        if s[:1] in "Mm":
            s = "X" + s[1:]
        out.append(s)
    return "\n".join(out) + "\n"
