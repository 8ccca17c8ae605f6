"""Issue 6 flow glue without a library build: settings come from the template table and the
Liberty roles; the tap-policy check catches broken rows (inputs in tests/cases/flow)."""
import re
import tomllib
from pathlib import Path

import pytest

from prawl import flow, template

CASES = Path(__file__).parent / "cases" / "flow"

# One placed row (DEF text written by the test, not kept as a .def file): a TAP at the row
# start, FILL_4 runs of at most 5.76 µm between tie-carrying cells, CLKBUF_4 at the row end.
ROWS_DEF = """VERSION 5.8 ;
DESIGN rows ;
UNITS DISTANCE MICRONS 1000 ;
DIEAREA ( 0 0 ) ( 29280 22680 ) ;
ROW ROW_0 PRAWLSite 4320 7560 N DO 43 BY 1 STEP 480 0 ;
COMPONENTS 8 ;
    - t0 TAP + FIXED ( 4320 7560 ) N ;
    - f0 FILL_4 + PLACED ( 4800 7560 ) N ;
    - u1 INV_1 + PLACED ( 6720 7560 ) N ;
    - u2 BUF_2 + PLACED ( 8640 7560 ) N ;
    - f1 FILL_4 + PLACED ( 12480 7560 ) N ;
    - f2 FILL_4 + PLACED ( 14400 7560 ) N ;
    - f3 FILL_4 + PLACED ( 16320 7560 ) N ;
    - u3 CLKBUF_4 + PLACED ( 18240 7560 ) N ;
END COMPONENTS
END DESIGN
"""


@pytest.fixture
def rows_def(tmp_path):
    p = tmp_path / "rows.def"
    p.write_text(ROWS_DEF)
    return p


def _config(tmp_path, margin=4.0):
    out = tmp_path / "platform.tcl"
    flow.config(CASES / "mini.lib", CASES / "mini.lef", out, margin, "CLKBUF_4")
    return dict(re.findall(r"^set prawl\((\w+)\) \{(.*)\}$", out.read_text(), re.M))


def test_config_from_template_and_liberty(tmp_path):
    assert config_problems(_config(tmp_path), template.get()) == []


def config_problems(v: dict, t) -> list[str]:
    """Every platform.tcl key that is not what the template and the Liberty (mini.lib) say."""
    want = {"site": t.row.site_name, "row_height": t.row.height, "site_width": t.row.site_width,
            "m1_pitch": t.row.m1_pitch, "rail_width": t.row.rail_width, "tap_cell": t.tap.tap_cell,
            "tap_distance": t.tap.max_tap_distance, "fill_cells": "FILL_4 FILL_1",      # widest first
            "tiehi_cell": "TIEHI", "tiehi_port": "L_HI", "tielo_cell": "TIELO", "tielo_port": "L_LO",
            "buf_cell": "BUF_2", "buf_in": "A", "buf_out": "X",                        # not the dont_use BUFX_0
            "dont_use": "BUFX_0", "no_synth": "BUFX_0 FILL_1 FILL_4 TAP TIEHI TIELO"}
    bad = []
    for k, w in want.items():
        got = v.get(k)
        same = got is not None and (abs(float(got) - w) < 1e-9 if isinstance(w, float) else
                                    (sorted(got.split()) == sorted(w.split()) if k == "no_synth" else got == w))
        if not same:
            bad.append(f"{k}: {got}, want {w}")
    # the core corner is on the Metal2 grid (x) and a row boundary (y), at least the NWell overhang in
    for k, grid in (("core_margin_x", t.row.site_width), ("core_margin_y", t.row.height)):
        m = float(v.get(k, "nan"))
        if not (m >= t.ring.nwell_overhang and abs(m / grid - round(m / grid)) < 1e-6):
            bad.append(f"{k}: {m} inside the NWell overhang or off the grid {grid}")
    return bad


KEYS = ["site", "row_height", "site_width", "m1_pitch", "rail_width", "tap_cell", "tap_distance", "fill_cells",
        "tiehi_cell", "tiehi_port", "tielo_cell", "tielo_port", "buf_cell", "buf_in", "buf_out", "dont_use",
        "no_synth", "core_margin_x", "core_margin_y"]


@pytest.mark.parametrize("key", KEYS)
def test_one_config_key_off_is_named(tmp_path, key):
    """A copy of the written platform values with one key off (a number 1e-6 off, or 0.01 off
    the grid; a name changed; a list reordered or short): that key alone is named."""
    v = _config(tmp_path)
    x = v[key]
    try:
        f = float(x)
        v[key] = str(f + (0.01 if key.startswith("core_margin") else 1e-6))
    except ValueError:
        v[key] = " ".join(reversed(x.split())) if key == "fill_cells" else \
            " ".join(x.split()[1:]) if key == "no_synth" else x + "X"
    bad = config_problems(v, template.get())
    assert len(bad) == 1 and bad[0].startswith(f"{key}: "), bad


