"""The delayed-clock generators' load range, read from the released Liberty (liberty-parser, as
prawl/verify/libcheck/read.py reads it; no simulation).

A generator drives a group of [group] n TIMBER elements (timber/params.toml; a [variant.*]
table pairs an element with its generator), so each tap DCKj carries n x the largest pin
capacitance of DCKj over the elements paired with it, at every corner: the generator's tables
must reach that load (SPEC.md, Sign-off values: no table is read outside its range).  Every
output's max_capacitance is the top of its own table index.  The top itself is where the
generator's output transition reaches the top of the slew range at its slowest corner
(`python -m prawl.char --top-load`, written to 3 digits rounded down: at most 1 % of the load
below it, so the transition there is at most 1 % below the top slew).  Planted cases are text
edits of copies in tmp_path, read as a released file is."""
import json
import re
import tomllib

import pytest

import libdamage as D
from prawl import ROOT, spice, views
from prawl.char.bench import load_index, settings
from prawl.verify.libcheck.read import LibertyError, read

CORNERS = ("tt", "ss", "ff")
PARAMS = ROOT / "timber" / "params.toml"
ROUNDING = 0.01          # the top is written to 3 significant digits, rounded down


def group() -> tuple[int, dict]:
    """n and {generator: [elements]} from timber/params.toml."""
    with open(PARAMS, "rb") as f:
        p = tomllib.load(f)
    pairs = {}
    for v in p["variant"].values():
        pairs.setdefault(v["generator"], set()).add(v["element"])
    return p["group"]["n"], {g: sorted(e) for g, e in pairs.items()}


def _cell(lib, name):
    if name not in lib.cells:
        raise LibertyError(f"{lib.path}: no cell {name}")
    return lib.cells[name]


def pin_cap(lib, element: str, pin: str) -> float:
    """The largest capacitance the Liberty gives pin (capacitance, rise or fall, a range's top)."""
    attrs = _cell(lib, element).pins[pin].attrs
    caps = [float(attrs[k]) for k in ("capacitance", "rise_capacitance", "fall_capacitance") if k in attrs] + \
        [attrs[k][1] for k in ("rise_capacitance_range", "fall_capacitance_range") if k in attrs]
    if not caps:
        raise LibertyError(f"{lib.path}: {element}/{pin} has no capacitance")
    return max(caps)


def tables_of(cell, out: str) -> list:
    return [t for a in cell.arcs if a.pin == out for t in (*a.tables.values(), *a.power.values())]


def index_top(cell, out: str) -> float:
    """The top load every table of out reaches (the least over them)."""
    tops = [t.index_2[-1] if t.index_2 else None for t in tables_of(cell, out)]
    if not tops or None in tops:
        raise LibertyError(f"{cell.name}/{out}: a table without a load index")
    return min(tops)


def tap_loads(lib, n: int, generator: str, elements: list) -> dict:
    """{tap: (load pF, element that sets it)}: n x the largest capacitance of the tap's pin over
    the elements that have it."""
    out = {}
    for tap in _cell(lib, generator).outputs():
        got = [(n * pin_cap(lib, e, tap), e) for e in elements if tap in _cell(lib, e).pins]
        out[tap] = max(got) if got else (0.0, None)
    return out


def uncovered(libs: dict, n: int, pairs: dict) -> list[tuple]:
    """(corner, generator, tap, index top, load, element) of every tap whose tables stop short."""
    bad = []
    for corner, lib in libs.items():
        for gen, elements in pairs.items():
            for tap, (load, element) in tap_loads(lib, n, gen, elements).items():
                top = index_top(_cell(lib, gen), tap)
                if top < load:
                    bad.append((corner, gen, tap, top, load, element))
    return bad


def max_cap_mismatches(lib) -> list[tuple]:
    """(cell, output, max_capacitance, table tops) of every output with timing tables whose
    max_capacitance is not the top of their (one) load index."""
    bad = []
    for cell in lib.cells.values():
        for out in cell.outputs():
            tops = {t.index_2[-1] if t.index_2 else None for t in tables_of(cell, out)}
            if not tops:
                continue
            mc = cell.pins[out].attrs.get("max_capacitance")
            if mc is None or tops != {float(mc)}:
                bad.append((cell.name, out, mc, sorted(tops, key=str)))
    return bad


def top_transition(cell) -> float:
    """The slowest output transition of the cell at the top of its load index (every slew)."""
    return max(row[-1] for a in cell.arcs for k in ("rise_transition", "fall_transition")
               if k in a.tables for row in a.tables[k].values)


