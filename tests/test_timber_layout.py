"""Issue 5 machinery without a build: the abutment array cut into rows keeps every pair, the
extracted-netlist wrapper is removed for m=N instances, the auto placer's rows are valid
recipes, and the template checks its Metal3 values."""
import pytest

from prawl import template
from prawl.cdl import parse
from prawl.layout import array, auto
from prawl.layout.cell import CELLS, recipe
from prawl.layout.place import place
from prawl.timber import netlists


def test_segments_keep_every_adjacent_pair(monkeypatch):
    widths = {"A": 3.0, "B": 90.0, "C": 40.0, "D": 1.0}
    monkeypatch.setattr(array, "cell_width", lambda gds, name: widths[name])
    seq = array.pair_sequence(list(widths))
    parts = array.segments(seq, lambda n: None, 100.0)
    pairs = {(a, b) for p in parts for a, b in zip(p, p[1:])}
    assert pairs == set(zip(seq, seq[1:]))
    assert all(p[0] == q[-1] for q, p in zip(parts, parts[1:]))      # consecutive pieces share a cell
    assert len(parts) > 1


def test_extracted_wrapper_is_unwrapped():
    text = (".subckt X_ext B A VDD VSS\nM1 A B VSS VSS n\n.ends\n\n"
            ".subckt X A B VDD VSS\nX0 B A VDD VSS X_ext\n.ends\n")
    out = netlists._unwrap(text, "X")
    assert ".subckt X A B VDD VSS" in out and "X_ext" not in out and out.count(".ends") == 1
    with pytest.raises(ValueError):
        netlists._unwrap(text.replace("X_ext B A VDD VSS", "X_ext B A C VDD VSS"), "X")


@pytest.mark.parametrize("cell", ["RELAYOR2_1", "DCKGEN2C2_1", "TBLAT_1"])
def test_recipe_rows_place(cell):
    """The committed rows (written by prawl.layout.auto) place every device of the CDL."""
    sub = parse(CELLS / cell / f"{cell}.cdl")
    P = place(cell, sub, recipe(cell)["layout"], cell)
    assert P.ncols > 0 and set(P.pins) >= set(sub.pins)


def test_auto_rows_share_diffusion_and_spoke_compartments():
    sub = parse(CELLS / "RELAYOR2_1" / "RELAYOR2_1.cdl")
    rows = auto.tokens(sub, steps=500)
    n, p = rows["nmos"].split(), rows["pmos"].split()
    assert len(n) == len(p) and "-" in p            # the two-device P1 node needs no Cont
    t = template.get()
    limit = int(round(t.tap.compartment_max / t.row.site_width))
    sub = parse(CELLS / "DCKGEN3C4_1" / "DCKGEN3C4_1.cdl")
    rows = auto.tokens(sub, steps=200)["nmos"].split()
    rings = [0] + [i + 1 for i, tok in enumerate(rows) if tok == "|"] + [len(rows) + 1]
    assert max(b - a for a, b in zip(rings, rings[1:])) <= limit


def test_template_metal3_values_checked(tmp_path):
    text = template.PATH.read_text().replace("via_pad_m3 = [0.30, 0.20]", "via_pad_m3 = [0.30, 0.30]")
    p = tmp_path / "prawl.toml"
    p.write_text(text)
    with pytest.raises(template.TemplateError, match="Metal3"):
        template.load(p)
