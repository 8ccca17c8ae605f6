"""The flow defects a real design exposed (issue: sign-off values), each on a design written here
(tests/cases/flow_defects): a clock port not called clk, constant outputs and tied resets, a
high-fanout reset, a path that closes at CTS but not after routing.  Each run must pass cleanly
or stop naming its step and the reason; none may end with "done" and a broken block."""
import json
import os
import re
import subprocess
from pathlib import Path

import pytest

from test_flow import _stopped, make

pytestmark = pytest.mark.slow
CASES = Path(__file__).parent / "cases" / "flow_defects"


def run(tmp_path, top, *args, timeout=3000):
    w = tmp_path / top
    p = make("run", f"VERILOG_FILES={CASES / (top + '.v')}", f"TOP={top}", f"WORK={w}", *args, timeout=timeout)
    return p, w


def test_clock_port_not_found_stops(tmp_path):
    """The clock input is called ck and the run does not say CLOCK_PORT: the flow stops at the
    first step that reads the constraints, naming the port (it used to build no clock tree and
    end with every slack n/a)."""
    p, w = run(tmp_path, "clock_ck", timeout=600)
    out = _stopped(p, "floorplan", w)
    assert "clock port 'clk' is not a port of the design" in out


def _tie_loads(netlist: str) -> dict[str, int]:
    """Tie-cell output net -> number of other pins on it, from a structural Verilog netlist."""
    nets = {m.group(1) for m in re.finditer(r"\bTIE(?:HI|LO)\s+\S+\s*\(\s*\.L_(?:HI|LO)\(([^)]+)\)", netlist)}
    return {n: len(re.findall(rf"\(\s*{re.escape(n)}\s*\)", netlist)) - 1 for n in nets}


def test_constants_and_tied_resets_route(tmp_path):
    """Outputs tied to 0 and 1, a port passed through, 32 resets tied inactive, 32 on one port:
    synthesis leaves no bare constant (the buffers on constant ports get tie cells too), every
    tie cell drives one pin, and detailed routing completes (it stopped on a GROUND-typed tie
    net before), and the block passes STA, DRC and LVS (its clock tree's root CLKBUF_4 drives
    164 fF: within the 1.52 pF of its drive, beyond the 0.16 pF every cell once stated)."""
    p, w = run(tmp_path, "ties_fanout")
    synth = (w / "results" / "1_synth.v").read_text()
    assert tie_problems(synth) == []
    assert len(_tie_loads(synth)) >= 34
    out = p.stdout + p.stderr
    assert (w / "logs" / "drt.time").exists(), out[-2000:]
    assert p.returncode == 0, out[-2000:]


def tie_problems(netlist: str) -> list[str]:
    """Bare constants left in a synthesised netlist, and tie nets driving other than one pin."""
    bad = [f"bare constant {m.group(0)}" for m in re.finditer(r"\d+'[bh][01]", netlist)]
    return bad + [f"tie net {n} drives {k} pins" for n, k in sorted(_tie_loads(netlist).items()) if k != 1]


NETLIST = """module m (a, y0, y1, y2);
  input a; output y0, y1, y2;
  TIEHI t0 (.L_HI(one_0));
  TIEHI t1 (.L_HI(one_1));
  TIELO t2 (.L_LO(zero_0));
  BUF_2 b0 (.A(one_0), .X(y0));
  BUF_2 b1 (.A(one_1), .X(y1));
  NAND2_1 n0 (.A(a), .B(zero_0), .Y(y2));
endmodule
"""


@pytest.mark.parametrize("plant", ["good", "one tie on two pins", "one bare constant"])
def test_one_shared_tie_or_bare_constant_is_named(plant):
    """A made-up synthesised netlist whose ties each drive one pin: clean; one tie net given a
    second pin, or one pin given a bare 1'b0: that alone is named."""
    extra = {"good": "", "one tie on two pins": "  BUF_2 b9 (.A(one_1), .X(y9));\n",
             "one bare constant": "  BUF_2 b9 (.A(1'b0), .X(y9));\n"}[plant]
    bad = tie_problems(NETLIST.replace("endmodule", extra + "endmodule"))
    want = {"good": [], "one tie on two pins": ["tie net one_1 drives 2 pins"],
            "one bare constant": ["bare constant 1'b0"]}[plant]
    assert bad == want, bad


