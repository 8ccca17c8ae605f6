"""TIMBER Verilog models against the committed ngspice observations of the extracted cells
(tests/cases/timber_models/observed.json, written by `python -m prawl.verify.timbermodel
--fixture-from ...`): Icarus and OpenSTA only, no ngspice."""
import importlib.util
import json
import subprocess

import jinja2
import pytest

import patches
from prawl import views
from prawl.liberty import Lib
from prawl.timber.params import CORNERS, variants
from prawl.verify import timbermodel as tm

CASES = patches.CASES / "timber_models"


@pytest.fixture(scope="module")
def models(tmp_path_factory):
    return tm.render(tmp_path_factory.mktemp("models"))


@pytest.fixture(scope="module")
def fixture():
    return tm.load_fixture(tm.FIXTURE)


def _check(fx: dict, vfile, work, module=tm):
    work.mkdir(parents=True, exist_ok=True)
    p = work / "observed.json"
    p.write_text(json.dumps(fx))
    return module.check(p, vfile, work)


def _disagreements(lines):
    return [l for x in lines for l in x.splitlines() if l.startswith("  ") and "ngspice" in l]


def test_fixture_made_on_this_build(fixture):
    stale = tm.stale(fixture)
    assert not stale, "\n".join(stale)


def _at(fixture: dict, corner: str) -> dict:
    """The fixture's jobs at one corner (it must hold some)."""
    fx = dict(fixture, jobs={n: j for n, j in fixture["jobs"].items() if j["corner"] == corner})
    assert fx["jobs"], f"the fixture holds no job at {corner}"
    return fx


@pytest.mark.parametrize("corner", CORNERS)
def test_models_agree(fixture, models, tmp_path, corner):
    ok, lines = _check(_at(fixture, corner), models, tmp_path)
    assert ok, "\n".join(lines)


# The planted cases run on the tt jobs, where every model agrees with the circuit (as at the
# other corners, test_models_agree), so that a disagreement is the plant's.
def test_planted_taps_at_10ff_disagree(fixture, tmp_path):
    fixture = _at(fixture, "tt")
    copy = patches.apply(CASES / "taps_10ff.patch", tmp_path / "planted")
    spec = importlib.util.spec_from_file_location("prawl.verify.timbermodel_planted", copy)
    planted = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(planted)
    ok, lines = _check(fixture, planted.render(tmp_path / "v"), tmp_path, planted)
    assert not ok and _disagreements(lines), "\n".join(lines)


def test_planted_mux_dck3_disagrees(fixture, tmp_path, monkeypatch):
    fixture = _at(fixture, "tt")
    assert any(j.get("select") == {"S1": 0, "S2": 1} for j in fixture["jobs"].values()), \
        "the fixture holds no invalid-select job (--invalid)"
    copy = patches.apply(CASES / "mux_s2_dck3.patch", tmp_path / "tpl")
    loader = jinja2.FileSystemLoader([str(copy.parent), str(views.ROOT / "prawl" / "templates")])
    monkeypatch.setattr(views, "ENV", views.ENV.overlay(loader=loader))
    ok, lines = _check(fixture, tm.render(tmp_path / "v"), tmp_path)
    bad = _disagreements(lines)
    assert not ok and bad and all("S10S21" in l for l in bad), "\n".join(lines)


def _decisive_cycle(job: dict, work) -> int:
    """The first decisive cycle after the warm-up whose observed Q is 0 or 1."""
    var = variants(True)[job["variant"]]
    lib = Lib(tm.liberty(job["corner"]))
    _, taps = tm.tap_sdf(var, job["corner"], work)
    bounds = tm.boundaries(var, job, taps, tm.constraints(lib, var.element))
    plan, _ = tm.plan_of(job)
    return next(i for i, cy in enumerate(plan.cycles)
                if i >= 3 and tm.decisive(cy, bounds, tm.STEP * var.c(job["corner"]))
                and tm.parse_got(job["cycles"][i]["got"])["Q"] is not None)