@pytest.mark.parametrize("order", [0, 1])
def test_repair_buffer_is_the_smallest_in_either_order(order):
    """The flow's repair buffer is the least-area usable buffer, listed first or last (its name
    sorts after the larger one's, so neither name order nor a greatest passes)."""
    def buf(area, dont_use=False):
        return {"area": area, "dont_use": dont_use, "seq": False, "pins": {"A": ("input", None), "X": ("output", "A")}}
    cells = {"ABUF_8": buf(80.0), "ZBUF_2": buf(29.0), "BUFX_0": buf(5.0, dont_use=True), "MBUF_4": buf(50.8)}
    if order:
        cells = dict(reversed(cells.items()))
    assert flow.buffer_cell(cells) == ("ZBUF_2", "A", "X")


@pytest.mark.parametrize("order", [1, -1])
def test_fillers_are_written_widest_first_in_either_template_order(tmp_path, monkeypatch, order):
    t = template.get()
    t.tap.tapless = sorted(t.tap.tapless)[::order]
    monkeypatch.setattr(flow.template, "get", lambda: t)
    assert _config(tmp_path)["fill_cells"].split() == ["FILL_4", "FILL_1"]


@pytest.mark.parametrize("margin, ok", [(0.5, False), (0.779999, False), (0.78, True)])
def test_config_refuses_margin_inside_nwell(tmp_path, margin, ok):
    """The core margin just inside the NWell overhang (0.78 µm) is refused; at it, the core
    corner snaps up to the site and row grid."""
    if ok:
        v = _config(tmp_path, margin=margin)
        t = template.get()
        assert (float(v["core_margin_x"]), float(v["core_margin_y"])) == (2 * t.row.site_width, t.row.height)
    else:
        with pytest.raises(flow.FlowError, match="NWell overhang"):
            _config(tmp_path, margin=margin)


def test_config_refuses_wrong_site(tmp_path):
    lef = tmp_path / "x.lef"
    lef.write_text((CASES / "mini.lef").read_text().replace("SIZE 0.480 BY 7.560 ;\nEND PRAWLSite",
                                                            "SIZE 0.480 BY 3.780 ;\nEND PRAWLSite"))
    with pytest.raises(flow.FlowError, match="SITE PRAWLSite"):
        flow.config(CASES / "mini.lib", lef, tmp_path / "p.tcl", 4.0, "CLKBUF_4")


def test_row_cells_include_dont_use(rows_def):
    # dont_use keeps a cell from synthesis, not from the every-cell block (the TIMBER cells)
    assert "BUFX_0" in flow.row_cells(CASES / "mini.lib", CASES / "mini.lef")
    assert flow.check_cells(rows_def, CASES / "mini.lib", CASES / "mini.lef") == \
        ["BUFX_0", "FILL_1", "TIEHI", "TIELO"]


