"""Cell functions from cells/<NAME>/cell.toml: one definition, every view derived from it.

Combinational outputs are boolean expressions over the input pins with ! & | ^ and
parentheses (Liberty and Verilog both read them).  Sequential cells describe their storage:
    [sequential]
    kind = "ff" | "latch"
    clock = "CLK"          # ff: rising edge; latch: transparent while high
    data = "D"
    clear = "RESET_B"      # optional, active low, asynchronous
    output = "Q"
"""
import ast
import itertools
import re
import tomllib
from dataclasses import dataclass, field

from .cdl import parse
from .layout.cell import CELLS


class FuncError(ValueError):
    pass


_OPS = {"!": "not ", "&": " and ", "|": " or ", "^": " != "}


def _py(expr: str) -> str:
    """Our boolean syntax -> a Python expression over bools."""
    s = expr
    for k, v in _OPS.items():
        s = s.replace(k, v)
    return s


def _names(expr: str) -> set[str]:
    return set(re.findall(r"[A-Za-z_]\w*", expr)) - {"and", "or", "not"}


@dataclass
class Cell:
    name: str
    description: str
    inputs: list[str]
    outputs: list[str]
    functions: dict[str, str] = field(default_factory=dict)   # output -> expression
    seq: dict | None = None
    timber: dict | None = None   # TIMBER element: its own characterisation (char/timber.py)
    verify: dict = field(default_factory=dict)   # [verify]: e.g. period_ns of the functional proof
    kept: bool = False           # char = "kept": its numbers live in timber/char (make timber-char)
    dont_use: bool = False
    kit: str = ""                # nearest sg13g2_stdcell cell, for comparison only

    def eval(self, out: str, vec: dict[str, int]) -> int:
        expr = self.functions[out]
        if expr in ("0", "1"):
            return int(expr)
        code = compile(ast.parse(_py(expr), mode="eval"), "<fn>", "eval")
        return int(bool(eval(code, {"__builtins__": {}}, {k: bool(v) for k, v in vec.items()})))

    def vectors(self):
        for bits in itertools.product((0, 1), repeat=len(self.inputs)):
            yield dict(zip(self.inputs, bits))

    @property
    def is_seq(self) -> bool:
        return self.seq is not None

    @property
    def is_logic(self) -> bool:
        return bool(self.functions) or self.is_seq or self.timber is not None


def load(name: str) -> Cell:
    path = CELLS / name / "cell.toml"
    with open(path, "rb") as f:
        raw = tomllib.load(f)
    sub = parse(CELLS / name / f"{name}.cdl")
    info = sub.pininfo or {}
    ins = [p for p in sub.pins if info.get(p) == "I"]
    outs = [p for p in sub.pins if info.get(p) == "O"]
    c = Cell(name, raw.get("description", name), ins, outs, dict(raw.get("function", {})),
             seq=raw.get("sequential"), timber=raw.get("timber"), verify=dict(raw.get("verify", {})),
             kept=raw.get("char") == "kept", dont_use=raw.get("dont_use", False), kit=raw.get("kit", ""))
    for out, expr in c.functions.items():
        if out not in outs:
            raise FuncError(f"{path}: function for {out}, which is not an output pin of {name}.cdl")
        unknown = _names(expr) - set(ins) if expr not in ("0", "1") else set()
        if unknown:
            raise FuncError(f"{path}: {out} = {expr} uses {sorted(unknown)}, not inputs of {name}")
        try:
            ast.parse(_py(expr), mode="eval")
        except SyntaxError:
            raise FuncError(f"{path}: cannot read {out} = {expr}")
    if c.timber:
        for k in ("kind", "clock", "data", "clear", "output", "setup_tap", "hold_tap", "flags",
                  "level0", "flag_level", "error"):
            if k not in c.timber:
                raise FuncError(f"{path}: [timber] needs {k}")
    if c.seq:
        for k in ("kind", "clock", "data", "output"):
            if k not in c.seq:
                raise FuncError(f"{path}: [sequential] needs {k}")
    return c