@pytest.mark.parametrize("term", ["Q", "flag"])
@pytest.mark.parametrize("corner", CORNERS)
def test_one_flipped_observation_fails_on_that_point(fixture, models, tmp_path, corner, term):
    """One observed Q, or one error/select flag, flipped in one job of one corner (the first
    whose taps the Liberty covers), every other observation as made: the check fails on that
    point and no other."""
    fx = json.loads(json.dumps(_at(fixture, corner)))
    for name in sorted(fx["jobs"]):
        try:
            n = _decisive_cycle(fx["jobs"][name], tmp_path / "sdf")
            break
        except tm.ModelError:
            continue
    job = fx["jobs"][name]
    got = tm.parse_got(job["cycles"][n]["got"])
    pin = "Q" if term == "Q" else sorted(k for k in got if k != "Q")[0]
    got[pin] = 1 - got[pin]
    job["cycles"][n]["got"] = tm.fmt(got)
    ok, lines = _check(fx, models, tmp_path)
    bad = _disagreements(lines)
    assert not ok and len(bad) == 1 and bad[0].startswith(f"  {name} cycle {n} "), "\n".join(lines)


def test_stale_digest_names_cell_and_command(fixture, models, tmp_path):
    fx = json.loads(json.dumps(fixture))
    cell = sorted(fx["digests"])[0]
    fx["digests"][cell] = "0" * 64
    ok, lines = _check(fx, models, tmp_path)
    assert not ok and lines[0].startswith(f"{cell}: ") and "--fixture-from" in lines[0]


@pytest.mark.parametrize("text", [None, "", "{not json", '{"jobs": {}, "digests": {}}',
                                  '{"jobs": {"x": {"variant": "TBFF2-C2"}}, "digests": {}}'])
def test_missing_or_garbled_fixture_fails(text, models, tmp_path):
    p = tmp_path / "observed.json"
    if text is not None:
        p.write_text(text)
    with pytest.raises(tm.ModelError, match="fixture|no jobs"):
        tm.check(p, models, tmp_path)