def off_drive(libs: dict, generators) -> list[tuple]:
    """(generator, slowest transition at the top load, top slew) of every generator whose top
    load is not where its output transition reaches the top of the slew range, at the corner
    where it is slowest (within ROUNDING below, never above)."""
    bad = []
    for gen in generators:
        slew_top = max(t.index_1[-1] for a in _cell(libs["tt"], gen).arcs for t in a.tables.values())
        worst = max(top_transition(_cell(lib, gen)) for lib in libs.values())
        if not (1 - ROUNDING) * slew_top <= worst <= slew_top:
            bad.append((gen, worst, slew_top))
    return bad


# --- copies --------------------------------------------------------------------------------
def released() -> dict:
    return {c: (views.OUT / "lib" / f"{spice.corners()[c]['name']}.lib").read_text() for c in CORNERS}


def write(texts: dict, folder) -> dict:
    """{corner: Library} of the copies texts = {corner: Liberty text} written into folder."""
    out = {}
    for c, text in texts.items():
        p = folder / f"{spice.corners()[c]['name']}.lib"
        p.write_text(text)
        out[c] = read(p)
    return out


def with_top(template: str, top: float) -> str:
    """A template group's text with the last load of its index_2 set to top."""
    return re.sub(r'(index_2 \("[^"]*, )[^",]+("\))', lambda k: f"{k.group(1)}{top:.6g}{k.group(2)}", template)


def own_index(text: str, gen: str, top: float) -> str:
    """text with gen's tables on templates of their own (copies of those they name) whose load
    index ends at top, and its max_capacitance = top."""
    s, e = D.cell_span(text, gen)
    body = text[s:e]
    for name in templates_of(text, gen):
        m = re.search(r"^  (lu_table_template|power_lut_template) \(" + name + r"\) \{.*?^  \}\n", text, re.M | re.S)
        tpl = with_top(m.group(0).replace(f"({name})", f"(planted_{name}_{gen})"), top)
        body = body.replace(f"({name})", f"(planted_{name}_{gen})")
        text = text[:m.start()] + m.group(0) + tpl + text[m.end():]
        s, e = D.cell_span(text, gen)
    body = re.sub(r"max_capacitance : [^;]+;", f"max_capacitance : {top:.6g};", body)
    return text[:s] + body + text[e:]


def templates_of(text: str, cell: str) -> list[str]:
    """The templates (defined in the header) that cell's tables name."""
    s, e = D.cell_span(text, cell)
    defined = re.findall(r"^  (?:lu_table_template|power_lut_template) \((\w+)\)", text, re.M)
    return [n for n in defined if f"({n})" in text[s:e]]


def planted(tops: dict) -> dict:
    """Copies of the released Liberty with each generator's index top at tops[corner][gen]."""
    texts = released()
    for c, gens in tops.items():
        for gen, top in gens.items():
            texts[c] = own_index(texts[c], gen, top)
    return texts


def tops_at(factor: float, libs: dict) -> dict:
    """{corner: {generator: factor x its largest tap load}}."""
    n, pairs = group()
    return {c: {g: factor * max(l for l, _ in tap_loads(libs[c], n, g, e).values()) for g, e in pairs.items()}
            for c in CORNERS}


@pytest.fixture(scope="module")
def libs():
    return {c: read(views.OUT / "lib" / f"{spice.corners()[c]['name']}.lib") for c in CORNERS}


# --- the released Liberty --------------------------------------------------------------------
def test_generator_tables_cover_the_group_load(libs):
    """Every generator, corner and tap: index top >= n x the largest tap pin capacitance."""
    n, pairs = group()
    assert set(pairs) == {"DCKGEN2C2_1", "DCKGEN2C4_1", "DCKGEN3C2_1", "DCKGEN3C4_1"}
    for c in CORNERS:
        for gen, elements in pairs.items():
            for tap, (load, e) in tap_loads(libs[c], n, gen, elements).items():
                print(f"{c} {gen} {tap}: index top {index_top(libs[c].cells[gen], tap):.4g} pF, "
                      f"group load {load * 1e3:.1f} fF ({n} x {e})")
    bad = uncovered(libs, n, pairs)
    assert not bad, "\n".join(f"{c} {g} {t}: index top {top} pF below {load * 1e3:.1f} fF ({n} x {e} {t})"
                              for c, g, t, top, load, e in bad)


@pytest.mark.parametrize("corner", CORNERS)
def test_every_max_capacitance_is_the_top_of_its_index(libs, corner):
    bad = max_cap_mismatches(libs[corner])
    assert not bad, bad


def test_generator_top_load_is_where_its_transition_reaches_the_top_slew(libs):
    _, pairs = group()
    for gen in pairs:
        print(gen, {c: round(top_transition(libs[c].cells[gen]), 4) for c in CORNERS})
    bad = off_drive(libs, pairs)
    assert not bad, bad


