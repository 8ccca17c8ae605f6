"""A small Liberty reader (groups, attributes, NLDM lookups) for the tests and the TIMBER cell
report; enough for the files prawl.views writes."""
import re
from pathlib import Path


def parse(text):
    text = re.sub(r"/\*.*?\*/", "", text, flags=re.S).replace("\\\n", " ")
    tok = re.findall(r'"[^"]*"|[{}();:,]|[^\s{}();:,"]+', text)
    pos = 0

    def group():
        nonlocal pos
        name = tok[pos]
        pos += 2                                   # name (
        args = []
        while tok[pos] != ")":
            if tok[pos] != ",":
                args.append(tok[pos].strip('"'))
            pos += 1
        pos += 1
        node = {"name": name, "args": args, "attrs": {}, "kids": []}
        if tok[pos] == ";":
            pos += 1
            return node
        pos += 1                                   # {
        while tok[pos] != "}":
            if tok[pos + 1] == ":":
                node["attrs"][tok[pos]] = tok[pos + 2].strip('"')
                pos += 4 if tok[pos + 3] == ";" else 3
            else:
                node["kids"].append(group())
        pos += 1
        return node
    return group()


def kids(g, name, arg=None):
    return [k for k in g["kids"] if k["name"] == name and (arg is None or k["args"][:1] == [arg])]


def nums(s):
    return [float(x) for x in re.split(r"[,\s]+", s.strip('" ')) if x]


# the units this reader's users take the numbers in (it converts nothing): a file stating
# another unit is refused, naming the line
UNITS = {"time_unit": ["1ns"], "leakage_power_unit": ["1pW"], "voltage_unit": ["1V"],
         "capacitive_load_unit": ["1", "pf"]}


class Lib:
    def __init__(self, path):
        self.root = parse(Path(path).read_text())
        for k, want in UNITS.items():
            got = [self.root["attrs"][k]] if k in self.root["attrs"] else \
                next((g["args"] for g in kids(self.root, k)), None)
            if [x.lower() for x in got or []] != [x.lower() for x in want]:
                raise ValueError(f"{path}: {k} {got}, this reader takes {want} (it converts no unit)")
        self.templates = {k["args"][0]: k for k in self.root["kids"]
                          if k["name"] in ("lu_table_template", "power_lut_template")}

    def cell(self, name):
        return kids(self.root, "cell", name)[0]

    def pin(self, cell, pin):
        return kids(self.cell(cell), "pin", pin)[0]

    def cap(self, cell, pin, edge, end=None):
        """A pin's capacitance for one edge; end "least" or "greatest" reads the pin's range
        where it states one (OpenSTA: early and late paths), else the single value."""
        p = self.pin(cell, pin)
        rng = kids(p, f"{edge}_capacitance_range")
        if end and rng:
            return float(rng[0]["args"][{"least": 0, "greatest": 1}[end]])
        a = p["attrs"]
        return float(a.get(f"{edge}_capacitance", a["capacitance"]))

    def timing(self, cell, pin, related, ttype=None):
        for t in kids(self.pin(cell, pin), "timing"):
            a = t["attrs"]
            if a["related_pin"] == related and (ttype is None or a.get("timing_type") == ttype):
                return t
        raise KeyError((cell, pin, related, ttype))

    def lookup(self, table, x1=None, x2=None):
        vals = []
        for v in (k for k in table["kids"] if k["name"] == "values"):
            vals = [nums(r) for r in v["args"]]
        if table["args"][0] == "scalar":
            return vals[0][0]
        tpl = self.templates[table["args"][0]]
        i1, i2 = nums(tpl["kids"][0]["args"][0]), nums(tpl["kids"][1]["args"][0])
        return bilinear(i1, i2, vals, x1, x2)

    def arc(self, cell, pin, related, ttype, edge, slew, load):
        t = self.timing(cell, pin, related, ttype)
        d = self.lookup(kids(t, f"cell_{edge}")[0], slew, load)
        s = self.lookup(kids(t, f"{edge}_transition")[0], slew, load)
        return d, s


def bilinear(i1, i2, v, x, y):
    def seg(ix, a):
        k = max(0, min(len(ix) - 2, next((j for j in range(len(ix) - 1) if a <= ix[j + 1]), len(ix) - 2)))
        return k, (a - ix[k]) / (ix[k + 1] - ix[k])
    a, fa = seg(i1, x)
    b, fb = seg(i2, y)
    return ((1 - fa) * (1 - fb) * v[a][b] + fa * (1 - fb) * v[a + 1][b]
            + (1 - fa) * fb * v[a][b + 1] + fa * fb * v[a + 1][b + 1])
