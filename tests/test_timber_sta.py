"""OpenSTA times a pipeline with a TIMBER flip-flop as the Liberty model says
(tests/cases/timber_sta: r1 DFFR_1 -> 12 BUF_2 -> r2 TBFF2_1 (taps from DCKGEN2C2_1) -> 4 BUF_2
-> r3 DFFR_1), and every slack equals a hand computation from the committed Liberty tables
(bilinear NLDM lookups along the path, no parasitics):
  setup at r2: T + (CLK->DCK1 of the generator) - setup(D vs DCK1) - arrival at D
  hold at r2:  arrival at D - (CLK->DCK2 of the generator) - hold(D vs DCK2)       (c inside)
  r2 -> r3:    launched at DCK1 (borrowed data) -> T + 0 - setup(r3) - arrival at r3/D
(the taps and r2/D loaded by the TIMBER pins' capacitance ranges as OpenSTA applies them: the
least on early paths, the setup check's DCK1 and the hold check's data, the greatest on late
ones, the hold check's DCK2, the launch at DCK1 and the setup check's data)
The period is chosen so that r1 -> r2 takes longer than T: a plain flip-flop would fail there.
A second case (hold.v, hold.sdc: the generator driving a group of N TBFF2_1) puts a short path
between the hold stated with ideal taps and the Liberty's (the generator's real taps at the
group's load): OpenSTA must flag it, and on the extracted cells the data is taken one cycle early.
"""
import os
import re
import subprocess
from pathlib import Path

import pytest

from prawl.liberty import Lib, kids as _kids
from prawl.views import OUT

CASE = Path(__file__).parent / "cases" / "timber_sta"
LIB = OUT / "lib" / "prawl_tt_3p30V_27C.lib"
NA, NB = 12, 4


# --- hand computation ------------------------------------------------------------------------
SLEW_IN = 0.1       # pipe.sdc: set_input_transition


def hand(lib: Lib, period: float, edge: str) -> dict:
    """Slacks for data of the given edge at r2/D ('rise' or 'fall'), as the model defines them."""
    # clock: ideal input edge, generator taps loaded by the element's pins: the capture of a
    # setup check is early (the least of each tap's range), of a hold check and a launch late
    tap = lambda pin, end: lib.arc("DCKGEN2C2_1", pin, "CLK", "combinational", "rise", SLEW_IN,
                                   lib.cap("TBFF2_1", pin, "rise", end))
    lat1, _ = tap("DCK1", "least")
    lat2, _ = tap("DCK2", "greatest")
    # r1 -> 12 x BUF_2 -> r2/D, the last buffer loaded by D's range: late (setup) its greatest,
    # early (hold) its least
    def arrival(end):
        t, s = lib.arc("DFFR_1", "Q", "CLK", "rising_edge", edge, SLEW_IN, lib.cap("BUF_2", "A", edge))
        for i in range(NA):
            load = lib.cap("BUF_2", "A", edge) if i < NA - 1 else lib.cap("TBFF2_1", "D", edge, end)
            d, s = lib.arc("BUF_2", "X", "A", "combinational", edge, s, load)
            t += d
        return t
    t, t_early = arrival("greatest"), arrival("least")
    d_tb = lib.timing("TBFF2_1", "D", "DCK1", "setup_rising")
    setup = lib.lookup(_kids(d_tb, f"{edge}_constraint")[0])
    h_tb = lib.timing("TBFF2_1", "D", "DCK2", "hold_rising")
    hold = lib.lookup(_kids(h_tb, f"{edge}_constraint")[0])
    out = {"r2_setup": period + lat1 - setup - t, "r2_hold": t_early - lat2 - hold, "arrival_r2": t,
           "lat1": lat1, "lat2": lat2}
    # r2 launched at DCK1 (borrowed data) -> 4 x BUF_2 -> r3/D
    late1, dck1_slew = tap("DCK1", "greatest")
    qload = lib.cap("BUF_2", "A", edge)
    t3, s = lib.arc("TBFF2_1", "Q", "DCK1", "rising_edge", edge, dck1_slew, qload)
    t3 += late1
    s = max(s, lib.arc("TBFF2_1", "Q", "CLK", "rising_edge", edge, SLEW_IN, qload)[1])   # STA keeps
    # the worst slew a pin sees over all its arcs
    for i in range(NB):
        load = lib.cap("BUF_2" if i < NB - 1 else "DFFR_1", "A" if i < NB - 1 else "D", edge)
        d, s = lib.arc("BUF_2", "X", "A", "combinational", edge, s, load)
        t3 += d
    setup3 = lib.lookup(_kids(lib.timing("DFFR_1", "D", "CLK", "setup_rising"), f"{edge}_constraint")[0],
                        s, SLEW_IN)
    out["r3_setup_from_dck1"] = period - setup3 - t3
    return out


