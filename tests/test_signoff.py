"""SPEC.md "Sign-off values" in the flow (issue: sign-off values): the spec's table and list are
read from ../shared/SPEC.md (tests/signoff_values.py), compared with template/corners.toml and
template/signoff.toml, with what OpenSTA and OpenRCX used in the every-cell block's run, and
with the Liberty limits; STA (flow/scripts/sta.tcl) fails on negative setup or hold slack at
any corner and on any max-slew or max-capacitance violator.  Planted cases are edited copies of
the tables, the spec and the run's outputs, or one SDC line appended to a copy of the
constraints (never a switch in the flow)."""
import json
import os
import re
import shutil
import subprocess
import tomllib

import pytest

import libdamage as D
import signoff_values as sv
from prawl import ROOT, spice
from test_flow import TOP, block  # noqa: F401  (block: the session's every-cell run)

pytestmark = pytest.mark.slow
SPEC = ROOT.parent / "shared" / "SPEC.md"
TEMPLATE = ROOT / "template"


@pytest.fixture(scope="module")
def spec():
    assert SPEC.exists(), f"{SPEC} is missing: the sign-off values are read from the spec beside the clone"
    return sv.spec(SPEC)


def _toml(name):
    return tomllib.loads((TEMPLATE / name).read_text())


# ------------------------------------------------------------------ the flow's tables
def test_spec_gives_every_value(spec):
    assert set(spec["corners"]) >= {"ss", "tt", "ff"}
    assert set(spec["values"]) == {n for names in sv.PHRASES.values() for n in names}


def test_tables_agree_with_spec(spec):
    assert sv.tables(spec, _toml("corners.toml"), _toml("signoff.toml")) == []


def test_swapped_rc_pair_fails(spec):
    corners = _toml("corners.toml")
    corners["ss"]["rcx"], corners["ff"]["rcx"] = corners["ff"]["rcx"], corners["ss"]["rcx"]
    bad = sv.tables(spec, corners, _toml("signoff.toml"))
    assert len(bad) == 2 and "[ss] rcx" in bad[0] and "[ff] rcx" in bad[1], bad


SIGNOFF_KEYS = [("clock", "period_ns"), ("clock", "duty"), ("clock", "uncertainty_setup_ns"),
                ("clock", "uncertainty_hold_ns"), ("io", "delay_fraction"), ("io", "input_transition_ns"),
                ("io", "output_load_ff"), ("derate", "early"), ("derate", "late"), ("limits", "max_transition_ns")]


@pytest.mark.parametrize("side", [1, -1])
@pytest.mark.parametrize("section,key", SIGNOFF_KEYS)
def test_one_table_value_off_fails_alone(spec, section, key, side):
    """Each value of signoff.toml 1e-6 of itself off (past the 1e-9 of its reading), up and
    down, the others as the spec says: that value alone fails."""
    signoff = _toml("signoff.toml")
    signoff[section][key] *= 1 + side * 1e-6
    bad = sv.tables(spec, _toml("corners.toml"), signoff)
    assert len(bad) == 1 and bad[0].startswith("signoff.toml "), bad


@pytest.mark.parametrize("corner,key,value", [("ss", "vdd", 3.0 * (1 + 1e-6)), ("tt", "vdd", 3.3 * (1 - 1e-6)),
                                              ("ff", "temp", -39.999), ("tt", "lib", "mos_ss"),
                                              ("ss", "name", "prawl_ss_3p00V_150C"), ("tt", "rcx", "max")])
def test_one_corner_value_off_fails_alone(spec, corner, key, value):
    """One corner's models, VDD, temperature, Liberty or RC rules off in corners.toml: that
    corner and key alone fail."""
    corners = _toml("corners.toml")
    corners[corner][key] = value
    bad = sv.tables(spec, corners, _toml("signoff.toml"))
    assert len(bad) == 1 and bad[0].startswith(f"corners.toml [{corner}] "), bad


@pytest.mark.parametrize("cut", ["| tt | `mos_tt` |", "| ss | `mos_ss` |", "| ff | `mos_ff` |"] + list(sv.PHRASES))
def test_garbled_spec_stops(tmp_path, cut):
    """SPEC.md with one corner row, or the number of one value's phrase, cut: the reader stops
    naming the file."""
    text = SPEC.read_text()
    if cut in sv.PHRASES:
        m = re.search(cut, text)
        assert m, cut
        bad = text[:m.start(1)] + "x" + text[m.end(1):]
    else:
        assert cut in text
        bad = text.replace(cut, "", 1)
    copy = tmp_path / "SPEC.md"
    copy.write_text(bad)
    with pytest.raises(ValueError, match=str(copy)):
        sv.spec(copy)