def test_kept_numbers_were_measured_on_the_index():
    """timber/char records the load index each generator and element was characterised on: the
    one the Liberty writes (template/char.toml)."""
    _, pairs = group()
    bad = []
    for c in CORNERS:
        for gen in sorted(pairs) + sorted({e for es in pairs.values() for e in es}):
            got = json.loads((ROOT / "timber" / "char" / c / f"{gen}.json").read_text()).get("loads")
            if got != load_index(gen):
                bad.append((c, gen, got, load_index(gen)))
    assert not bad, bad


@pytest.mark.slow
@pytest.mark.parametrize("measured", ["library", "top 1 % above", "not recorded"])
def test_views_refuse_numbers_measured_on_another_index(measured, monkeypatch):
    """prawl.views writes a generator's tables under its index only from numbers recorded as
    measured on that index (needs build/cells for the cell's area)."""
    gen, real = "DCKGEN3C2_1", views.char_data
    index = load_index(gen)
    other = {"library": settings()["loads"], "top 1 % above": index[:-1] + [1.01 * index[-1]],
             "not recorded": None}[measured]
    monkeypatch.setattr(views, "char_data", lambda c, n: {**real(c, n), "loads": other})
    with pytest.raises(SystemExit, match=f"{gen} at tt was characterised on loads"):
        views.cell_context(gen, "tt")
    monkeypatch.setattr(views, "char_data", lambda c, n: {**real(c, n), "loads": list(index)})
    assert views.cell_context(gen, "tt")["max_capacitance"] == index[-1]


# --- planted cases on copies -------------------------------------------------------------------
def test_index_just_above_every_group_load_passes(libs, tmp_path):
    n, pairs = group()
    copies = write(planted(tops_at(1.01, libs)), tmp_path)
    assert uncovered(copies, n, pairs) == []
    assert all(max_cap_mismatches(copies[c]) == [] for c in CORNERS)


@pytest.mark.parametrize("gen,corner", [("DCKGEN3C2_1", "ff"), ("DCKGEN2C4_1", "tt"), ("DCKGEN3C4_1", "ss")])
def test_one_index_just_below_its_group_load_fails_alone(libs, gen, corner, tmp_path):
    n, pairs = group()
    tops = tops_at(1.01, libs)
    tops[corner][gen] *= 0.99 / 1.01
    bad = uncovered(write(planted(tops), tmp_path), n, pairs)
    load, element = max(tap_loads(libs[corner], n, gen, pairs[gen]).values())
    # every tap within 1 % of the heaviest fails (TBFF3_1's DCK2 and DCK3 draw within 0.1 %)
    assert {(c, g, e) for c, g, _, _, _, e in bad} == {(corner, gen, element)}, bad
    assert bad[0][3] == pytest.approx(0.99 * load, rel=1e-5)
    print(f"CAUGHT: {corner} {gen} {bad[0][2]} index top {bad[0][3]:.4g} pF < {load:.4g} pF")


def test_one_table_short_of_the_group_load_fails(libs, tmp_path):
    """DCKGEN3C2_1 at ff with only its energy template 1 % below the group load (its delay
    template 1 % above): every table of a tap must reach the load, so the taps whose load lies
    above that top fail, at that generator and corner alone."""
    n, pairs = group()
    texts = planted(tops_at(1.01, libs))
    loads = tap_loads(libs["ff"], n, "DCKGEN3C2_1", pairs["DCKGEN3C2_1"])
    load = max(loads.values())[0]
    over = sorted(tap for tap, (l, _) in loads.items() if l > 0.99 * load)
    name = next(x for x in templates_of(texts["ff"], "DCKGEN3C2_1") if "energy" in x)
    m = re.search(r"^  power_lut_template \(" + name + r"\) \{.*?^  \}\n", texts["ff"], re.M | re.S)
    texts["ff"] = texts["ff"][:m.start()] + with_top(m.group(0), 0.99 * load) + texts["ff"][m.end():]
    bad = uncovered(write(texts, tmp_path), n, pairs)
    assert over and sorted((c, g, t) for c, g, t, *_ in bad) == [("ff", "DCKGEN3C2_1", t) for t in over], bad