def test_late_path_is_repaired_or_stops(tmp_path):
    """A 24-bit add and compare at 11.5 ns: the post-global-routing repair runs on the routed
    guides' parasitics; the block then meets setup at every corner or STA stops the run naming
    the corner and slack (it used to end with "done" and a negative slack at ss; measured with
    flow/parasitics.toml's correlated wire RC: +0.102 ns on the guides' estimate, -2.221 ns at
    ss on the OpenRCX max extraction, so STA stops the run)."""
    p, w = run(tmp_path, "late_path", "CLOCK_PERIOD=11.5")
    grt = (w / "logs" / "grt.log").read_text()
    assert "repair_timing" in (Path(__file__).parents[1] / "flow/scripts/grt.tcl").read_text()
    assert len(re.findall(r"^worst slack max", grt, re.M)) == 2, "no slack before and after the repair"
    out = p.stdout + p.stderr
    assert p.returncode == 0 or ("step 'sta' failed" in out and "setup slack" in out), out[-2000:]


def _sta_copy(w, top, tmp_path, extra):
    """flow/scripts/sta.tcl again on a finished run's results, its constraints plus `extra`."""
    sdc = tmp_path / "constraint.sdc"
    sdc.write_text((Path(__file__).parents[1] / "flow/scripts/constraint.sdc").read_text() + extra)
    rpt = tmp_path / "reports"
    rpt.mkdir(exist_ok=True)
    libs = {k: make("-s", f"print-{k}", timeout=60).stdout.strip() for k in ("LIB_SS", "LIB_TT", "LIB_FF")}
    env = dict(os.environ, RESULTS=str(w / "results"), REPORTS=str(rpt), TOP=top, SDC=str(sdc),
               PLATFORM_TCL=str(w / "platform.tcl"), **libs)
    p = subprocess.run(["sta", "-no_init", "-no_splash", "-exit",
                        str(Path(__file__).parents[1] / "flow/scripts/sta.tcl")],
                       capture_output=True, text=True, env=env, timeout=600)
    return p.returncode, p.stdout + p.stderr


@pytest.fixture(scope="module")
def two_clocks(tmp_path_factory):
    w = tmp_path_factory.mktemp("flow") / "two_clocks"
    p = make("run", f"VERILOG_FILES={CASES / 'two_clocks.v'}", "TOP=two_clocks", f"WORK={w}",
             "CLOCK_PORT=clk_a clk_b", timeout=3000)
    return p, w


def test_two_clocks_each_timed(two_clocks):
    """CLOCK_PORT="clk_a clk_b": a clock on each port, each with its own tree, timed at every
    corner (sta.json gives every clock's worst setup and hold slack), and the block passes."""
    p, w = two_clocks
    assert p.returncode == 0, (p.stdout + p.stderr)[-2000:]
    r = json.loads((w / "reports" / "sta.json").read_text())
    for c in ("ss", "tt", "ff"):
        assert set(r["clock_slack"][c]) == {"clk_a", "clk_b"}, r["clock_slack"]
        assert all(v[k] >= 0 for v in r["clock_slack"][c].values() for k in ("setup", "hold"))
        assert r["slack"][c]["setup"] == min(v["setup"] for v in r["clock_slack"][c].values())


@pytest.mark.parametrize("clock", ["clk_a", "clk_b"])
@pytest.mark.parametrize("check", ["setup", "hold"])
def test_one_clock_of_two_just_past_zero_is_named(two_clocks, tmp_path, clock, check):
    """One clock's uncertainty raised so that its worst slack at the worst corner lands 5 ps
    below zero, the other clock untouched: STA fails naming that clock, corner and check alone;
    the same 5 ps above zero passes."""
    p, w = two_clocks
    r = json.loads((w / "reports" / "sta.json").read_text())["clock_slack"]
    corner = min(("ss", "tt", "ff"), key=lambda c: r[c][clock][check])
    base = float(re.search(rf"set prawl\(uncertainty_{check}\) \{{([^}}]+)\}}", (w / "platform.tcl").read_text()).group(1))
    for side in (1, -1):
        unc = base + r[corner][clock][check] + side * 0.005
        rc, out = _sta_copy(w, "two_clocks", tmp_path, f"\nset_clock_uncertainty -{check} {unc:.5f} [get_clocks {clock}]\n")
        if side > 0:
            named = re.findall(rf"(\w+): {check} slack [-0-9.]+ ns \(clock (\w+)\)", out)
            assert rc != 0 and (corner, clock) in named and all(k == clock for _, k in named), out[-1500:]
        else:
            assert rc == 0, out[-1500:]
