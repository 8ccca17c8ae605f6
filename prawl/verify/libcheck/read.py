"""The checker's own reading of a Liberty file (liberty-parser), into plain data.

Nothing here comes from prawl.char or prawl.views: functions are parsed from the Liberty's
`function` strings, table indices from its templates, thresholds and units from its header
(every number is read into ns, pF, pW and pJ: a unit line that disagrees with the numbers
makes every figure of its kind that many times off).
"""
import re
from dataclasses import dataclass, field
from pathlib import Path

from liberty.parser import parse_liberty


class LibertyError(RuntimeError):
    pass


@dataclass
class Table:
    index_1: list            # input (or constrained-pin) slews, ns
    index_2: list            # loads (pF) or related-pin slews; [] for 1-D and scalar
    values: list             # rows over index_1

    def at(self, i, j=0) -> float:
        return self.values[i][j] if self.index_2 else self.values[0][i] if len(self.values) == 1 else self.values[i][0]


@dataclass
class Arc:
    pin: str                 # output, or the constrained input
    related: str
    kind: str                # timing_type
    sense: str | None
    tables: dict             # cell_rise, rise_constraint, ... -> Table
    power: dict = field(default_factory=dict)     # rise_power/fall_power -> Table (outputs)


@dataclass
class Pin:
    name: str
    direction: str
    attrs: dict              # capacitance, rise/fall_capacitance, max_capacitance, function, mpw ...
    pin_power: dict = field(default_factory=dict)  # input pins: rise_power/fall_power -> Table


@dataclass
class Cell:
    name: str
    attrs: dict
    pins: dict
    arcs: list
    leakage: list            # [(when, pW)]
    seq: dict                # ff: clocked_on, next_state, clear; latch: enable, data_in

    def inputs(self):
        return [p for p, x in self.pins.items() if x.direction == "input"]

    def outputs(self):
        return [p for p, x in self.pins.items() if x.direction == "output"]


@dataclass
class Library:
    path: Path
    header: dict
    cells: dict
    units: dict = field(default_factory=dict)   # kind -> factor to the checker's unit, and "lines"


def _s(x) -> str:
    return str(x).strip().strip('"')


def _value(x):
    """A pin attribute: a number, a complex attribute's numbers (a capacitance range), else text."""
    if isinstance(x, (int, float)):
        return float(x)
    if isinstance(x, list) and all(isinstance(v, (int, float)) for v in x):
        return tuple(float(v) for v in x)
    return _s(x)


# --- units: the file's unit lines, every number read into the checker's ns, pF, pW, pJ ------
PREFIX = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "": 1.0, "k": 1e3}
OWN = {"time": 1e-9, "capacitance": 1e-12, "leakage": 1e-12, "energy": 1e-12}   # s, F, W, J


def _quantity(text: str, base: str, line: str) -> float:
    """'10ps' with base 's' -> 1e-11; anything else named unreadable."""
    m = re.fullmatch(rf"\s*([0-9.]+)\s*([fpnumk]?)(?i:{base})\s*", _s(text))
    if not m:
        raise LibertyError(f"{line} {_s(text)!r}: not a unit of {base} this check reads")
    return float(m.group(1)) * PREFIX[m.group(2)]


def units(header: dict) -> dict:
    """Factor from the file's unit to the checker's, per kind, and the unit lines' text; a unit
    line missing or unreadable is an error (its numbers' unit is then unknown).  Energy (the
    internal_power tables) is in capacitive_load_unit x voltage_unit^2."""
    need = ("time_unit", "capacitive_load_unit", "leakage_power_unit", "voltage_unit")
    missing = [k for k in need if k not in header]
    if missing:
        raise LibertyError(f"no {', '.join(missing)} in the header: the unit of its numbers is unknown")
    cl = header["capacitive_load_unit"]
    if not (isinstance(cl, list) and len(cl) == 2):
        raise LibertyError(f"capacitive_load_unit {cl!r}: not (number, unit)")
    cap = float(cl[0]) * _quantity(f"1{cl[1]}", "f", "capacitive_load_unit")
    v = _quantity(header["voltage_unit"], "v", "voltage_unit")
    si = {"time": _quantity(header["time_unit"], "s", "time_unit"), "capacitance": cap,
          "leakage": _quantity(header["leakage_power_unit"], "w", "leakage_power_unit"), "energy": cap * v * v}
    text = {"time": f'time_unit "{_s(header["time_unit"])}"', "capacitance": f"capacitive_load_unit ({cl[0]},{cl[1]})",
            "leakage": f'leakage_power_unit "{_s(header["leakage_power_unit"])}"',
            "energy": f"capacitive_load_unit ({cl[0]},{cl[1]}) x voltage_unit \"{_s(header['voltage_unit'])}\"^2"}
    return {k: si[k] / OWN[k] for k in si} | {"lines": text}


# template variable -> the kind of its index
VARIABLES = {"input_net_transition": "time", "input_transition_time": "time", "related_pin_transition": "time",
             "constrained_pin_transition": "time", "total_output_net_capacitance": "capacitance"}
# pin attribute -> kind
PIN_UNITS = {"capacitance": "capacitance", "rise_capacitance": "capacitance", "fall_capacitance": "capacitance",
             "max_capacitance": "capacitance", "rise_capacitance_range": "capacitance",
             "fall_capacitance_range": "capacitance", "min_pulse_width_high": "time",
             "min_pulse_width_low": "time", "max_transition": "time"}


def _scaled(v, f):
    return tuple(x * f for x in v) if isinstance(v, tuple) else v * f if isinstance(v, float) else v