# ------------------------------------------------------------------ what the block's run used
def test_block_run_used_spec_values(spec, block):
    assert sv.used(spec, block / "reports") == []


def _copy_reports(block, tmp_path):
    out = tmp_path / "reports"
    out.mkdir()
    for f in ("sta_constraints.sdc", "rcx.json", "sta.json"):
        shutil.copy(block / "reports" / f, out / f)
    return out


def test_run_with_swapped_rc_files_fails(spec, block, tmp_path):
    r = _copy_reports(block, tmp_path)
    rcx = json.loads((r / "rcx.json").read_text())
    rcx["ss"], rcx["ff"] = rcx["ff"], rcx["ss"]
    (r / "rcx.json").write_text(json.dumps(rcx))
    bad = sv.used(spec, r)
    assert len(bad) == 2 and "corner ss" in bad[0] and "corner ff" in bad[1], bad


# (the SDC line up to its value, the value, the rest of the line, the check's name for it)
SDC_VALUES = [("set_timing_derate -late ", 1.05, "", "late derate"),
              ("set_timing_derate -early ", 0.95, "", "early derate"),
              ("set_clock_uncertainty -setup ", 0.25, " clk", "setup uncertainty"),
              ("set_clock_uncertainty -hold ", 0.1, " clk", "hold uncertainty"),
              ("create_clock -name clk -period ", 20.0, " [get_ports", "clock period"),
              ("set_input_delay ", 4.0, " -clock [get_clocks {clk}] -add_delay [get_ports {load}]", "input delay"),
              ("set_output_delay ", 4.0, " -clock [get_clocks {clk}] -add_delay [get_ports {chain_q}]", "output delay"),
              ("set_input_transition ", 0.2, " [get_ports {din_0_}]", "input transition"),
              ("set_load -pin_load ", 0.01, " [get_ports {chain_q}]", "output load pF"),
              ("set_max_transition ", 1.6, "", "max transition")]
ONE_VALUE_OFF = [(f"{h}{v:.4f}{t}", f"{h}{v + d:.4f}{t}", f"{what} {float(f'{v + d:.4f}')}")
                 for h, v, t, what in SDC_VALUES for d in (1e-4, -1e-4)]


@pytest.mark.parametrize("old,new,word", ONE_VALUE_OFF + [
    ("set_timing_derate -late 1.0500", "set_timing_derate -late 1.0500\nset_timing_derate -late -cell_delay 1.0400",
     "late derate 1.04"),
    ("set_clock_uncertainty -setup 0.2500 clk\n", "", "no setup uncertainty"),
    ("create_clock -name clk -period 20.0000 [get_ports {clk}]",
     "create_clock -name clk -period 20.0000 -waveform {0.0000 10.0020} [get_ports {clk}]", "duty % 50.01"),
    ("create_clock -name clk -period 20.0000 [get_ports {clk}]",
     "create_clock -name clk -period 20.0000 -waveform {0.0000 9.9980} [get_ports {clk}]", "duty % 49.98")])
def test_run_with_one_constraint_off_fails_alone(spec, block, tmp_path, old, new, word):
    r = _copy_reports(block, tmp_path)
    sdc = (r / "sta_constraints.sdc").read_text()
    assert old in sdc
    (r / "sta_constraints.sdc").write_text(sdc.replace(old, new, 1))
    bad = sv.used(spec, r)
    assert len(bad) == 1 and word in bad[0], bad


@pytest.mark.parametrize("corner", ["ss", "tt", "ff"])
def test_run_with_one_corner_on_another_liberty_fails_alone(spec, block, tmp_path, corner):
    r = _copy_reports(block, tmp_path)
    sta = json.loads((r / "sta.json").read_text())
    sta["corners_liberty"][corner] = "prawl_ss_3p00V_150C.lib"
    (r / "sta.json").write_text(json.dumps(sta))
    bad = sv.used(spec, r)
    assert bad == [f"sta.json: corner {corner} read prawl_ss_3p00V_150C.lib, SPEC.md {spec['corners'][corner]['liberty']}"], bad


def test_run_without_its_constraints_stops(spec, block, tmp_path):
    r = _copy_reports(block, tmp_path)
    (r / "sta_constraints.sdc").unlink()
    with pytest.raises(FileNotFoundError, match="sta_constraints.sdc"):
        sv.used(spec, r)


# ------------------------------------------------------------------ the Liberty limits
def _libs():
    """The Liberty of each corner the flow reads (the released views)."""
    return {c: ROOT / "libs.ref/prawl/lib" / f"{spice.corners()[c]['name']}.lib" for c in ("ss", "tt", "ff")}


