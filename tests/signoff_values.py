"""SPEC.md "Sign-off values" read from the spec itself (never retyped), and the comparisons of
the flow's tables, the constraints OpenSTA held, the OpenRCX rules and Liberty of each corner,
and the Liberty limits with it.  Each comparison returns a list of problems (empty: agrees)."""
import json
import re
from pathlib import Path

SECTION = "## Sign-off values"
# phrase of the spec's list -> the value names it gives (each phrase must occur exactly once)
PHRASES = {
    r"clock period ([\d.]+) ns": ("period",),
    r"([\d.]+) % duty": ("duty_pct",),
    r"clock uncertainty ([\d.]+) ns setup, ([\d.]+) ns hold": ("uncertainty_setup", "uncertainty_hold"),
    r"input and output delay ([\d.]+) % of the period": ("io_pct",),
    r"input transition ([\d.]+) ns": ("input_transition",),
    r"output load ([\d.]+) fF": ("output_load_ff",),
    r"derates on cell and net delays: early ([\d.]+), late ([\d.]+)": ("derate_early", "derate_late"),
    r"set_max_transition ([\d.]+)`? ns": ("max_transition",),
    r"delay thresholds ([\d.]+) %, slew thresholds ([\d.]+)-([\d.]+) %": ("delay_pct", "slew_low_pct", "slew_high_pct"),
}


def spec(path: Path) -> dict:
    """{"corners": {name: {models, vdd, temp, liberty, rcx}}, "values": {...}} from SPEC.md."""
    text = Path(path).read_text()
    if SECTION not in text:
        raise ValueError(f"{path}: no section '{SECTION}'")
    sec = text.split(SECTION, 1)[1].split("\n## ", 1)[0]
    corners = {}
    for line in sec.splitlines():
        cells = [c.strip().strip("`") for c in line.strip().strip("|").split("|")]
        if not line.startswith("|") or cells[0] in ("corner", "") or set(cells[0]) <= set("-"):
            continue
        if len(cells) != 6:
            raise ValueError(f"{path}: sign-off table row has {len(cells)} cells: {line}")
        name = cells[0].split()[0]
        corners[name] = {"models": cells[1], "vdd": _num(cells[2], "V", path), "temp": _num(cells[3], "C", path),
                         "liberty": cells[4], "rcx": cells[5]}
    if not {"ss", "tt", "ff"} <= set(corners):
        raise ValueError(f"{path}: the sign-off table lacks corners {sorted({'ss', 'tt', 'ff'} - set(corners))}")
    values = {}
    flat = " ".join(sec.split())
    for phrase, names in PHRASES.items():
        found = re.findall(phrase, flat)
        if len(found) != 1:
            raise ValueError(f"{path}: '{phrase}' found {len(found)} times in '{SECTION}'")
        got = found[0] if isinstance(found[0], tuple) else (found[0],)
        values.update({n: float(v) for n, v in zip(names, got)})
    return {"corners": corners, "values": values}


def _num(cell: str, unit: str, path) -> float:
    m = re.fullmatch(rf"(-?[\d.]+) ?{unit}", cell)
    if not m:
        raise ValueError(f"{path}: '{cell}' is not a number in {unit}")
    return float(m.group(1))


def _near(a, b) -> bool:
    return abs(a - b) <= 1e-9 * max(1.0, abs(b))


def tables(s: dict, corners: dict, signoff: dict) -> list[str]:
    """template/corners.toml and template/signoff.toml against the spec."""
    bad = []
    for c, want in s["corners"].items():
        have = corners.get(c)
        if have is None:
            bad.append(f"corners.toml: no corner {c}")
            continue
        for key, got in (("models", have.get("lib")), ("vdd", have.get("vdd")), ("temp", have.get("temp")),
                         ("liberty", f"{have.get('name')}.lib"),
                         ("rcx", have.get("rcx"))):
            ok = _near(got, want[key]) if isinstance(want[key], float) and isinstance(got, (int, float)) \
                else got == want[key]
            if not ok:
                bad.append(f"corners.toml [{c}] {key}: {got}, SPEC.md {want[key]}")
    v = s["values"]
    pairs = {"period": signoff["clock"]["period_ns"], "duty_pct": 100 * signoff["clock"]["duty"],
             "uncertainty_setup": signoff["clock"]["uncertainty_setup_ns"],
             "uncertainty_hold": signoff["clock"]["uncertainty_hold_ns"],
             "io_pct": 100 * signoff["io"]["delay_fraction"],
             "input_transition": signoff["io"]["input_transition_ns"],
             "output_load_ff": signoff["io"]["output_load_ff"],
             "derate_early": signoff["derate"]["early"], "derate_late": signoff["derate"]["late"],
             "max_transition": signoff["limits"]["max_transition_ns"]}
    bad += [f"signoff.toml {k}: {got}, SPEC.md {v[k]}" for k, got in pairs.items() if not _near(got, v[k])]
    return bad