def run_sta(case: str, top: str, reports: list[str], tmp_path: Path, env=None) -> str:
    """OpenSTA on tests/cases/timber_sta/<case>.v and .sdc with the tt Liberty."""
    tcl = tmp_path / f"{case}.tcl"
    tcl.write_text("\n".join([f"read_liberty {LIB}", f"read_verilog {CASE / (case + '.v')}",
                              f"link_design {top}", f"source {CASE / (case + '.sdc')}"] + reports) + "\n")
    p = subprocess.run(["sta", "-no_init", "-exit", str(tcl)], capture_output=True, text=True,
                       env={**os.environ, **(env or {})}, timeout=300)
    assert p.returncode == 0, p.stdout + p.stderr
    return p.stdout


def sta(period: float, tmp_path: Path) -> str:
    return run_sta("pipe", "timber_pipe", ["report_checks -path_delay max -to r2/D -digits 5",
                                           "report_checks -path_delay min -to r2/D -digits 5",
                                           "report_checks -path_delay max -from r2/DCK1 -to r3/D -digits 5"],
                   tmp_path, {"PERIOD": str(period)})


def _reports(out):
    """[(data edge at the endpoint, slack)] per report_checks block, in order."""
    res = []
    for block in out.split("Startpoint:")[1:]:
        slack = float(re.search(r"([-0-9.]+)\s+slack", block).group(1))
        arr = re.findall(r"\s([\^v])\s+\S+/D \(", block)
        res.append(("rise" if arr[-1] == "^" else "fall", slack))
    return res


@pytest.fixture(scope="module")
def lib():
    if not LIB.exists():
        pytest.fail(f"{LIB} missing: run make views")
    return Lib(LIB)


def test_pipeline_slacks_match_hand_computation(lib, tmp_path):
    # the period: r1 -> r2 needs a little more than T (a plain flip-flop would fail)
    h = hand(lib, 0.0, "rise")
    period = round(h["arrival_r2"] - 0.5 * h["lat1"], 3)
    got = _reports(sta(period, tmp_path))
    assert len(got) == 3, got
    (e1, s_setup), (e2, s_hold), (e3, s_r3) = got
    h1, h2, h3 = hand(lib, period, e1), hand(lib, period, e2), hand(lib, period, e3)
    assert h1["arrival_r2"] > period                      # the data arrives after the edge ...
    assert s_setup == pytest.approx(h1["r2_setup"], abs=2e-3) and s_setup > 0   # ... and is masked
    assert s_hold == pytest.approx(h2["r2_hold"], abs=2e-3)
    assert h2["lat2"] > h2["lat1"] > 0                    # hold against the end of c
    assert s_r3 == pytest.approx(h3["r3_setup_from_dck1"], abs=2e-3)


def test_data_past_the_first_interval_is_a_violation(lib, tmp_path):
    h = hand(lib, 0.0, "rise")
    period = round(h["arrival_r2"] - 1.5 * h["lat1"], 3)  # lateness beyond DCK1 + setup
    (e1, s_setup), *_ = _reports(sta(period, tmp_path))
    assert s_setup < 0
    assert s_setup == pytest.approx(hand(lib, period, e1)["r2_setup"], abs=2e-3)