@pytest.mark.parametrize("corner", ["tt", "ss", "ff"])
def test_liberty_limits_agree(spec, corner):
    slews = _toml("char.toml")["slews"]
    assert sv.liberty_limits(spec, _libs()[corner].read_text(), slews) == []


LIMIT_KEYS = ["default_max_transition"] + [f"{k}_threshold_pct_{e}" for k in ("input", "output") for e in ("rise", "fall")] \
    + [f"slew_{k}_threshold_pct_{e}" for k in ("lower", "upper") for e in ("rise", "fall")]


@pytest.mark.parametrize("edit", ["up", "down", "missing", "doubled"])
@pytest.mark.parametrize("key", LIMIT_KEYS)
@pytest.mark.parametrize("corner", ["ss", "tt", "ff"])
def test_liberty_limit_off_fails(spec, corner, key, edit):
    """One header limit of one corner's Liberty 1e-6 of itself off (up, down), missing or
    stated twice: that key alone fails."""
    text = _libs()[corner].read_text()
    m = re.search(rf"^(\s*{key}\s*:\s*)([-\d.]+)(\s*;)\n", text, re.M)
    assert m, key
    v = float(m.group(2))
    line = {"up": f"{m.group(1)}{v * (1 + 1e-6):.9g}{m.group(3)}\n", "down": f"{m.group(1)}{v * (1 - 1e-6):.9g}{m.group(3)}\n",
            "missing": "", "doubled": m.group(0) * 2}[edit]
    bad = sv.liberty_limits(spec, text[:m.start()] + line + text[m.end():], _toml("char.toml")["slews"])
    assert len(bad) == 1 and bad[0].startswith(f"{key}: "), bad


# ------------------------------------------------------------------ STA fails on violations
def _sta(block, tmp_path, extra="", results=None, libs=None):
    """flow/scripts/sta.tcl on the block's routed results (or a copy), its constraints plus
    `extra` lines appended to a copy."""
    sdc = tmp_path / "constraint.sdc"
    sdc.write_text((ROOT / "flow/scripts/constraint.sdc").read_text() + extra)
    rpt = tmp_path / "reports"
    rpt.mkdir(exist_ok=True)
    env = dict(os.environ, RESULTS=str(results or block / "results"), REPORTS=str(rpt), TOP=TOP,
               SDC=str(sdc), PLATFORM_TCL=str(block / "platform.tcl"),
               **{f"LIB_{c.upper()}": str(p) for c, p in (libs or _libs()).items()})
    p = subprocess.run(["sta", "-no_init", "-no_splash", "-exit", str(ROOT / "flow/scripts/sta.tcl")],
                       capture_output=True, text=True, env=env, timeout=600)
    return p.returncode, p.stdout + p.stderr


def _block_sta(block):
    return json.loads((block / "reports" / "sta.json").read_text())


def test_block_sta_clean(block):
    assert sta_problems(_block_sta(block)) == []


def sta_problems(r: dict) -> list[str]:
    """Every term of sta.json that is not clean: a violator count, a corner's setup or hold
    slack, a clock's at a corner, a corner or clock with no slack at all."""
    bad = [f"{n} {k}" for k in ("max_slew_violators", "max_capacitance_violators") if (n := r[k])]
    for c in ("ss", "tt", "ff"):
        for k in ("setup", "hold"):
            v = r["slack"].get(c, {}).get(k)
            if v is None or v < 0:
                bad.append(f"{c} {k} slack {v}")
        clocks = r.get("clock_slack", {}).get(c) or {"<none>": {}}
        bad += [f"{c} {k} slack {v.get(k)} (clock {clk})" for clk, v in clocks.items()
                for k in ("setup", "hold") if v.get(k) is None or v[k] < 0]
    return bad


@pytest.mark.parametrize("term", ["ss setup", "ff hold", "tt hold", "clock", "slew", "cap"])
def test_one_sta_term_off_in_a_report_copy_is_named(block, term):
    """A copy of the block's sta.json with one term just past its limit (one corner's setup or
    hold slack at -1 ps, its clock's too, or one violator): that term alone is named."""
    r = json.loads(json.dumps(_block_sta(block)))
    if term in ("slew", "cap"):
        key = f"max_{'slew' if term == 'slew' else 'capacitance'}_violators"
        r[key] = 1
        want = [f"1 {key}"]
    elif term == "clock":
        r["clock_slack"]["ss"]["clk"]["setup"] = -0.001
        want = ["ss setup slack -0.001 (clock clk)"]
    else:
        c, k = term.split()
        r["slack"][c][k] = r["clock_slack"][c]["clk"][k] = -0.001
        want = [f"{c} {k} slack -0.001", f"{c} {k} slack -0.001 (clock clk)"]
    assert sta_problems(r) == want