def used(s: dict, reports: Path) -> list[str]:
    """What OpenSTA held (reports/sta_constraints.sdc, written by sta.tcl), the OpenRCX rules
    (reports/rcx.json, finish.tcl) and the Liberty (reports/sta.json) of each corner in a block
    run, against the spec."""
    reports = Path(reports)
    bad = []
    sdc = _read(reports / "sta_constraints.sdc")
    v = s["values"]
    m = re.findall(r"^create_clock .*-period ([\d.]+)(?: -waveform \{([\d.]+) ([\d.]+)\})?", sdc, re.M)
    if len(m) != 1:
        return bad + [f"{reports / 'sta_constraints.sdc'}: {len(m)} clocks, one expected"]
    period = float(m[0][0])
    duty = 50.0 if not m[0][1] else 100 * (float(m[0][2]) - float(m[0][1])) / period
    checks = [("clock period", [period], v["period"]), ("duty %", [duty], v["duty_pct"]),
              ("setup uncertainty", _all(sdc, r"set_clock_uncertainty -setup ([\d.]+)"), v["uncertainty_setup"]),
              ("hold uncertainty", _all(sdc, r"set_clock_uncertainty -hold ([\d.]+)"), v["uncertainty_hold"]),
              ("input delay", _all(sdc, r"set_input_delay ([\d.]+)"), v["io_pct"] / 100 * v["period"]),
              ("output delay", _all(sdc, r"set_output_delay ([\d.]+)"), v["io_pct"] / 100 * v["period"]),
              ("input transition", _all(sdc, r"set_input_transition ([\d.]+)"), v["input_transition"]),
              ("output load pF", _all(sdc, r"set_load -pin_load ([\d.]+)"), v["output_load_ff"] / 1000),
              ("early derate", _all(sdc, r"set_timing_derate -early(?: -\w+)* ([\d.]+)"), v["derate_early"]),
              ("late derate", _all(sdc, r"set_timing_derate -late(?: -\w+)* ([\d.]+)"), v["derate_late"]),
              ("max transition", _all(sdc, r"set_max_transition ([\d.]+) \[current_design\]"), v["max_transition"])]
    for what, got, want in checks:
        if not got:
            bad.append(f"sta_constraints.sdc: no {what}")
        bad += [f"sta_constraints.sdc: {what} {g}, SPEC.md {want}" for g in sorted(set(got))
                if abs(g - want) > 5e-5]
    rcx = json.loads(_read(reports / "rcx.json"))
    lib = json.loads(_read(reports / "sta.json")).get("corners_liberty", {})
    for c in ("ss", "tt", "ff"):
        want = s["corners"][c]
        if rcx.get(c) != f"ihp-sg13g2.{want['rcx']}.magic.rules":
            bad.append(f"rcx.json: corner {c} extracted with {rcx.get(c)}, SPEC.md {want['rcx']}")
        if lib.get(c) != want["liberty"]:
            bad.append(f"sta.json: corner {c} read {lib.get(c)}, SPEC.md {want['liberty']}")
    return bad


def liberty_limits(s: dict, lib_text: str, slews: list[float]) -> list[str]:
    """A Liberty's thresholds and default_max_transition against the spec and the
    characterised slew range (template/char.toml slews)."""
    v = s["values"]
    want = {"default_max_transition": max(slews)}
    want.update({f"{k}_threshold_pct_{e}": v["delay_pct"] for k in ("input", "output") for e in ("rise", "fall")})
    want.update({f"slew_lower_threshold_pct_{e}": v["slew_low_pct"] for e in ("rise", "fall")})
    want.update({f"slew_upper_threshold_pct_{e}": v["slew_high_pct"] for e in ("rise", "fall")})
    bad = []
    for key, w in want.items():
        got = re.findall(rf"^\s*{key}\s*:\s*([-\d.]+)\s*;", lib_text, re.M)
        if len(got) != 1:
            bad.append(f"{key}: {len(got)} entries")
        elif not _near(float(got[0]), w):
            bad.append(f"{key}: {got[0]}, wanted {w}")
    return bad


def _all(text: str, pattern: str) -> list[float]:
    return [float(x) for x in re.findall(rf"^{pattern}", text, re.M)]


def _read(path: Path) -> str:
    try:
        return Path(path).read_text()
    except FileNotFoundError:
        raise FileNotFoundError(f"{path}: missing (the block run writes it)")