def test_tap_check(tmp_path, rows_def):
    good = ROWS_DEF
    assert flow.check_taps(rows_def, CASES / "mini.lef") == []
    bad = tmp_path / "bad.def"

    def errs(text):
        bad.write_text(text)
        return " | ".join(flow.check_taps(bad, CASES / "mini.lef"))

    assert "row start" in errs(good.replace("t0 TAP", "t0 FILL_1"))
    assert "row end" in errs(good.replace("u3 CLKBUF_4", "u3 FILL_4").replace("DO 43", "DO 33"))
    assert "empty" in errs(good.replace("    - u1 INV_1 + PLACED ( 6720 7560 ) N ;\n", ""))
    # 6 FILL_4 (11.52 µm) between the tap and a cell: longer than max_tap_distance
    long_run = "".join(f"    - g{i} FILL_4 + PLACED ( {4800 + 1920 * i} 7560 ) N ;\n" for i in range(6))
    text = re.sub(r"COMPONENTS 8 ;.*END COMPONENTS",
                  "COMPONENTS 8 ;\n    - t0 TAP + FIXED ( 4320 7560 ) N ;\n" + long_run +
                  "    - u1 INV_1 + PLACED ( 16320 7560 ) N ;\nEND COMPONENTS", good, flags=re.S)
    assert "longer than" in errs(text.replace("DO 43", "DO 29"))
    # just at max_tap_distance (5 FILL_4, 9.6 µm) passes; one site more (a FILL_1) fails
    at = "".join(f"    - g{i} FILL_4 + PLACED ( {4800 + 1920 * i} 7560 ) N ;\n" for i in range(5))
    for extra, ok in (("", True), ("    - g9 FILL_1 + PLACED ( 14400 7560 ) N ;\n", False)):
        x1 = 14400 + (480 if extra else 0)
        run = re.sub(r"COMPONENTS 8 ;.*END COMPONENTS",
                     "COMPONENTS 8 ;\n    - t0 TAP + FIXED ( 4320 7560 ) N ;\n" + at + extra +
                     f"    - u1 INV_1 + PLACED ( {x1} 7560 ) N ;\nEND COMPONENTS", good, flags=re.S)
        e = errs(run.replace("DO 43", f"DO {(x1 + 1920 - 4320) // 480}"))
        assert (e == "") is ok and (ok or "longer than" in e), e
    # 9.6 µm of fillers not together (FILL_4 FILL_1 FILL_1 FILL_4 FILL_4 FILL_1 FILL_1 FILL_4: the
    # kit DRC marks it, reports/tap_rule.md) breaks the tap rule; the same fillers together pass
    for order, ok in ((["FILL_4", "FILL_1", "FILL_1", "FILL_4", "FILL_4", "FILL_1", "FILL_1", "FILL_4"], False),
                      (["FILL_4"] * 4 + ["FILL_1"] * 4, True)):
        comps, x = "", 4800
        for i, m in enumerate(order):
            comps += f"    - g{i} {m} + PLACED ( {x} 7560 ) N ;\n"
            x += 1920 if m == "FILL_4" else 480
        run = re.sub(r"COMPONENTS 8 ;.*END COMPONENTS",
                     "COMPONENTS 8 ;\n    - t0 TAP + FIXED ( 4320 7560 ) N ;\n" + comps +
                     f"    - u1 INV_1 + PLACED ( {x} 7560 ) N ;\nEND COMPONENTS", good, flags=re.S)
        e = errs(run.replace("DO 43", f"DO {(x + 1920 - 4320) // 480}"))
        assert (e == "") is ok and (ok or "breaks the tap rule" in e), e
    # an INV_1 inside BUF_2's span: that overlap alone is named; the row goes on from BUF_2's
    # end, the greater of the two ends (the later cell's end would make the FILL_4 after it a gap)
    inside = good.replace("    - f1 FILL_4", "    - u9 INV_1 + PLACED ( 9600 7560 ) N ;\n    - f1 FILL_4")
    assert flow.check_taps(_write(bad, inside), CASES / "mini.lef") == ["row y=7.56: -2.88 µm empty at x=12.48"]


def _write(p, text):
    p.write_text(text)
    return p


@pytest.mark.parametrize("rules, ok", [({"LU.d": 17, "LU.d1": 23}, True), ({"LU.d1": 1}, True),
                                       ({}, False), ({"LU.d": 0, "LU.d1": 0}, False),
                                       ({"LU.d": 17, "M1.b": 1}, False)])
def test_notap_verdict(rules, ok):
    """The tapless block must hit a latch-up rule (one marker is enough) and nothing else."""
    assert (flow.notap_problem(rules) is None) == ok


# ------------------------------------------------------------------ sign-off values and RC rules
def test_config_carries_the_signoff_values(tmp_path):
    v = _config(tmp_path)
    for key in ("clock_period", "uncertainty_setup", "uncertainty_hold", "io_delay_fraction",
                "input_transition", "output_load", "derate_early", "derate_late", "max_transition"):
        assert key in v, key
    assert float(v["output_load"]) == pytest.approx(0.010)      # 10 fF in the Liberty's pF


@pytest.mark.parametrize("edit,key", [("late = 1.05", "late"), ("duty = 0.5", "duty")])
def test_signoff_table_missing_a_value_stops_naming_it(tmp_path, monkeypatch, edit, key):
    copy = tmp_path / "signoff.toml"
    text = flow.SIGNOFF.read_text()
    assert edit in text
    copy.write_text(text.replace(edit, ""))
    monkeypatch.setattr(flow, "SIGNOFF", copy)
    with pytest.raises(flow.FlowError, match=rf"{copy}: no value '{key}'"):
        flow.signoff_values()


def test_rcx_rules_missing_file_stops_naming_it(tmp_path):
    with pytest.raises(flow.FlowError, match=r"ihp-sg13g2\.max\.magic\.rules: OpenRCX rules of corner ss not found"):
        flow.rcx_rules(tmp_path)