@pytest.mark.parametrize("edge", ["rise_capacitance", "fall_capacitance"])
def test_group_load_takes_the_larger_of_rise_and_fall(libs, edge, tmp_path):
    """TBFF3_1's heaviest tap at tt with one edge's capacitance 2 % above what the tops (1 %
    above the group load) cover and the other halved, in both orders: both DCKGEN3 generators
    fail at that tap."""
    n, pairs = group()
    texts = planted(tops_at(1.01, libs))
    tap = max(("DCK1", "DCK2", "DCK3"), key=lambda q: pin_cap(libs["tt"], "TBFF3_1", q))
    big = 1.02 * pin_cap(libs["tt"], "TBFF3_1", tap)
    other = {"rise_capacitance": "fall_capacitance", "fall_capacitance": "rise_capacitance"}[edge]
    s, e = D.cell_span(texts["tt"], "TBFF3_1")
    p0, p1 = D.group_span(texts["tt"], s, e, rf"^\s*pin \({tap}\)")
    pin = texts["tt"][p0:p1]
    half = float(re.search(rf"{other} : ([^;]+);", pin).group(1)) / 2
    pin = re.sub(rf"{edge} : [^;]+;", f"{edge} : {big:.6g};", pin)
    pin = re.sub(rf"{other} : [^;]+;", f"{other} : {half:.6g};", pin)
    texts["tt"] = texts["tt"][:p0] + pin + texts["tt"][p1:]
    bad = uncovered(write(texts, tmp_path), n, pairs)
    assert sorted((c, g, t) for c, g, t, *_ in bad) == [("tt", "DCKGEN3C2_1", tap), ("tt", "DCKGEN3C4_1", tap)]


def test_removed_generator_template_fails_with_its_name(libs, tmp_path):
    """A copy in which DCKGEN2C2_1's delay template (one of its own) is gone: the reader stops,
    naming the file, the cell and the template (an empty index never stands in for it)."""
    text = planted(tops_at(1.01, libs))["ss"]
    name = next(n for n in templates_of(text, "DCKGEN2C2_1") if "delay" in n)
    text, k = re.subn(r"^  lu_table_template \(" + name + r"\) \{.*?^  \}\n", "", text, flags=re.M | re.S)
    assert k == 1 and f"({name})" in text
    p = tmp_path / "garbled.lib"
    p.write_text(text)
    with pytest.raises(LibertyError, match=rf"garbled\.lib: DCKGEN2C2_1/DCK\d: \w+ uses template {name}, "
                                           "which the file does not define"):
        read(p)


@pytest.mark.parametrize("factor", [0.99, 1.01])
def test_max_capacitance_off_its_index_top_fails(libs, factor, tmp_path):
    """DCKGEN3C2_1's DCK2 at ss with max_capacitance 1 % off the top of its index: that pin alone."""
    text = released()["ss"]
    s, e = D.cell_span(text, "DCKGEN3C2_1")
    p0, p1 = D.group_span(text, s, e, r"^\s*pin \(DCK2\)")
    top = index_top(libs["ss"].cells["DCKGEN3C2_1"], "DCK2")
    pin = re.sub(r"max_capacitance : [^;]+;", f"max_capacitance : {factor * top:.6g};", text[p0:p1])
    bad = max_cap_mismatches(write({"ss": text[:p0] + pin + text[p1:]}, tmp_path)["ss"])
    assert [(c, o) for c, o, *_ in bad] == [("DCKGEN3C2_1", "DCK2")]


@pytest.mark.parametrize("factor,ok", [(0.995, True), (1.005, False), (0.985, False)])
def test_top_transition_is_judged_at_the_slowest_corner(libs, factor, ok, tmp_path):
    """DCKGEN2C2_1's transition tables at ss scaled so their slowest entry at the top load is
    factor x the top slew (every other corner's left below it): within 1 % below passes, 0.5 %
    above or 1.5 % below fails."""
    text = released()["ss"]
    cell = libs["ss"].cells["DCKGEN2C2_1"]
    slew_top = cell.arcs[0].tables["rise_transition"].index_1[-1]
    k = factor * slew_top / top_transition(cell)
    s, e = D.cell_span(text, "DCKGEN2C2_1")
    for m in reversed(list(re.finditer(r"^\s*(rise|fall)_transition \(", text[s:e], re.M))):
        a, b = D.group_span(text, s + m.start(), e, r"^\s*(rise|fall)_transition \(")
        text = D.edit_numbers(text, text.index("values", a), b, lambda v: v * k)
    copies = {c: l for c, l in libs.items() if c != "ss"} | write({"ss": text}, tmp_path)
    assert max(top_transition(copies[c].cells["DCKGEN2C2_1"]) for c in ("tt", "ff")) < 0.98 * slew_top
    assert top_transition(copies["ss"].cells["DCKGEN2C2_1"]) == pytest.approx(factor * slew_top, rel=1e-4)
    assert (off_drive(copies, ["DCKGEN2C2_1"]) == []) == ok