def _table(g, templates, where: str, u: dict, kind: str) -> Table:
    """A table with its values in `kind` and its indices in their variables' kinds, each in the
    checker's units."""
    name = _s(g.args[0]) if g.args else "scalar"
    if name != "scalar" and name not in templates:      # never an empty index in its place
        raise LibertyError(f"{where}: {g.group_name} uses template {name}, which the file does not define")
    tmpl = templates.get(name, {})
    vals = [[float(v) * u[kind] for v in row] for row in g.get_array("values")]
    idx = {}
    for k in ("index_1", "index_2"):
        own = g[k] if k in [a.name for a in g.attributes] else None
        raw = [float(v) for v in g.get_array(k)[0]] if own is not None else tmpl.get(k, [])
        var = tmpl.get(f"variable_{k[-1]}")
        if raw and var not in VARIABLES:
            raise LibertyError(f"{where}: {g.group_name} {k} of variable {var!r}: unit unknown to this check")
        idx[k] = [x * u[VARIABLES[var]] for x in raw] if raw else []
    return Table(idx["index_1"], idx["index_2"], vals)


def read(path) -> Library:
    path = Path(path)
    try:
        lib = parse_liberty(path.read_text())
    except Exception as e:      # the parser's own errors carry no file name
        raise LibertyError(f"{path}: not a Liberty file the parser reads ({e})")
    templates = {}
    for kind in ("lu_table_template", "power_lut_template"):
        for g in lib.get_groups(kind):
            names = [a.name for a in g.attributes]
            templates[_s(g.args[0])] = {**{k: [float(v) for v in g.get_array(k)[0]]
                                           for k in ("index_1", "index_2") if k in names},
                                        **{k: _s(g[k]) for k in ("variable_1", "variable_2") if k in names}}
    header = {a.name: a.value for a in lib.attributes}
    try:
        u = units(header)
    except LibertyError as e:
        raise LibertyError(f"{path}: {e}")
    cells = {}
    for c in lib.get_groups("cell"):
        name = _s(c.args[0])
        pins, arcs, leak = {}, [], []
        for lp in c.get_groups("leakage_power"):
            leak.append((_s(lp["when"]), float(lp["value"]) * u["leakage"]))
        seq = {}
        for kind in ("ff", "latch"):
            for g in c.get_groups(kind):
                seq = {"kind": kind, "args": [_s(x) for x in g.args],
                       **{a.name: _s(a.value) for a in g.attributes}}
        for p in c.get_groups("pin"):
            pname = _s(p.args[0])
            attrs = {a.name: _scaled(_value(a.value), u[PIN_UNITS[a.name]]) if a.name in PIN_UNITS
                     else _value(a.value) for a in p.attributes}
            pin = Pin(pname, attrs.get("direction", ""), attrs)
            for t in p.get_groups("timing"):
                tables = {g.group_name: _table(g, templates, f"{path}: {name}/{pname}", u, "time") for g in t.groups}
                arcs.append(Arc(pname, _s(t["related_pin"]), _s(t["timing_type"] or "combinational"),
                                _s(t["timing_sense"]) if t["timing_sense"] is not None else None, tables))
            for ip in p.get_groups("internal_power"):
                tables = {g.group_name: _table(g, templates, f"{path}: {name}/{pname}", u, "energy") for g in ip.groups}
                rel = ip["related_pin"]
                if rel is None:
                    pin.pin_power = tables
                    continue
                for a in arcs:      # attach to this pin's timing arc(s) from the same related pin
                    if a.pin == pname and a.related == _s(rel) and not a.power:
                        a.power = tables
                        break
                else:
                    raise LibertyError(f"{path}: {name}/{pname}: internal_power from {_s(rel)} has no timing arc")
            pins[pname] = pin
        attrs = {a.name: a.value for a in c.attributes}
        if "cell_leakage_power" in attrs:
            attrs["cell_leakage_power"] = float(attrs["cell_leakage_power"]) * u["leakage"]
        cells[name] = Cell(name, attrs, pins, arcs, leak, seq)
    return Library(path, header, cells, u)


# --- Liberty boolean expressions ----------------------------------------------------------
def evaluate(expr: str, values: dict) -> int:
    """Value of a Liberty function ('!', '&' or space, '^', '|', parentheses) at values."""
    toks = [t for t in expr.replace("(", " ( ").replace(")", " ) ").replace("!", " ! ")
            .replace("&", " & ").replace("|", " | ").replace("^", " ^ ").replace("*", " & ")
            .replace("+", " | ").split()]
    pos = 0

    def peek():
        return toks[pos] if pos < len(toks) else None

    def take():
        nonlocal pos
        pos += 1
        return toks[pos - 1]

    def atom():
        t = take()
        if t == "!":
            return 1 - atom()
        if t == "(":
            v = orx()
            if take() != ")":
                raise LibertyError(f"unbalanced function {expr!r}")
            return v
        if t in ("0", "1"):
            return int(t)
        if t not in values:
            raise LibertyError(f"function {expr!r} names {t}, which is not a pin")
        return int(values[t])

    def andx():
        v = atom()
        while peek() not in (None, "|", "^", ")"):
            if peek() == "&":
                take()
            v &= atom()
        return v

    def xorx():
        v = andx()
        while peek() == "^":
            take()
            v ^= andx()
        return v

    def orx():
        v = xorx()
        while peek() == "|":
            take()
            v |= xorx()
        return v

    v = orx()
    if pos != len(toks):
        raise LibertyError(f"cannot parse function {expr!r}")
    return v


def when(expr: str) -> dict:
    """A leakage `when` of the form A&!B&... as {pin: 0/1}."""
    out = {}
    for term in expr.split("&"):
        term = term.strip()
        out[term.lstrip("!")] = 0 if term.startswith("!") else 1
    return out
