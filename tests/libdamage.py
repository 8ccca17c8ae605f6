"""Damage to copies of a Liberty file, for tests/test_libcheck.py: text edits inside one cell's
block, so the checker reads the damaged copy exactly as it reads a released file."""
import re


def cell_span(text: str, cell: str) -> tuple[int, int]:
    """Start and end offsets of `cell (NAME) { ... }`."""
    m = re.search(r"^\s*cell \(" + re.escape(cell) + r"\) \{", text, re.M)
    if not m:
        raise KeyError(f"no cell {cell}")
    depth, k = 0, m.end() - 1
    while True:
        depth += {"{": 1, "}": -1}.get(text[k], 0)
        k += 1
        if depth == 0:
            return m.start(), k


def group_span(text: str, start: int, end: int, head: str, nth: int = 0) -> tuple[int, int]:
    """The nth group whose header line matches the regex `head` between start and end."""
    found = [m for m in re.finditer(head, text[start:end], re.M)]
    m = found[nth]
    s = start + m.start()
    depth, k = 0, text.index("{", s)
    while True:
        depth += {"{": 1, "}": -1}.get(text[k], 0)
        k += 1
        if depth == 0:
            return s, k


_NUM = re.compile(r"-?\d+\.?\d*(?:[eE][-+]?\d+)?")


def edit_numbers(text: str, start: int, end: int, fn) -> str:
    """Apply fn to every number in text[start:end]."""
    return text[:start] + _NUM.sub(lambda m: f"{fn(float(m.group())):.6g}", text[start:end]) + text[end:]


def scale(text: str, cell: str, entry: str, factor: float) -> str:
    """Scale every value of one entry type in one cell."""
    pattern = {
        "delay": r"^\s*cell_(rise|fall) \(",
        "transition": r"^\s*(rise|fall)_transition \(",
        "internal_power": r"^\s*(rise|fall)_power \((energy_template|timber_energy_template)(_\w+)?\)",   # shared or the cell's own
        "pin_power": r"^\s*(rise|fall)_power \(pin_energy_template\)",
        "constraint": r"^\s*(rise|fall)_constraint \(",
    }
    s, e = cell_span(text, cell)
    if entry in pattern:
        spans = []
        for m in re.finditer(pattern[entry], text[s:e], re.M):
            spans.append(group_span(text, s + m.start(), e, pattern[entry]))
        for a, b in reversed(spans):
            body = text.index("values", a)
            text = edit_numbers(text, body, b, lambda v: v * factor)
        return text
    attrs = {"capacitance": r"^\s*(rise_|fall_)?capacitance : ",
             "leakage": r"^\s*(cell_leakage_power|value) : ",
             "min_pulse_width": r"^\s*min_pulse_width_(high|low) : "}[entry]
    out = text[s:e]
    out = re.sub(attrs + r"(-?[\d.eE+-]+)", lambda m: m.group(0)[:-len(m.group(m.lastindex))]
                 + f"{float(m.group(m.lastindex)) * factor:.6g}", out, flags=re.M)
    if entry == "capacitance":                 # and both ends of a range
        out = re.sub(r"^(\s*(?:rise|fall)_capacitance_range \()([^)]*)\)",
                     lambda m: m.group(1) + ", ".join(f"{float(v) * factor:.6g}" for v in m.group(2).split(","))
                     + ")", out, flags=re.M)
    return text[:s] + out + text[e:]


def swap_tables(text: str, cell: str, a: str, b: str, nth: int = 0) -> str:
    """Exchange the values of two tables (e.g. cell_rise and cell_fall) of the nth timing group."""
    s, e = cell_span(text, cell)
    ts, te = group_span(text, s, e, r"^\s*timing \(\)", nth)
    ga = group_span(text, ts, te, rf"^\s*{a} \(")
    gb = group_span(text, ts, te, rf"^\s*{b} \(")
    va = text[text.index("values", ga[0]):ga[1]]
    vb = text[text.index("values", gb[0]):gb[1]]
    first, second = sorted([(ga, va, vb), (gb, vb, va)], key=lambda x: x[0][0])
    for (g, old, new) in (second, first):
        k = text.index("values", g[0])
        text = text[:k] + new + text[k + len(old):]
    return text


def replace_cell(text: str, other: str, cell: str) -> str:
    """Put `other`'s block of cell (another corner's file) in place of this file's."""
    s, e = cell_span(text, cell)
    os_, oe = cell_span(other, cell)
    return text[:s] + other[os_:oe] + text[e:]


def set_first(text: str, cell: str, head: str, value_fn, nth: int = 0) -> str:
    """Replace the first number of the values of the nth group matching head in the cell."""
    s, e = cell_span(text, cell)
    g = group_span(text, s, e, head, nth)
    k = text.index("values", g[0])
    m = _NUM.search(text, k)
    return text[:m.start()] + f"{value_fn(float(m.group())):.6g}" + text[m.end():]


def set_point(text: str, cell: str, head: str, i: int, j: int, value: float, nth: int = 0) -> str:
    """Set row i, column j of the values of the nth group matching head in the cell."""
    s, e = cell_span(text, cell)
    g = group_span(text, s, e, head, nth)
    k = text.index("values", g[0])
    rows = list(re.finditer(r'"([^"]*)"', text[k:g[1]]))
    r = rows[i]
    nums = list(_NUM.finditer(r.group(1)))
    m = nums[j]
    a = k + r.start(1) + m.start()
    return text[:a] + f"{value:.6g}" + text[k + r.start(1) + m.end():]


def set_attr(text: str, cell: str, pattern: str, value: float, nth: int = 0) -> str:
    """Set the nth attribute `pattern : number;` in the cell (pattern: a regex up to the colon)."""
    s, e = cell_span(text, cell)
    m = list(re.finditer(pattern + r"\s*:\s*(-?[\d.eE+-]+);", text[s:e], re.M))[nth]
    a, b = s + m.start(m.lastindex), s + m.end(m.lastindex)
    return text[:a] + f"{value:.6g}" + text[b:]


def set_range_end(text: str, cell: str, pin: str, edge: str, end: int, value: float) -> str:
    """Set one end (0 least, 1 greatest) of a pin's `<edge>_capacitance_range (a, b);`."""
    s, e = cell_span(text, cell)
    p = text.index(f"pin ({pin})", s, e)
    m = re.compile(rf"{edge}_capacitance_range \(([^,]+), ([^)]+)\)").search(text, p, e)
    a, b = m.span(end + 1)
    return text[:a] + f"{value:.6g}" + text[b:]


def flip_sense(text: str, cell: str, nth: int = 0) -> str:
    s, e = cell_span(text, cell)
    m = list(re.finditer(r"timing_sense : (\w+);", text[s:e]))[nth]
    new = {"positive_unate": "negative_unate", "negative_unate": "positive_unate",
           "non_unate": "positive_unate"}[m.group(1)]
    return text[:s + m.start(1)] + new + text[s + m.end(1):]