@pytest.mark.parametrize("check", ["setup", "hold"])
@pytest.mark.parametrize("side", [1, -1])
def test_slack_just_past_zero_at_one_corner(spec, block, tmp_path, check, side):
    """The setup (hold) uncertainty raised so that the worst corner's setup (hold) slack lands
    just below zero (5 ps, or half the gap to the next corner where that is less) while the
    other corners stay positive: STA fails naming that corner and check alone; as far above
    zero: it passes."""
    s = _block_sta(block)["slack"]
    worst, second = sorted(("ss", "tt", "ff"), key=lambda c: s[c][check])[:2]
    past = min(0.005, (s[second][check] - s[worst][check]) / 2)
    assert past >= 2e-4, f"{check}: {worst} and {second} slacks too close to single one out: {s}"
    unc = spec["values"][f"uncertainty_{check}"] + s[worst][check] + side * past
    rc, out = _sta(block, tmp_path, f"\nset_clock_uncertainty -{check} {unc:.5f} [all_clocks]\n")
    if side > 0:
        assert rc != 0 and f"{worst}: {check} slack" in out and out.count(f"{check} slack") == 1, out[-1500:]
    else:
        assert rc == 0, out[-1500:]


@pytest.mark.parametrize("side", [1, -1])
def test_max_transition_just_past_the_worst_pin(block, tmp_path, side):
    """The design's max transition set 1 ps below the worst pin's slew: STA fails on max-slew
    violators; 1 ps above it: it passes."""
    w = _block_sta(block)["max_slew"]
    slew = w["limit"] - w["slack"]
    rc, out = _sta(block, tmp_path, f"\nset_max_transition {slew - side * 1e-3:.5f} [current_design]\n")
    assert (rc != 0 and "max-slew violators" in out and f" at {w['pin']} " in out) if side > 0 else rc == 0, out[-1500:]


def test_named_slew_pin_is_the_least_slack_of_the_violators(block, tmp_path):
    """The design's max transition 0.6 ns below the worst pin's slew, so that several pins
    violate: STA names a pin whose slack is the least of all the violators sta.rpt lists (it
    takes OpenSTA's own worst, not the first or last of another order)."""
    w = _block_sta(block)["max_slew"]
    rc, out = _sta(block, tmp_path, f"\nset_max_transition {w['limit'] - w['slack'] - 0.6:.4f} [current_design]\n")
    m = re.search(r"max-slew violators \(sta.rpt; worst slack (\S+) ns at (\S+) ", out)
    assert rc != 0 and m, out[-1500:]
    rpt = (tmp_path / "reports" / "sta.rpt").read_text()
    viol = {p: float(sl) for p, sl in re.findall(r"^(\S+)\s+[\d.]+\s+[\d.]+\s+(-[\d.]+) \(VIOLATED\)", rpt, re.M)}
    assert len(viol) >= 2 and viol[m.group(2)] == min(viol.values()), (m.group(2), viol)


@pytest.mark.parametrize("side", [1, -1])
def test_max_capacitance_just_past_the_worst_pin(block, tmp_path, side):
    """Liberty copies in which only the worst pin's cell output (CLKBUF_4 X in the block) has its
    max_capacitance 0.1 fF below the load it drives: STA fails on max-capacitance violators;
    0.1 fF above: it passes."""
    w = _block_sta(block)["max_capacitance"]
    load = w["limit"] - w["slack"]
    pin = w["pin"].rsplit("/", 1)[1]
    libs = {}
    for c, path in _libs().items():
        text = path.read_text()
        s, e = D.cell_span(text, w["cell"])
        p0, p1 = D.group_span(text, s, e, rf"^\s*pin \({pin}\)")
        grp, n = re.subn(r"max_capacitance : [^;]+;", f"max_capacitance : {load - side * 1e-4:.6f};", text[p0:p1])
        assert n == 1, (c, w)
        libs[c] = tmp_path / path.name
        libs[c].write_text(text[:p0] + grp + text[p1:])
    rc, out = _sta(block, tmp_path, libs=libs)
    assert (rc != 0 and "max-capacitance violators" in out and f" at {w['pin']} " in out) if side > 0 else rc == 0, out[-1500:]


def test_sta_without_a_corner_spef_fails(block, tmp_path):
    res = tmp_path / "results"
    shutil.copytree(block / "results", res, ignore=shutil.ignore_patterns("*.gds", "*.odb", f"{TOP}_ss.spef"))
    rc, out = _sta(block, tmp_path, results=res)
    assert rc != 0 and f"{TOP}_ss.spef" in out, out[-1500:]
