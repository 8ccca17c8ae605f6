"""The checker's own reading of a Liberty file (liberty-parser), into plain data.

Nothing here comes from prawl.char or prawl.views: functions are parsed from the Liberty's
`function` strings, table indices from its templates, thresholds from its header.
"""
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


def _s(x) -> str:
    return str(x).strip().strip('"')


def _value(x):
    """A pin attribute: a number, a complex attribute's numbers (a capacitance range), else text."""
    if isinstance(x, (int, float)):
        return float(x)
    if isinstance(x, list) and all(isinstance(v, (int, float)) for v in x):
        return tuple(float(v) for v in x)
    return _s(x)


def _table(g, templates, where: str) -> Table:
    name = _s(g.args[0]) if g.args else "scalar"
    if name != "scalar" and name not in templates:      # never an empty index in its place
        raise LibertyError(f"{where}: {g.group_name} uses template {name}, which the file does not define")
    tmpl = templates.get(name, {})
    vals = [[float(v) for v in row] for row in g.get_array("values")]
    idx = {}
    for k in ("index_1", "index_2"):
        own = g[k] if k in [a.name for a in g.attributes] else None
        idx[k] = [float(v) for v in g.get_array(k)[0]] if own is not None else tmpl.get(k, [])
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
            templates[_s(g.args[0])] = {k: [float(v) for v in g.get_array(k)[0]]
                                        for k in ("index_1", "index_2") if k in [a.name for a in g.attributes]}
    header = {a.name: a.value for a in lib.attributes}
    cells = {}
    for c in lib.get_groups("cell"):
        name = _s(c.args[0])
        pins, arcs, leak = {}, [], []
        for lp in c.get_groups("leakage_power"):
            leak.append((_s(lp["when"]), float(lp["value"])))
        seq = {}
        for kind in ("ff", "latch"):
            for g in c.get_groups(kind):
                seq = {"kind": kind, "args": [_s(x) for x in g.args],
                       **{a.name: _s(a.value) for a in g.attributes}}
        for p in c.get_groups("pin"):
            pname = _s(p.args[0])
            attrs = {a.name: _value(a.value) for a in p.attributes}
            pin = Pin(pname, attrs.get("direction", ""), attrs)
            for t in p.get_groups("timing"):
                tables = {g.group_name: _table(g, templates, f"{path}: {name}/{pname}") for g in t.groups}
                arcs.append(Arc(pname, _s(t["related_pin"]), _s(t["timing_type"] or "combinational"),
                                _s(t["timing_sense"]) if t["timing_sense"] is not None else None, tables))
            for ip in p.get_groups("internal_power"):
                tables = {g.group_name: _table(g, templates, f"{path}: {name}/{pname}") for g in ip.groups}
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
        cells[name] = Cell(name, {a.name: a.value for a in c.attributes}, pins, arcs, leak, seq)
    return Library(path, header, cells)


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