def test_taps_refused_outside_the_table(tmp_path):
    """The group's load just inside the generator table's index passes, just past it (either
    end) is refused with the cell, pin, load and range named."""
    var = variants(True)["TBFF2-C2"]
    lib = Lib(tm.liberty("tt"))
    cap = max(lib.cap(var.element, "DCK1", e, "greatest") for e in ("rise", "fall"))
    t = lib.timing(var.generator, "DCK1", "CLK")
    loads = tm._index(lib, tm.kids(t, "cell_rise")[0])[1]
    lo, hi = loads[0], loads[-1]
    inside = int(hi // cap)
    assert tm.expected_taps(lib, var, inside, "greatest")["DCK1"]["rise"] > 0
    for n in (inside + 1, 0):
        with pytest.raises(tm.ModelError, match=rf"{var.generator} pin DCK\d .*load .* outside the "
                                                rf"table's range {lo:g}\.\.{hi:g}"):
            tm.expected_taps(lib, var, n, "greatest")


def _sample(models, tmp_path, cell, setup_rise, setup_fall, rise_at, fall_at):
    """Q of `cell` (level 0, ideal DCK1 1 ns after CLK, other taps later) in two cycles whose data
    rises, then falls, the given time after the tap."""
    ins, outs = tm.element_pins(cell)
    tap = {p: 1.0 * int(p[3:]) for p in ins if p.startswith("DCK")}
    ev = [(5, "RESET_B", 1), (10, "D", 0)]
    for k, (t0, v, dt) in enumerate(((20, 1, rise_at), (40, 0, fall_at))):
        ev += [(t0, "CLK", 1), (t0 + 10, "CLK", 0), (t0 + 1.0 + dt, "D", v)]
        ev += [(t0 + d, p, 1) for p, d in tap.items()] + [(t0 + 10 + d, p, 0) for p, d in tap.items()]
    ev += [(35, "$display(\"Q %b\", Q)", None), (55, "$display(\"Q %b\", Q)", None)]
    body, now = "", 0.0
    for t, p, v in sorted(ev, key=lambda e: e[0]):
        body += f"    #{t - now:.3f} {p}" + ("" if v is None else f" = {v}") + ";\n"
        now = t
    tb = (f"`timescale 1ns/1ps\nmodule tb;\n" + "".join(f"  reg {p} = 0;\n" for p in ins if p != "EN")
          + ("  reg EN = 1;\n" if "EN" in ins else "") + "".join(f"  wire {o};\n" for o in outs)
          + f"  {cell} #(.SETUP_RISE({setup_rise}), .SETUP_FALL({setup_fall})) dut ("
          + ", ".join(f".{p}({p})" for p in outs + ins) + ");\n  initial begin\n" + body
          + "    $finish;\n  end\nendmodule\n")
    (tmp_path / "tb.v").write_text(tb)
    subprocess.run(["iverilog", "-gspecify", "-o", "tb.vvp", "tb.v", str(models)], cwd=tmp_path, check=True)
    out = subprocess.run(["vvp", "-n", "tb.vvp"], cwd=tmp_path, capture_output=True, text=True, check=True).stdout
    return [l.split()[1] for l in out.splitlines() if l.startswith("Q ")]


@pytest.mark.parametrize("cell", ["TBFF2_1", "TBFF3_1"])
def test_model_setup_per_edge_both_orders(cell, models, tmp_path):
    """Unequal setups, in both orders: a D edge 0.2 ns after the tap is taken by M1 under the
    edge's own setup of -0.3 ns and missed under -0.1 ns (rise and fall never exchanged)."""
    assert _sample(models, tmp_path, cell, -0.3, -0.1, 0.2, 0.2) == ["1", "1"]   # rise taken, fall missed
    assert _sample(models, tmp_path, cell, -0.1, -0.3, 0.2, 0.2) == ["0", "0"]   # rise missed, fall taken


@pytest.mark.parametrize("a, value, want", [
    (0.899, 1, True), (0.901, 1, False), (1.199, 1, False), (1.201, 1, True),    # rising edge
    (1.199, 0, True), (1.201, 0, False), (1.499, 0, False), (1.501, 0, True),    # falling edge
    (1.25, 1, True), (1.25, 0, False)])                                           # both senses
def test_decisive_margin_each_side_and_sense(a, value, want):
    """Boundary windows of unequal width per data sense: one sweep step (0.1 here) either side of
    each, on the edge's own sense only (rise and fall never exchanged)."""
    from prawl.timber.scenarios import Cycle
    bounds = [{"rise": (1.0, 1.1), "fall": (1.3, 1.4)}]
    assert tm.decisive(Cycle("late", a, value=value), bounds, 0.1) is want


@pytest.mark.parametrize("shift, ok", [(0.001, True), (-0.001, True), (0.003, False), (-0.003, False)])
def test_sdf_taps_match_the_liberty(shift, ok, tmp_path, monkeypatch):
    """OpenSTA's CLK -> DCKj delays must equal the generator table read at the group's load to
    2 ps: the lookup moved by 1 ps passes, by 3 ps (either way) fails."""
    real = tm.expected_taps

    def moved(lib, var, n, end):
        return {t: {e: v + shift for e, v in d.items()} for t, d in real(lib, var, n, end).items()}
    monkeypatch.setattr(tm, "expected_taps", moved)
    var = variants(True)["TBLAT-C2"]
    if ok:
        assert set(tm.tap_sdf(var, "tt", tmp_path)[1]) == {"DCK1", "DCK3"}
    else:
        with pytest.raises(tm.ModelError, match="the Liberty gives"):
            tm.tap_sdf(var, "tt", tmp_path)


@pytest.mark.parametrize("setup, hold, want", [(0.3, 0.2, (1.7, 2.2)), (-0.4, -0.1, (1.9, 2.4))])
def test_boundary_pair_is_ordered_whatever_the_constraint_signs(setup, hold, want):
    """(lo, hi) around the selected tap (2.0 ns) is the lesser then the greater of tap - setup
    and tap + hold: positive constraints, and negative ones that reverse the pair."""
    v = variants()["TBFF2-C2"]
    cons = {"setup": {"rise": setup, "fall": setup}, "hold": {"rise": hold, "fall": hold}}
    job = {"args": {"level": 0}}
    got = tm.boundaries(v, job, {"DCK1": (2.0, 2.0, 2.0), "DCK2": (4.0, 4.0, 4.0)}, cons)
    assert got[0] == {"rise": (0.0, 0.0), "fall": (0.0, 0.0)}
    assert got[1]["rise"] == pytest.approx(want) and got[1]["fall"] == pytest.approx(want)


@pytest.mark.parametrize("setup, hold, want", [(0.3, 0.2, (1.5, 2.5)), (-0.4, -0.1, (1.7, 2.7)),
                                                (0.1, 0.3, (1.7, 2.6))])
def test_boundary_spans_the_tap_range(setup, hold, want):
    """A tap known only between its early and late time (1.8 .. 2.3 ns, typ 2.0): the boundary
    runs from the early tap's lesser to the late tap's greater of tap - setup and tap + hold,
    whichever of the two terms is the lesser (min and max exchanged would give a window that
    misses one end)."""
    v = variants()["TBFF2-C2"]
    cons = {"setup": {"rise": setup, "fall": setup}, "hold": {"rise": hold, "fall": hold}}
    got = tm.boundaries(v, {"args": {"level": 0}}, {"DCK1": (1.8, 2.0, 2.3), "DCK2": (4.0, 4.0, 4.0)}, cons)
    assert got[1]["rise"] == pytest.approx(want) and got[1]["fall"] == pytest.approx(want)


@pytest.mark.parametrize("tap", ["DCK1", "DCK3"])
def test_one_tap_off_the_liberty_is_named(tap, tmp_path, monkeypatch):
    """One tap's expected delay 3 ps off, the other as the Liberty gives: the check stops
    naming that tap."""
    real = tm.expected_taps

    def moved(lib, var, n, end):
        return {t: {e: v + (0.003 if t == tap else 0.0) for e, v in d.items()} for t, d in real(lib, var, n, end).items()}
    monkeypatch.setattr(tm, "expected_taps", moved)
    with pytest.raises(tm.ModelError, match=rf"{tap}\b") as e:
        tm.tap_sdf(variants(True)["TBLAT-C2"], "tt", tmp_path)
    other = "DCK3" if tap == "DCK1" else "DCK1"
    assert other not in str(e.value), str(e.value)


@pytest.mark.parametrize("rise, ok", [(1.0014, True), (0.9986, True), (1.0016, False), (0.9984, False), (None, False)])
def test_annotated_tap_each_side_of_1_5_ps(rise, ok):
    """A tap rising in Icarus 1.4 ps from the SDF's delay (either way) passes, 1.6 ps fails, no
    rise fails; the other tap on time beside it."""
    from prawl.timber.scenarios import edge
    var = variants(True)["TBLAT-C2"]
    waves = {"DCK1": [(0.0, "0")] + ([(edge(1) + rise, "1")] if rise is not None else []),
             "DCK3": [(0.0, "0"), (edge(1) + 2.0, "1")]}
    bad = tm.annotated(waves, {"DCK1": (0.5, 1.0, 1.5), "DCK3": (1.5, 2.0, 2.5)}, {"args": {}}, var)
    assert (bad == []) is ok and all(b.startswith("DCK1 ") for b in bad), bad