def test_report_names_the_step_a_run_stopped_at(tmp_path):
    """A run whose STA failed keeps its slacks (sta.json) but no sta.ok: the note says where
    and why it stopped and that DRC did not run; a passed run says neither."""
    logs, rpt = tmp_path / "logs", tmp_path / "reports"
    logs.mkdir()
    rpt.mkdir()
    for s in flow.STEPS[:8]:
        (logs / f"{s}.log").write_text("ok\n")
        (logs / f"{s}.time").write_text("1.0\n")
    (logs / "sta.log").write_text("ss: ...\nError: sta.tcl, 66 sta: ss: setup slack -1.496 ns\n")
    (rpt / "sta.json").write_text('{"slack": {"ss": {"setup": -1.496, "hold": 1.0}}}')
    r = flow.collect(tmp_path)
    assert r["stopped"] == "sta" and "setup slack -1.496" in r["stopped_why"]
    text = flow.note([("x", r)], "cmd")
    assert "**stopped at sta**" in text and "DRC not run" in text and "-1.496" in text
    (rpt / "sta.ok").write_text("")
    (logs / "sta.time").write_text("1.0\n")
    assert "stopped" not in flow.collect(tmp_path)


@pytest.mark.parametrize("order", [0, 1])
def test_report_names_the_earliest_stopped_step_and_its_last_error(tmp_path, order):
    """Two steps with a log and no time (a rerun over an older stop): the note names the earlier
    one of STEPS whichever log was written last, and that log's last error line."""
    logs = tmp_path / "logs"
    logs.mkdir()
    for s in flow.STEPS[:3]:
        (logs / f"{s}.log").write_text("ok\n")
        (logs / f"{s}.time").write_text("1.0\n")
    errors = ["Error: first complaint", "Error: CTS-0083 no clock nets"]
    if order:
        errors.reverse()
    for s in (["sta", "cts"] if order else ["cts", "sta"]):
        (logs / f"{s}.log").write_text("\n".join(errors if s == "cts" else ["Error: later"]) + "\n")
    r = flow.collect(tmp_path)
    assert r["stopped"] == "cts" and r["stopped_why"] == errors[-1]


# ------------------------------------------------------------------ wire RC of the estimates
TECH = """LAYER Metal3
  TYPE ROUTING ;
  WIDTH 0.20 ;
  RESISTANCE RPERSQ 0.1 ;
  CAPACITANCE CPERSQDIST 1.0E-05 ;
  EDGECAPACITANCE 4.0E-05 ;
END Metal3
LAYER Metal4
  TYPE ROUTING ;
  WIDTH 0.40 ;
  RESISTANCE RPERSQ 0.2 ;
  CAPACITANCE CPERSQDIST 2.0E-05 ;
  EDGECAPACITANCE 5.0E-05 ;
END Metal4
"""


def test_wire_rc_scales_the_lef_capacitance(tmp_path):
    lef = tmp_path / "tech.lef"
    lef.write_text(TECH)
    v = flow.wire_rc(lef)
    t = tomllib.loads(flow.PARASITICS.read_text())
    assert v["wire_r_signal"] == pytest.approx(0.1 / 0.2 / 1000)                  # kohm/µm
    assert v["wire_c_signal"] == pytest.approx(t["signal"]["c_scale"] * (1e-5 * 0.2 + 2 * 4e-5))
    assert v["wire_c_clock"] == pytest.approx(t["clock"]["c_scale"] * (2e-5 * 0.4 + 2 * 5e-5))
    lef.write_text(TECH.replace("  EDGECAPACITANCE 5.0E-05 ;\n", ""))
    with pytest.raises(flow.FlowError, match=rf"{lef}: LAYER Metal4 has no edge"):
        flow.wire_rc(lef)


@pytest.mark.parametrize("order", [1, -1])
def test_wire_caps_ratio_of_sums_per_kind(tmp_path, order):
    rows = ["a signal 0.010 0.030", "b signal 0.020 0.020", "c signal 0.001 0.050",
            "k clock 0.010 0.020-0.020"][::order]
    p = tmp_path / "wire_caps.txt"
    p.write_text("\n".join(rows) + "\n")
    r = flow.wire_caps(p)
    assert r["signal"]["c_scale"] == pytest.approx(50 / 30, abs=0.005)    # c (below 2 fF) left out
    assert r["signal"]["nets"] == 2 and r["clock"]["c_scale"] == 2.0
    assert r["signal"]["p10"] == 1.0 and r["signal"]["p90"] == 3.0


def test_wire_caps_garbled_or_one_sided_table_stops(tmp_path):
    p = tmp_path / "wire_caps.txt"
    p.write_text("a signal 0.010 0.030\nb signal x 0.02\n")
    with pytest.raises(flow.FlowError, match=r"wire_caps.txt:2: capacitance is not a number"):
        flow.wire_caps(p)
    p.write_text("a signal 0.010 0.030\n")
    with pytest.raises(flow.FlowError, match="no clock nets"):
        flow.wire_caps(p)
