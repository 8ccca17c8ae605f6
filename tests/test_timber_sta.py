"""Issue 5 item 3: OpenSTA times a pipeline with a TIMBER flip-flop as the Liberty model says
(tests/cases/timber_sta: r1 DFFR_1 -> 12 BUF_2 -> r2 TBFF2_1 (taps from DCKGEN2C2_1) -> 4 BUF_2
-> r3 DFFR_1), and every slack equals a hand computation from the committed Liberty tables
(bilinear NLDM lookups along the path, no parasitics):
  setup at r2: T + (CLK->DCK1 of the generator) - setup(D vs DCK1) - arrival at D
  hold at r2:  arrival at D - (CLK->DCK2 of the generator) - hold(D vs DCK2)       (c inside)
  r2 -> r3:    launched at DCK1 (borrowed data) -> T + 0 - setup(r3) - arrival at r3/D
The period is chosen so that r1 -> r2 takes longer than T: a plain flip-flop would fail there.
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
    # clock: ideal input edge, generator taps loaded by the element's pins
    lat1, _ = lib.arc("DCKGEN2C2_1", "DCK1", "CLK", "combinational", "rise", SLEW_IN,
                      lib.cap("TBFF2_1", "DCK1", "rise"))
    lat2, _ = lib.arc("DCKGEN2C2_1", "DCK2", "CLK", "combinational", "rise", SLEW_IN,
                      lib.cap("TBFF2_1", "DCK2", "rise"))
    # r1 -> 12 x BUF_2 -> r2/D
    t, s = lib.arc("DFFR_1", "Q", "CLK", "rising_edge", edge, SLEW_IN, lib.cap("BUF_2", "A", edge))
    for i in range(NA):
        load = lib.cap("BUF_2" if i < NA - 1 else "TBFF2_1", "A" if i < NA - 1 else "D", edge)
        d, s = lib.arc("BUF_2", "X", "A", "combinational", edge, s, load)
        t += d
    d_tb = lib.timing("TBFF2_1", "D", "DCK1", "setup_rising")
    setup = lib.lookup(_kids(d_tb, f"{edge}_constraint")[0])
    h_tb = lib.timing("TBFF2_1", "D", "DCK2", "hold_rising")
    hold = lib.lookup(_kids(h_tb, f"{edge}_constraint")[0])
    out = {"r2_setup": period + lat1 - setup - t, "r2_hold": t - lat2 - hold, "arrival_r2": t,
           "lat1": lat1, "lat2": lat2}
    # r2 launched at DCK1 (borrowed data) -> 4 x BUF_2 -> r3/D
    dck1_slew = lib.arc("DCKGEN2C2_1", "DCK1", "CLK", "combinational", "rise", SLEW_IN,
                        lib.cap("TBFF2_1", "DCK1", "rise"))[1]
    qload = lib.cap("BUF_2", "A", edge)
    t3, s = lib.arc("TBFF2_1", "Q", "DCK1", "rising_edge", edge, dck1_slew, qload)
    t3 += lat1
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


def sta(period: float, tmp_path: Path) -> str:
    tcl = tmp_path / "pipe.tcl"
    tcl.write_text(f"""read_liberty {LIB}
read_verilog {CASE / 'pipe.v'}
link_design timber_pipe
source {CASE / 'pipe.sdc'}
report_checks -path_delay max -to r2/D -digits 5
report_checks -path_delay min -to r2/D -digits 5
report_checks -path_delay max -from r2/DCK1 -to r3/D -digits 5
""")
    p = subprocess.run(["sta", "-no_init", "-exit", str(tcl)], capture_output=True, text=True,
                       env={**os.environ, "PERIOD": str(period)}, timeout=300)
    assert p.returncode == 0, p.stdout + p.stderr
    return p.stdout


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