# --- hold of the Liberty's group fixture: a short path (tests/cases/timber_sta/hold.*) ---------
# TBFF2_1's D hold_rising against DCK2 at tt as stated with ideal 0.1 ns taps (timber/char before
# the constraints moved into the group: the generator's real taps at the group's load)
OLD_HOLD_RISE = 0.27407
N_GROUP = 8                 # timber/params.toml [group] n: hold.v's r and g0..g6


def hold_arrival() -> float:
    """din's earliest arrival after the clock edge, from hold.sdc (set_input_delay -min)."""
    text = (CASE / "hold.sdc").read_text()
    return float(re.search(r"^set_input_delay -min ([0-9.]+) -clock clk \[get_ports din\]", text, re.M).group(1))


def hold_sta(tmp_path: Path) -> str:
    return run_sta("hold", "timber_hold", ["report_checks -path_delay min -to r/D -digits 5"], tmp_path)


def test_short_path_inside_the_group_hold_is_a_violation(lib, tmp_path):
    """din -> r/D arrives after DCK2 + the ideal-tap hold with DCK2 at the deselected load (the
    model before both the group's hold and the tap capacitance ranges: it passed the path) and
    before DCK2 + the Liberty's hold: OpenSTA reports a hold violation equal to the hand
    computation (DCK2, a hold check's capture, from the generator's arc at the group's late
    load: N x the greatest of DCK2's range)."""
    a = hold_arrival()
    tap = lambda end: lib.arc("DCKGEN2C2_1", "DCK2", "CLK", "combinational", "rise", SLEW_IN,
                              N_GROUP * lib.cap("TBFF2_1", "DCK2", "rise", end))[0]
    lat2 = tap("greatest")
    hold = lib.lookup(_kids(lib.timing("TBFF2_1", "D", "DCK2", "hold_rising"), "rise_constraint")[0])
    got = _reports(hold_sta(tmp_path))
    assert len(got) == 1 and got[0][0] == "rise", got
    assert got[0][1] == pytest.approx(a - lat2 - hold, abs=2e-3)
    assert a - tap("least") - OLD_HOLD_RISE > 0, "the path must pass the model before the group's hold"
    assert got[0][1] < 0, f"OpenSTA passes a path {a - lat2:.3f} ns after DCK2 (Liberty hold {hold:.3f} ns)"


@pytest.mark.slow
def test_short_path_is_captured_one_cycle_early_on_the_extracted_cells(tmp_path):
    """The same arrival on the extracted cells (prawl/timber's group bench, not the
    characteriser's deck): DCKGEN2C2_1 driving the group, TBFF2_1 at the last select level.
    Rising data arriving hold_arrival() after the edge is taken by that edge (one cycle
    early); the control, 0.2 ns later, is left for the next edge."""
    from prawl.char.bench import netlist
    from prawl.timber import scenarios as sc
    from prawl.timber.params import variants
    from prawl.timber.rules import observe
    from prawl.timber.runner import run_all
    from prawl.timber.sweep import Job
    var = variants(True)["TBFF2-C2"]
    a, ontime = hold_arrival(), sc.ONTIME
    job = Job("sta_hold", "sweep", var.name, "tt", {"level": max(var.levels), "lateness": [ontime, a, ontime, a + 0.2]},
              override={c: str(netlist(c)) for c in (var.element, var.generator)}, extracted=True)
    deck, plan = job.build()
    seen = observe(run_all([(deck, tmp_path, job.name)], 1)[0], plan)
    n = sc.WARMUP                                     # on-time falling data, then the short path
    values = [c.value for c in plan.cycles]
    assert values[n:n + 4] == [0, 1, 0, 1]            # the short path and the control carry rising D
    assert [s.q for s in seen[n:n + 4]] == [0, 1, 0, 0], \
        "want: on-time 0; the short path's 1 taken at its own edge; on-time 0; the control's 1 not taken"
