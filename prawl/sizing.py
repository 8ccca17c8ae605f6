"""Transistor sizing of the Release 1 plain cells by simulation, and a check of their CDL.

Run `python -m prawl.sizing` (add `--draft` to also write the CDL the sizing implies to
build/sizing/cdl/ for comparison).  Writes reports/sizing.md.

Steps (all ngspice, kit models, corners from template/corners.toml):
 1. beta = Wp/Wn of an inverter in a FO4 chain: min average delay (logic) and equal rise/fall
    (clock) at tt, checked at ss.
 2. L above the minimum: FO4 delay and off-state leakage at tt and ss (125 C).
 3. Series stacks: the width factor k of a 2-high NMOS / PMOS stack that gives the same worst-case
    edge as the reference inverter driving the same FO4 load.
 4. INV_1 absolute size: the largest unit whose _1 gates keep every stacked device in one finger
    (one gate column per input), so the unit costs no extra cell width.
 5. Buffers and two-stage cells: first-stage / inner-stage size swept, with the input slew coming
    from a real INV_1 so input capacitance is paid for.
 6. The committed CDL (cells/<NAME>/<NAME>.cdl) must equal the sizes chosen here, and every cell is
    simulated from that file: all input vectors at tt and ss, arc delays, input cap, leakage.
Any mismatch or wrong logic level makes the run fail (exit 1) after writing the report.
"""
import argparse
import itertools
import math
import re
import sys
import time
from dataclasses import dataclass, field
from pathlib import Path

from . import BUILD, ROOT
from .spice import cdl_to_spice, corner_header, corners, run_many

LN, LP = 0.45, 0.40            # minimum L of sg13_hv_nmos / sg13_hv_pmos (um)
NMAX, PMAX, WMIN = 1.30, 2.14, 0.35   # finger width limits of the row template (um)
PITCH = 0.96                   # um of cell width per gate column
ROW_H = 7.56                   # um
PROCS = 3
WORK = BUILD / "sizing"
CORNERS = ("tt", "ss")


def _vdd(corner):
    return corners()[corner]["vdd"]


def r2(x):
    """Round a width to the 0.01 um grid used in the CDL."""
    return round(x + 1e-9, 2)


# ---------------------------------------------------------------------------------- netlists
@dataclass
class Dev:
    name: str
    d: str
    g: str
    s: str
    kind: str        # "n" / "p"
    w: float         # total width, um
    l: float = 0.0

    def __post_init__(self):
        if not self.l:
            self.l = LN if self.kind == "n" else LP


@dataclass
class Cell:
    name: str
    outs: list
    ins: list
    func: object            # dict(in->0/1) -> dict(out->0/1), or None
    devs: list
    doc: str = ""
    drive: int = 1          # FO4 load = 4 * drive * INV_1
    kind: str = "comb"      # comb / tie / none
    notes: dict = field(default_factory=dict)

    def fingers(self):
        """Devices split into equal parallel fingers; the devices on one gate net get the same count
        (so N and P fingers pair up in gate columns) unless that would go below the minimum width."""
        nf = {}
        for d in self.devs:
            lim = NMAX if d.kind == "n" else PMAX
            nf[d.g] = max(nf.get(d.g, 1), math.ceil(d.w / lim - 1e-9))
        out = []
        for d in self.devs:
            lim = NMAX if d.kind == "n" else PMAX
            n = max(math.ceil(d.w / lim - 1e-9), min(nf[d.g], math.floor(d.w / WMIN + 1e-9)))
            wf = r2(d.w / n)
            if wf < WMIN - 1e-9:
                raise ValueError(f"{self.name} {d.name}: finger {wf} below {WMIN}")
            for i in range(n):
                nm = d.name if n == 1 else f"{d.name}_{i}"
                out.append(Dev(nm, d.d, d.g, d.s, d.kind, wf, d.l))
        return out

    def columns(self):
        f = self.fingers()
        if not f:
            return 0
        return max(sum(d.kind == "n" for d in f), sum(d.kind == "p" for d in f))

    def width(self):
        return PITCH * (self.columns() + 1)

    def cdl(self):
        pins = self.outs + self.ins + ["VDD", "VSS"]
        info = " ".join([f"{p}:I" for p in self.ins] + [f"{p}:O" for p in self.outs]
                        + ["VDD:B", "VSS:B"])
        lines = [f"* PRAWL {self.name}: {self.doc}",
                 "* Sizes chosen by simulation: python -m prawl.sizing (reports/sizing.md).",
                 f".SUBCKT {self.name} {' '.join(pins)}", f"*.PININFO {info}"]
        for d in self.fingers():
            model, b = ("sg13_hv_nmos", "VSS") if d.kind == "n" else ("sg13_hv_pmos", "VDD")
            lines.append(f"{d.name} {d.d} {d.g} {d.s} {b} {model} W={d.w:.2f}u L={d.l:.2f}u ng=1 m=1")
        lines.append(".ENDS")
        return "\n".join(lines) + "\n"


def inv_devs(tag, a, y, wn, wp, ln=LN, lp=LP):
    return [Dev(f"MN{tag}", y, a, "VSS", "n", wn, ln), Dev(f"MP{tag}", y, a, "VDD", "p", wp, lp)]


# ------------------------------------------------------------------------ cell constructors
def c_inv(name, wn, wp, ln=LN, lp=LP, drive=1):
    return Cell(name, ["Y"], ["A"], lambda v: {"Y": 1 - v["A"]},
                inv_devs(1, "A", "Y", wn, wp, ln, lp), "inverter", drive)


def c_nand2(name, wn, wp, kn, kqp=1.0):
    devs = [Dev("MN1", "Y", "A", "n1", "n", r2(kn * wn)), Dev("MN2", "n1", "B", "VSS", "n", r2(kn * wn)),
            Dev("MP1", "Y", "A", "VDD", "p", r2(kqp * wp)), Dev("MP2", "Y", "B", "VDD", "p", r2(kqp * wp))]
    return Cell(name, ["Y"], ["A", "B"], lambda v: {"Y": 1 - (v["A"] & v["B"])}, devs, "2-input NAND")


def c_nor2(name, wn, wp, kp, kqn=1.0):
    devs = [Dev("MN1", "Y", "A", "VSS", "n", r2(kqn * wn)), Dev("MN2", "Y", "B", "VSS", "n", r2(kqn * wn)),
            Dev("MP1", "Y", "A", "p1", "p", r2(kp * wp)), Dev("MP2", "p1", "B", "VDD", "p", r2(kp * wp))]
    return Cell(name, ["Y"], ["A", "B"], lambda v: {"Y": 1 - (v["A"] | v["B"])}, devs, "2-input NOR")


def aoi21_devs(y, a1, a2, b1, wn, wp, kn, kp, kqn=1.0, sfx=""):
    return [Dev(f"MN1{sfx}", y, a1, f"n1{sfx}", "n", r2(kn * wn)),
            Dev(f"MN2{sfx}", f"n1{sfx}", a2, "VSS", "n", r2(kn * wn)),
            Dev(f"MN3{sfx}", y, b1, "VSS", "n", r2(kqn * wn)),
            Dev(f"MP1{sfx}", f"p1{sfx}", a1, "VDD", "p", r2(kp * wp)),
            Dev(f"MP2{sfx}", f"p1{sfx}", a2, "VDD", "p", r2(kp * wp)),
            Dev(f"MP3{sfx}", y, b1, f"p1{sfx}", "p", r2(kp * wp))]


def c_aoi21(name, wn, wp, kn, kp, kqn=1.0):
    return Cell(name, ["Y"], ["A1", "A2", "B1"],
                lambda v: {"Y": 1 - ((v["A1"] & v["A2"]) | v["B1"])},
                aoi21_devs("Y", "A1", "A2", "B1", wn, wp, kn, kp, kqn), "AND-OR-invert, Y = !(A1&A2 | B1)")


def c_oai21(name, wn, wp, kn, kp, kqp=1.0):
    devs = [Dev("MP1", "Y", "A1", "p1", "p", r2(kp * wp)), Dev("MP2", "p1", "A2", "VDD", "p", r2(kp * wp)),
            Dev("MP3", "Y", "B1", "VDD", "p", r2(kqp * wp)),
            Dev("MN1", "Y", "A1", "n1", "n", r2(kn * wn)), Dev("MN2", "Y", "A2", "n1", "n", r2(kn * wn)),
            Dev("MN3", "n1", "B1", "VSS", "n", r2(kn * wn))]
    return Cell(name, ["Y"], ["A1", "A2", "B1"],
                lambda v: {"Y": 1 - ((v["A1"] | v["A2"]) & v["B1"])}, devs,
                "OR-AND-invert, Y = !((A1|A2) & B1)")


def c_buf(name, wn1, wp1, s1, s2, beta=None, drive=2, doc="buffer"):
    """Two inverters: first stage s1 x unit, output stage s2 x unit (beta overrides Wp/Wn)."""
    wpa = r2(max(WMIN, s1 * (beta * wn1 if beta else wp1)))
    wpb = r2(s2 * (beta * wn1 if beta else wp1))
    devs = inv_devs(1, "A", "XB", r2(max(WMIN, s1 * wn1)), wpa) + inv_devs(2, "XB", "X", r2(s2 * wn1), wpb)
    return Cell(name, ["X"], ["A"], lambda v: {"X": v["A"]}, devs, doc, drive)


def c_mux2(name, wn, wp, kn, kp, s):
    """S inverter and AOI22 (scale s), then an INV_1 output stage: X = S ? A1 : A0."""
    wsn, wsp = r2(max(WMIN, s * wn)), r2(max(WMIN, s * wp))
    a, b = r2(max(WMIN, s * kn * wn)), r2(max(WMIN, s * kp * wp))
    devs = inv_devs(1, "S", "SN", wsn, wsp) + [
        Dev("MN2", "XB", "A0", "n1", "n", a), Dev("MN3", "n1", "SN", "VSS", "n", a),
        Dev("MN4", "XB", "A1", "n2", "n", a), Dev("MN5", "n2", "S", "VSS", "n", a),
        Dev("MP2", "p1", "A0", "VDD", "p", b), Dev("MP3", "p1", "SN", "VDD", "p", b),
        Dev("MP4", "XB", "A1", "p1", "p", b), Dev("MP5", "XB", "S", "p1", "p", b),
    ] + inv_devs(6, "XB", "X", wn, wp)
    return Cell(name, ["X"], ["A0", "A1", "S"],
                lambda v: {"X": v["A1"] if v["S"] else v["A0"]}, devs,
                "2:1 multiplexer, X = S ? A1 : A0 (AOI22 + output inverter)")


def c_xor2(name, wn, wp, kn, kp, s, kqn=1.0):
    """NOR2 (scale s) into the B1 input of a unit AOI21: X = !(A&B | !(A|B)) = A ^ B."""
    nwn, nwp = r2(max(WMIN, s * wn)), r2(max(WMIN, s * kp * wp))
    devs = [Dev("MN4", "NR", "A", "VSS", "n", nwn), Dev("MN5", "NR", "B", "VSS", "n", nwn),
            Dev("MP4", "NR", "A", "p2", "p", nwp), Dev("MP5", "p2", "B", "VDD", "p", nwp)]
    devs += aoi21_devs("X", "A", "B", "NR", wn, wp, kn, kp, kqn)
    return Cell(name, ["X"], ["A", "B"], lambda v: {"X": v["A"] ^ v["B"]}, devs,
                "exclusive OR (NOR2 into AOI21)")


def c_tiehi(wo_n, wo_p):
    devs = [Dev("MN1", "NL", "NL", "VSS", "n", WMIN), Dev("MN2", "NL", "L_HI", "VSS", "n", WMIN),
            Dev("MP1", "L_HI", "NL", "VDD", "p", wo_p)]
    return Cell("TIEHI", ["L_HI"], [], lambda v: {"L_HI": 1}, devs,
                "tie high: diode-connected MN1 pulls NL low, MP1 drives L_HI, MN2 holds NL from L_HI; "
                "no gate on a rail", kind="tie")


def c_tielo(wo_n, wo_p):
    devs = [Dev("MP1", "NH", "NH", "VDD", "p", WMIN), Dev("MP2", "NH", "L_LO", "VDD", "p", WMIN),
            Dev("MN1", "L_LO", "NH", "VSS", "n", wo_n)]
    return Cell("TIELO", ["L_LO"], [], lambda v: {"L_LO": 0}, devs,
                "tie low: diode-connected MP1 pulls NH high, MN1 drives L_LO, MP2 holds NH from L_LO; "
                "no gate on a rail", kind="tie")


def c_empty(name, doc):
    return Cell(name, [], [], None, [], doc, kind="none")


# ----------------------------------------------------------------------------------- benches
def sub_text(cell):
    return cdl_to_spice(cell.cdl())


def _pinorder(cell):
    return cell.outs + cell.ins + ["VDD", "VSS"]


def _inst(cell, name, nets):
    return f"X{name} " + " ".join(nets[p] for p in _pinorder(cell)) + f" {cell.name}"


def arcs_of(cell):
    """(pin, vector-of-others, out, out_rises_when_pin_rises) for every sensitising vector."""
    arcs = []
    for pin in cell.ins:
        others = [p for p in cell.ins if p != pin]
        for bits in itertools.product((0, 1), repeat=len(others)):
            v = dict(zip(others, bits))
            for o in cell.outs:
                lo, hi = cell.func({**v, pin: 0})[o], cell.func({**v, pin: 1})[o]
                if lo != hi:
                    arcs.append((pin, v, o, hi == 1))
    return arcs


def arc_deck(cell, ref, corner, load_m=None, worst_only=False, shaper=None):
    """Every arc of `cell`: ideal pulse -> shaper `ref` inverter -> pin; output loaded by
    load_m x `ref`.  Measures pin->out delays (dr*, df*), source->out delay including the shaper
    (tr*, tf*: pays for input cap), output slews 10-90 (sr*, sf*), and input cap per pin (cin_*)."""
    vdd = _vdd(corner)
    load_m = load_m or 4 * cell.drive
    shaper = shaper or ref
    subs = {c.name: sub_text(c) for c in (cell, ref, shaper)}
    L = [corner_header(corner)] + list(subs.values())
    L += [f"VDD VDD 0 {vdd}", f"VSRC src 0 PULSE({vdd} 0 1n 100p 100p 3n 8n)"]
    meas = []
    for i, (pin, v, o, rises) in enumerate(arcs_of(cell)):
        nets = {"VDD": "VDD", "VSS": "0", pin: f"in{i}"}
        for p, b in v.items():
            nets[p] = "VDD" if b else "0"
        for oo in cell.outs:
            nets[oo] = f"o{i}_{oo}"
        L.append(_inst(shaper, f"SH{i}", {"Y": f"in{i}", "A": "src", "VDD": "VDD", "VSS": "0"}))
        L.append(_inst(cell, f"D{i}", nets))
        L.append(f"XL{i} lo{i} o{i}_{o} VDD 0 {ref.name} m={load_m}")
        out = f"v(o{i}_{o})"
        e1, e2 = ("rise", "fall") if rises else ("fall", "rise")
        h = vdd / 2
        meas += [
            f".meas tran dr{i} trig v(in{i}) val={h} rise=1 targ {out} val={h} {e1}=1",
            f".meas tran df{i} trig v(in{i}) val={h} fall=1 targ {out} val={h} {e2}=1",
            f".meas tran tr{i} trig v(src) val={h} fall=1 targ {out} val={h} {e1}=1",
            f".meas tran tf{i} trig v(src) val={h} rise=1 targ {out} val={h} {e2}=1",
            f".meas tran sr{i} trig {out} val={0.1*vdd} rise=1 targ {out} val={0.9*vdd} rise=1",
            f".meas tran sf{i} trig {out} val={0.9*vdd} fall=1 targ {out} val={0.1*vdd} fall=1",
        ]
    if not worst_only:
        # input capacitance: 200 ps ideal ramp on each pin (first sensitising vector), charge / VDD
        seen = set()
        for i, (pin, v, o, rises) in enumerate(arcs_of(cell)):
            if pin in seen:
                continue
            seen.add(pin)
            nets = {"VDD": "VDD", "VSS": "0", pin: f"ci{i}"}
            for p, b in v.items():
                nets[p] = "VDD" if b else "0"
            for oo in cell.outs:
                nets[oo] = f"co{i}_{oo}"
            L.append(f"VC{i} ci{i} 0 PWL(0 0 1n 0 1.2n {vdd})")
            L.append(_inst(cell, f"C{i}", nets))
            L.append(f"XCL{i} clo{i} co{i}_{o} VDD 0 {ref.name} m={load_m}")
            meas.append(f".meas tran q_{pin} integ i(VC{i}) from=0.9n to=3.5n")
    L += [".tran 10p 8n"] + meas + [".end"]
    return "\n".join(L) + "\n"


def summarize_arcs(cell, res, corner):
    """Worst rise/fall pin delays, worst source delays, slews, input caps (fF)."""
    arcs = arcs_of(cell)
    out = {"corner": corner}
    rise, fall, trise, tfall, sr, sf = [], [], [], [], [], []
    for i, (pin, v, o, rises) in enumerate(arcs):
        # output rise happens on the pin edge that makes it rise
        (rise if rises else fall).append(res[f"dr{i}"])
        (fall if rises else rise).append(res[f"df{i}"])
        (trise if rises else tfall).append(res[f"tr{i}"])
        (tfall if rises else trise).append(res[f"tf{i}"])
        sr.append(res[f"sr{i}"])
        sf.append(res[f"sf{i}"])
    out.update(tplh=max(rise) * 1e12, tphl=max(fall) * 1e12,
               tslh=max(trise) * 1e12, tshl=max(tfall) * 1e12,
               slew_r=max(sr) * 1e12, slew_f=max(sf) * 1e12)
    vdd = _vdd(corner)
    out["cin"] = {k[2:].upper(): -v / vdd * 1e15 for k, v in res.items() if k.startswith("q_")}
    return out


def fo4_chain_deck(beta, corner, ln=LN, lp=LP, wn=1.0):
    """Inverter chain with fanout 4 per stage; stage 3 (n2->n3) is measured."""
    vdd = _vdd(corner)
    inv = c_inv("CH", wn, beta * wn, ln, lp)
    L = [corner_header(corner), sub_text(inv), f"VDD VDD 0 {vdd}",
         f"VIN in 0 PULSE(0 {vdd} 1n 100p 100p 3n 8n)"]
    prev = "in"
    for k in range(6):
        L.append(f"X{k} n{k} {prev} VDD 0 CH m={4**k}")
        prev = f"n{k}"
    h = vdd / 2
    # n2 falls on the first input rise (stage n1 rises); n3 rises then
    L += [".tran 10p 8n",
          f".meas tran tplh trig v(n2) val={h} fall=1 targ v(n3) val={h} rise=1",
          f".meas tran tphl trig v(n2) val={h} rise=1 targ v(n3) val={h} fall=1", ".end"]
    return "\n".join(L) + "\n"


def dc_deck(cell, corner):
    """One instance per input vector, each with its own supply: output levels and leakage."""
    vdd = _vdd(corner)
    L = [corner_header(corner), sub_text(cell), "VD dum 0 0"]
    meas = []
    vecs = list(itertools.product((0, 1), repeat=len(cell.ins)))
    for i, bits in enumerate(vecs):
        v = dict(zip(cell.ins, bits))
        nets = {"VDD": f"vdd{i}", "VSS": "0"}
        nets.update({p: (f"vdd{i}" if b else "0") for p, b in v.items()})
        nets.update({o: f"o{i}_{o}" for o in cell.outs})
        L += [f"VDD{i} vdd{i} 0 {vdd}", _inst(cell, f"D{i}", nets)]
        meas.append(f".meas dc leak{i} find i(VDD{i}) at=0.5")
        meas += [f".meas dc v{i}_{o} find v(o{i}_{o}) at=0.5" for o in cell.outs]
    L += [".dc VD 0 1 1"] + meas + [".end"]
    return "\n".join(L) + "\n", vecs


def tie_tran_deck(cell, corner, ramp, iload):
    """Power-up with a VDD ramp of `ramp` s and a DC load current on the tie output
    (sinking for TIEHI, sourcing for TIELO): the output level at the end."""
    vdd = _vdd(corner)
    o = cell.outs[0]
    isrc = f"IL o 0 {iload}" if o == "L_HI" else f"IL VDD o {iload}"
    L = [corner_header(corner), sub_text(cell), f"VDD VDD 0 PWL(0 0 {ramp} {vdd})",
         _inst(cell, "D", {o: "o", "VDD": "VDD", "VSS": "0"}), isrc,
         f".tran {ramp/200} {ramp*3}", f".meas tran vo find v(o) at={ramp*2.9}", ".end"]
    return "\n".join(L) + "\n"


# ----------------------------------------------------------------------------------- helpers
def interp_cross(xs, ys, target):
    """x where y(x) first crosses target (linear), or None."""
    for (x0, y0), (x1, y1) in zip(zip(xs, ys), zip(xs[1:], ys[1:])):
        if (y0 - target) * (y1 - target) <= 0 and y0 != y1:
            return x0 + (target - y0) * (x1 - x0) / (y1 - y0)
    return None


def jobs_run(decks):
    """decks: list of (tag, deck) -> {tag: results}."""
    jobs = [(d, WORK / re.sub(r"\W", "_", t), "b") for t, d in decks]
    return dict(zip([t for t, _ in decks], run_many(jobs, PROCS)))


def parse_cdl(text):
    """-> (subckt line tokens, pininfo, set of device tuples) of a one-subckt CDL."""
    sub, info, devs = None, None, []
    for line in text.splitlines():
        s = line.strip()
        if s.upper().startswith(".SUBCKT"):
            if sub is not None:
                raise ValueError("more than one .SUBCKT")
            sub = s.split()[1:]
        elif s.upper().startswith("*.PININFO"):
            info = s.split()[1:]
        elif s[:1].upper() == "M":
            t = s.split()
            kv = dict(x.split("=") for x in t[6:])
            kv = {k.lower(): v for k, v in kv.items()}
            devs.append((t[0], t[1], t[2], t[3], t[4], t[5], kv["w"], kv["l"], kv["ng"], kv["m"]))
    return sub, info, sorted(devs)


# -------------------------------------------------------------------------------------- main
# --- the study's choices ------------------------------------------------------------------------
def slower(d: dict, *keys) -> float:
    """The greatest of d's values at keys (every value without keys): the worse edge or corner."""
    return max(d[k] for k in keys) if keys else max(d.values())


def smallest_within(values: dict, frac: float):
    """The least key whose value is within frac of the least value (frac 0: the first argmin)."""
    best = min(values.values())
    return min(k for k, v in values.items() if v <= (1 + frac) * best)


def stack_factor(per_corner: dict) -> float:
    """A stack's width factor: the worse (greater) corner's, rounded to the nearest 0.05."""
    return round(slower(per_corner) * 20) / 20


def unit_fit(kn: float, kp: float, beta: float) -> float:
    """The largest INV_1 Wn whose stacked NMOS (kn Wn) and PMOS (kp beta Wn) fit one finger."""
    return min(NMAX / kn, PMAX / (kp * beta))


def mismatch(tt: dict, ss: dict) -> tuple[float, float]:
    """(delay skew, slew mismatch) of a clock buffer: the worse of the two corners each."""
    return (slower({c: abs(d["tplh"] - d["tphl"]) for c, d in (("tt", tt), ("ss", ss))}),
            slower({c: abs(d["slew_r"] - d["slew_f"]) for c, d in (("tt", tt), ("ss", ss))}))


def clock_choice(ck: dict, frac: float):
    """Among configurations {key: (mismatch, delay)} within frac of the fastest, the least
    mismatch (then the faster)."""
    fastest = min(v[1] for v in ck.values())
    cand = {k: v for k, v in ck.items() if v[1] <= (1 + frac) * fastest}
    return min(cand, key=lambda k: (cand[k][0], cand[k][1]))


def main(argv=None):
    ap = argparse.ArgumentParser(prog="python -m prawl.sizing", description=__doc__.split("\n")[0])
    ap.add_argument("--draft", action="store_true",
                    help="also write the CDL implied by the sizing to build/sizing/cdl/")
    args = ap.parse_args(argv)
    t0 = time.time()
    WORK.mkdir(parents=True, exist_ok=True)
    R = []      # report lines
    fail = []

    # 1. beta sweep ----------------------------------------------------------------------
    betas = [1.0, 1.25, 1.5, 1.75, 2.0, 2.25, 2.5, 2.75, 3.0]
    res = jobs_run([(f"beta_{c}_{b}", fo4_chain_deck(b, c)) for c in CORNERS for b in betas])
    avg = {c: [(res[f"beta_{c}_{b}"]["tplh"] + res[f"beta_{c}_{b}"]["tphl"]) / 2e-12 for b in betas]
           for c in CORNERS}
    diff = {c: [(res[f"beta_{c}_{b}"]["tplh"] - res[f"beta_{c}_{b}"]["tphl"]) * 1e12 for b in betas]
            for c in CORNERS}
    i_opt = smallest_within(dict(enumerate(avg["tt"])), 0.0)
    beta_bal = interp_cross(betas, diff["tt"], 0.0)
    # logic beta: the smallest beta within 2 % of the minimum average delay (PMOS is the costly
    # device: stacks of two in NOR/AOI/OAI must fit in one 2.14 um finger)
    best = avg["tt"][i_opt]
    beta = smallest_within(dict(zip(betas, avg["tt"])), 0.02)
    R += ["## 1. Wp/Wn of the inverter (FO4 chain, stage 3 measured, Wn = 1.0 um, L min)", "",
          "| Wp/Wn | tt tpLH ps | tt tpHL ps | tt avg ps | ss tpLH ps | ss tpHL ps | ss avg ps |",
          "|---|---|---|---|---|---|---|"]
    for i, b in enumerate(betas):
        rt, rs = res[f"beta_tt_{b}"], res[f"beta_ss_{b}"]
        R.append(f"| {b:.2f} | {rt['tplh']*1e12:.1f} | {rt['tphl']*1e12:.1f} | {avg['tt'][i]:.1f} | "
                 f"{rs['tplh']*1e12:.1f} | {rs['tphl']*1e12:.1f} | {avg['ss'][i]:.1f} |")
    beta_bal_ss = interp_cross(betas, diff["ss"], 0.0)
    R += ["", f"Minimum average FO4 delay at tt: Wp/Wn = {betas[i_opt]:.2f} ({best:.1f} ps). "
          f"Chosen for logic: **Wp/Wn = {beta:.2f}**, the smallest ratio within 2 % of that minimum "
          f"({avg['tt'][betas.index(beta)]:.1f} ps): the optimum is flat and PMOS width is what the "
          "2-high PMOS stacks run out of first.",
          f"Equal tpLH = tpHL (clock buffer) at Wp/Wn = {beta_bal:.2f} at tt"
          + (f", {beta_bal_ss:.2f} at ss." if beta_bal_ss else "."), ""]

    # 2. L sweep -------------------------------------------------------------------------
    Ls = [(LN, LP), (0.50, 0.45), (0.60, 0.55), (0.80, 0.75), (1.00, 0.95)]
    dk = []
    for c in CORNERS:
        for ln, lp in Ls:
            dk.append((f"L_{c}_{ln}", fo4_chain_deck(beta, c, ln, lp)))
            dk.append((f"Ldc_{c}_{ln}", dc_deck(c_inv("INVL", 1.0, beta, ln, lp), c)[0]))
    res = jobs_run(dk)
    R += ["## 2. Gate length above the minimum (inverter Wn = 1.0 um, Wp = "
          f"{beta:.2f} um, FO4 chain; leakage = mean of both input states, one inverter)", "",
          "| Ln / Lp um | tt FO4 avg ps | ss FO4 avg ps | tt leak pA | ss 125 C leak pA |",
          "|---|---|---|---|---|"]
    for ln, lp in Ls:
        a = {c: (res[f"L_{c}_{ln}"]["tplh"] + res[f"L_{c}_{ln}"]["tphl"]) / 2e-12 for c in CORNERS}
        lk = {c: -(res[f"Ldc_{c}_{ln}"]["leak0"] + res[f"Ldc_{c}_{ln}"]["leak1"]) / 2e-12 for c in CORNERS}
        R.append(f"| {ln:.2f} / {lp:.2f} | {a['tt']:.1f} | {a['ss']:.1f} | {lk['tt']:.2f} | {lk['ss']:.1f} |")
    R += ["", "Longer gates only slow the cell (and widen it: gate pitch grows with L); the "
          "thick-oxide devices already leak only pA at ss 125 C, so **minimum L (0.45 / 0.40 um) "
          "is used everywhere**.", ""]

    # 3. stack and parallel factors -----------------------------------------------------
    # Drive = output resistance: delay difference between two loads (4 and 12 x the reference
    # inverter) per added load, so input slew and the cell's own capacitance drop out.
    ref = c_inv("REF", 1.0, beta)
    ks = [1.2, 1.4, 1.6, 1.8, 2.0, 2.2, 2.4]
    kqs = [0.8, 0.9, 1.0, 1.1, 1.2]
    LOADS = (4, 12)
    variants = {"nstack": lambda k: c_nand2("NANDK", 1.0, beta, k),
                "pstack": lambda k: c_nor2("NORK", 1.0, beta, k),
                "ppar": lambda k: c_nand2("NANDQ", 1.0, beta, 2.0, k),
                "npar": lambda k: c_nor2("NORQ", 1.0, beta, 2.5, k)}
    edge = {"nstack": "tphl", "pstack": "tplh", "ppar": "tplh", "npar": "tphl"}
    grid = {"nstack": ks, "pstack": ks, "ppar": kqs, "npar": kqs}
    dk = [(f"ref_{c}_{m}", arc_deck(ref, ref, c, m, True)) for c in CORNERS for m in LOADS]
    for v, mk in variants.items():
        dk += [(f"{v}_{c}_{k}_{m}", arc_deck(mk(k), ref, c, m, True))
               for c in CORNERS for k in grid[v] for m in LOADS]
    res = jobs_run(dk)

    def rdrive(cell, tag, c, e):
        a, b = (summarize_arcs(cell, res[f"{tag}_{m}"], c)[e] for m in LOADS)
        return (b - a) / (LOADS[1] - LOADS[0])       # ps per reference-inverter load

    rref = {c: {e: rdrive(ref, f"ref_{c}", c, e) for e in ("tphl", "tplh")} for c in CORNERS}
    rv = {v: {c: [rdrive(variants[v](k), f"{v}_{c}_{k}", c, edge[v]) for k in grid[v]]
              for c in CORNERS} for v in variants}
    kf = {v: {c: interp_cross(grid[v], rv[v][c], rref[c][edge[v]]) for c in CORNERS} for v in variants}
    for v in variants:
        if None in kf[v].values():
            raise SystemExit(f"{v}: factor outside the sweep {kf[v]}")
    kk = {v: stack_factor(kf[v]) for v in variants}
    kn, kp, kqp, kqn = kk["nstack"], kk["pstack"], kk["ppar"], kk["npar"]
    R += ["## 3. Series stacks and parallel devices: equal drive to the inverter", "",
          "Drive is measured as output resistance: the worst-arc delay difference between a load "
          f"of {LOADS[1]} and {LOADS[0]} reference inverters, per added inverter (ps/load), so "
          "input slew and the gate's own output capacitance cancel. Reference inverter Wn 1.0 / "
          f"Wp {beta:.2f}: fall {rref['tt']['tphl']:.2f}, rise {rref['tt']['tplh']:.2f} ps/load at tt; "
          f"{rref['ss']['tphl']:.2f} / {rref['ss']['tplh']:.2f} at ss.", "",
          "| k = W(device)/W(inverter device) | NAND2 stack fall tt / ss | NOR2 stack rise tt / ss |",
          "|---|---|---|"]
    for i, k in enumerate(ks):
        R.append(f"| {k:.1f} | {rv['nstack']['tt'][i]:.2f} / {rv['nstack']['ss'][i]:.2f} | "
                 f"{rv['pstack']['tt'][i]:.2f} / {rv['pstack']['ss'][i]:.2f} |")
    R += ["", "| k | NAND2 parallel PMOS rise tt / ss | NOR2 parallel NMOS fall tt / ss |", "|---|---|---|"]
    for i, k in enumerate(kqs):
        R.append(f"| {k:.1f} | {rv['ppar']['tt'][i]:.2f} / {rv['ppar']['ss'][i]:.2f} | "
                 f"{rv['npar']['tt'][i]:.2f} / {rv['npar']['ss'][i]:.2f} |")
    R += ["", "Equal resistance to the inverter at: "
          + "; ".join(f"{v} k = {kf[v]['tt']:.2f} (tt) / {kf[v]['ss']:.2f} (ss)" for v in variants)
          + ". Ideal series resistance would give 2 for a stack and 1 for a single device; velocity "
          "saturation makes a short device in a stack lose less than half its current, and the "
          "stack's inner node and the extra drains load the output. "
          f"Chosen (worse corner, rounded to the nearest 0.05): **NMOS stack kn = {kn:.2f}, PMOS "
          f"stack kp = {kp:.2f}, lone PMOS beside a stack kqp = {kqp:.2f}, lone NMOS kqn = {kqn:.2f}** "
          "(NAND2/OAI21 PMOS, NOR2/AOI21 NMOS; in AOI21/OAI21 the 2-high stacks use kn/kp).", ""]

    # 4. unit size -----------------------------------------------------------------------
    wn_fit = unit_fit(kn, kp, beta)
    Wn = math.floor(wn_fit * 20) / 20
    Wp = r2(beta * Wn)
    R += ["## 4. INV_1 unit size", "",
          "Within the finger limits every width is free in cell area (the row height is fixed and a "
          "gate column costs 0.96 um whatever its width), so the unit is the largest inverter whose "
          "_1 NAND/NOR/AOI/OAI keep each stacked device in one finger: "
          f"Wn <= min({NMAX}/kn, {PMAX}/(kp*Wp/Wn)) = {wn_fit:.3f} um, rounded down to 0.05: "
          f"**INV_1 Wn = {Wn:.2f} um, Wp = {Wp:.2f} um**; stacked NMOS {r2(kn*Wn):.2f} um, stacked "
          f"PMOS {r2(kp*Wp):.2f} um.", ""]
    inv1 = c_inv("INV_1", Wn, Wp)
    print(f"beta {beta} kn {kn} kp {kp} kqp {kqp} kqn {kqn} INV_1 {Wn}/{Wp}", flush=True)

    # 5. buffers, clock buffer, MUX2 / XOR2 inner stages --------------------------------
    s1s = [0.5, 0.75, 1.0, 1.5]
    cbetas = sorted({round(beta_bal + x, 2) for x in (-0.75, -0.5, -0.25, 0, 0.25)})
    inner = [0.5, 0.75, 1.0]
    dk = []
    for c in CORNERS:
        for s1 in s1s:
            dk.append((f"buf_{c}_{s1}", arc_deck(c_buf("BUFS", Wn, Wp, s1, 2), inv1, c, 8)))
        for cb in cbetas:
            for s1 in (1.0, 1.5, 2.0):
                dk.append((f"ck_{c}_{cb}_{s1}",
                           arc_deck(c_buf("CKS", Wn, Wp, s1, 4, beta=cb), inv1, c, 16,
                                    shaper=c_inv("CKSH", Wn, r2(beta_bal * Wn)))))
        for s in inner:
            dk.append((f"mux_{c}_{s}", arc_deck(c_mux2("MUXS", Wn, Wp, kn, kp, s), inv1, c, 4)))
            dk.append((f"xor_{c}_{s}", arc_deck(c_xor2("XORS", Wn, Wp, kn, kp, s, kqn), inv1, c, 4)))
    res = jobs_run(dk)

    def sm(cell, tag, c):
        return summarize_arcs(cell, res[tag], c)

    R += ["## 5. Two-stage cells", "",
          "Delays from the source through a real INV_1 (so input capacitance costs delay), worst "
          "arc, to an FO4 load of the cell's own drive.", "",
          "### BUF_2 first stage (output stage = INV_2, load 8 x INV_1)", "",
          "| first stage x INV_1 | tt tpLH | tt tpHL | ss tpLH | ss tpHL | Cin fF (tt) |", "|---|---|---|---|---|---|"]
    bw = {}
    for s1 in s1s:
        st, ss_ = (sm(c_buf("BUFS", Wn, Wp, s1, 2), f"buf_{c}_{s1}", c) for c in CORNERS)
        bw[s1] = slower(st, "tslh", "tshl")
        R.append(f"| {s1} | {st['tslh']:.1f} | {st['tshl']:.1f} | {ss_['tslh']:.1f} | {ss_['tshl']:.1f} "
                 f"| {st['cin']['A']:.2f} |")
    # smallest first stage within 3 % of the fastest (input cap is the load seen by the driver)
    s1_buf = smallest_within(bw, 0.03)
    R += ["", f"Chosen: first stage **{s1_buf} x INV_1** (smallest within 3 % of the fastest).", "",
          "### CLKBUF_4 (output stage 4 x unit Wn, load 16 x INV_1; both stages at the clock ratio)", "",
          "Input edges from a balanced inverter (unit Wn at the equal-delay ratio, as a clock "
          "tree would drive it). Pin-referenced tpLH / tpHL (the skew a clock tree sees), and "
          "source-referenced worst delay through the driver (pays for the input cap).", "",
          "| Wp/Wn | first stage | tt tpLH / tpHL | ss tpLH / tpHL | max skew ps | tt slew r/f | max slew mismatch | tt via driver | Cin fF |",
          "|---|---|---|---|---|---|---|---|---|"]
    ck = {}
    for cb in cbetas:
        for s1 in (1.0, 1.5, 2.0):
            st, ss_ = (sm(c_buf("CKS", Wn, Wp, s1, 4, beta=cb), f"ck_{c}_{cb}_{s1}", c) for c in CORNERS)
            skew, smis = mismatch(st, ss_)
            ck[(cb, s1)] = (slower({"skew": skew, "slew": smis}), slower(st, "tslh", "tshl"))
            R.append(f"| {cb:.2f} | {s1} | {st['tplh']:.1f} / {st['tphl']:.1f} | "
                     f"{ss_['tplh']:.1f} / {ss_['tphl']:.1f} | {skew:.1f} | "
                     f"{st['slew_r']:.0f} / {st['slew_f']:.0f} | {smis:.1f} | {ck[(cb, s1)][1]:.1f} | {st['cin']['A']:.2f} |")
    cb_ck, s1_ck = clock_choice(ck, 0.05)
    R += ["", f"Chosen: **Wp/Wn = {cb_ck:.2f}, first stage {s1_ck} x unit Wn** (least rise/fall "
          "mismatch, max of delay skew and 10-90 slew difference over tt and ss, among the "
          "configurations within 5 % of the fastest).", ""]
    pick = {}
    for nm, mk in (("mux", lambda s: c_mux2("MUXS", Wn, Wp, kn, kp, s)),
                   ("xor", lambda s: c_xor2("XORS", Wn, Wp, kn, kp, s, kqn))):
        R += [f"### {'MUX2_1 S-inverter and AOI22' if nm == 'mux' else 'XOR2_1 inner NOR2'} scale "
              "(load 4 x INV_1)", "",
              "| scale | tt worst ps | ss worst ps | max Cin fF (tt) | gate columns |", "|---|---|---|---|---|"]
        wv = {}
        for s in inner:
            st, ss_ = (sm(mk(s), f"{nm}_{c}_{s}", c) for c in CORNERS)
            wv[s] = slower(st, "tslh", "tshl")
            R.append(f"| {s} | {wv[s]:.1f} | {slower(ss_, 'tslh', 'tshl'):.1f} | "
                     f"{slower(st['cin']):.2f} | {mk(s).columns()} |")
        pick[nm] = smallest_within(wv, 0.03)
        R += ["", f"Chosen scale **{pick[nm]}** (smallest within 3 % of the fastest).", ""]

    # 6. the library ---------------------------------------------------------------------
    lib = [
        inv1,
        c_inv("INV_2", r2(2 * Wn), r2(2 * Wp), drive=2),
        c_inv("INV_4", r2(4 * Wn), r2(4 * Wp), drive=4),
        c_buf("BUF_2", Wn, Wp, s1_buf, 2, drive=2, doc="buffer, X = A"),
        c_buf("CLKBUF_4", Wn, Wp, s1_ck, 4, beta=cb_ck, drive=4,
              doc="clock buffer with balanced rise/fall, X = A"),
        c_nand2("NAND2_1", Wn, Wp, kn, kqp), c_nor2("NOR2_1", Wn, Wp, kp, kqn),
        c_aoi21("AOI21_1", Wn, Wp, kn, kp, kqn), c_oai21("OAI21_1", Wn, Wp, kn, kp, kqp),
        c_mux2("MUX2_1", Wn, Wp, kn, kp, pick["mux"]),
        c_xor2("XOR2_1", Wn, Wp, kn, kp, pick["xor"], kqn),
        c_tiehi(Wn, Wp), c_tielo(Wn, Wp),
        c_empty("TAP", "well and substrate tap, no devices"),
        c_empty("FILL_1", "filler, one site, no devices"),
        c_empty("FILL_4", "filler, four sites, no devices"),
    ]
    for c in lib:
        c.doc = c.doc[0].upper() + c.doc[1:] if c.doc else c.doc
    if args.draft:
        for c in lib:
            p = WORK / "cdl" / f"{c.name}.cdl"
            p.parent.mkdir(parents=True, exist_ok=True)
            p.write_text(c.cdl())

    # compare with committed CDL, and build the simulated cells from the committed files
    R += ["## 6. Committed CDL against the chosen sizes", ""]
    files = {}
    for c in lib:
        p = ROOT / "cells" / c.name / f"{c.name}.cdl"
        if not p.exists():
            fail.append(f"{c.name}: {p.relative_to(ROOT)} missing")
            continue
        text = p.read_text()
        files[c.name] = text
        want, got = parse_cdl(c.cdl()), parse_cdl(text)
        if want != got:
            fail.append(f"{c.name}: committed CDL differs from the sizing "
                        f"(want {want}, got {got})")
    R.append("All committed CDL files match the sizing." if not any("CDL" in f or "missing" in f
                                                                    for f in fail)
             else "MISMATCH: " + "; ".join(fail))
    R.append("")

    class FileCell(Cell):
        def cdl(self):
            return files[self.name]

    sims = []
    for c in lib:
        if c.name in files:
            fc = FileCell(**{k: getattr(c, k) for k in c.__dataclass_fields__})
            sims.append((c, fc))
    dk = []
    for c, fc in sims:
        for cn in CORNERS:
            if fc.kind == "comb":
                dk.append((f"lib_{c.name}_{cn}", arc_deck(fc, inv1, cn)))
            if fc.kind in ("comb", "tie"):
                dk.append((f"dc_{c.name}_{cn}", dc_deck(fc, cn)[0]))
            if fc.kind == "tie":
                for ramp in (1e-9, 1e-6):
                    dk.append((f"tie_{c.name}_{cn}_{ramp}", tie_tran_deck(fc, cn, ramp, 1e-6)))
            if fc.kind == "none":
                sub, info, devs = parse_cdl(fc.cdl())
                if devs or sub != [c.name, "VDD", "VSS"]:
                    fail.append(f"{c.name}: must be `.SUBCKT {c.name} VDD VSS` with no devices")
    res = jobs_run(dk)

    R += ["## 7. Library cells simulated from the committed CDL", "",
          "Arc delays are input pin 50 % to output 50 %, worst over arcs and sensitising vectors, "
          "input slew from an INV_1, load 4 x drive x INV_1 inputs. Leakage: mean over input "
          "vectors (DC). Area proxy: width = 0.96 um x (gate columns + 1), row 7.56 um. "
          "Logic: every input vector, output within 10 % of the rail.", "",
          "| cell | devices (W um, N / P) | cols | width um | tt tpLH / tpHL ps | ss tpLH / tpHL ps "
          "| tt slew r/f ps | Cin fF (tt) | leak tt / ss pA | logic tt, ss |",
          "|---|---|---|---|---|---|---|---|---|---|"]
    for c, fc in sims:
        f = fc.fingers()
        dev = ", ".join(f"{d.name} {d.w:.2f}" for d in f) or "none"
        row = [c.name, dev, str(c.columns()), f"{c.width():.2f}"]
        if fc.kind == "comb":
            s = {cn: summarize_arcs(fc, res[f"lib_{c.name}_{cn}"], cn) for cn in CORNERS}
            row += [f"{s['tt']['tplh']:.1f} / {s['tt']['tphl']:.1f}",
                    f"{s['ss']['tplh']:.1f} / {s['ss']['tphl']:.1f}",
                    f"{s['tt']['slew_r']:.0f} / {s['tt']['slew_f']:.0f}",
                    " ".join(f"{p}:{v:.2f}" for p, v in sorted(s["tt"]["cin"].items()))]
        else:
            row += ["-", "-", "-", "-"]
        if fc.kind in ("comb", "tie"):
            lk, ok = {}, []
            for cn in CORNERS:
                r = res[f"dc_{c.name}_{cn}"]
                _, vecs = dc_deck(fc, cn)
                vdd = _vdd(cn)
                lk[cn] = -sum(r[f"leak{i}"] for i in range(len(vecs))) / len(vecs) * 1e12
                bad = []
                for i, bits in enumerate(vecs):
                    want = fc.func(dict(zip(fc.ins, bits)))
                    for o, w in want.items():
                        v = r[f"v{i}_{o.lower()}"]
                        if not ((w and v > 0.9 * vdd) or (not w and v < 0.1 * vdd)):
                            bad.append(f"{dict(zip(fc.ins, bits))}->{o}={v:.2f}")
                if fc.kind == "tie":
                    for ramp in (1e-9, 1e-6):
                        v = res[f"tie_{c.name}_{cn}_{ramp}"]["vo"]
                        w = fc.func({})[fc.outs[0]]
                        if not ((w and v > 0.9 * vdd) or (not w and v < 0.1 * vdd)):
                            bad.append(f"power-up ramp {ramp:g} s with 1 uA load -> {v:.2f} V")
                ok.append("ok" if not bad else "FAIL")
                if bad:
                    fail.append(f"{c.name} {cn}: wrong level " + "; ".join(bad))
            row += [f"{lk['tt']:.2f} / {lk['ss']:.1f}", ", ".join(ok)]
        else:
            row += ["-", "no devices (checked)"]
        R.append("| " + " | ".join(row) + " |")
    R += ["", "TIEHI/TIELO: besides the DC vectors, a power-up from 0 V (VDD ramps of 1 ns and 1 us, "
          "then held) with 1 uA drawn from the output must end within 10 % of the rail at tt and ss.", ""]

    # drive ladder check
    R += ["### Drive ladder (tt, own FO4 load: worst of tpLH/tpHL should stay close to INV_1)", ""]
    base = None
    for c, fc in sims:
        if fc.kind != "comb":
            continue
        s = summarize_arcs(fc, res[f"lib_{c.name}_tt"], "tt")
        w = slower(s, "tplh", "tphl")
        base = base or w
        R.append(f"- {c.name}: {w:.1f} ps ({w/base:.2f} x INV_1) into {4*c.drive} x INV_1")
    R.append("")

    head = ["# Transistor sizing (generated)", "",
            "Generated by `python -m prawl.sizing` (prawl/sizing.py); do not edit by hand.",
            f"Corners: tt = mos_tt {_vdd('tt')} V 27 C, ss = mos_ss {_vdd('ss')} V 125 C. "
            "Pre-layout: device junction areas from the kit model defaults, no wiring parasitics.", "",
            "## Summary", "",
            f"- L: minimum everywhere, 0.45 um NMOS / 0.40 um PMOS.",
            f"- Logic Wp/Wn = {beta:.2f}; clock buffer Wp/Wn = {cb_ck:.2f}.",
            f"- INV_1: Wn {Wn:.2f} um, Wp {Wp:.2f} um. INV_2 / INV_4: 2x / 4x (fingers of at most "
            f"{NMAX} / {PMAX} um).",
            f"- 2-high stacks: NMOS {kn:.2f} x, PMOS {kp:.2f} x the inverter width "
            f"({r2(kn*Wn):.2f} / {r2(kp*Wp):.2f} um); lone device beside a stack: PMOS {kqp:.2f} x, "
            f"NMOS {kqn:.2f} x ({r2(kqp*Wp):.2f} / {r2(kqn*Wn):.2f} um).",
            f"- BUF_2 first stage {s1_buf} x INV_1; CLKBUF_4 first stage {s1_ck} x unit at the clock ratio; "
            f"MUX2_1 inner scale {pick['mux']}; XOR2_1 inner NOR2 scale {pick['xor']}.",
            "- TIEHI/TIELO: diode-connected device + feedback device + output device (no gate on a "
            "rail); diode and feedback at the minimum 0.35 um, output device at the INV_1 width.",
            ""]
    if fail:
        head += ["## FAILURES", ""] + [f"- {x}" for x in fail] + [""]
    tail = [f"Run time {time.time()-t0:.0f} s with {PROCS} ngspice processes."]
    out = ROOT / "reports" / "sizing.md"
    out.parent.mkdir(exist_ok=True)
    out.write_text("\n".join(head + R + tail) + "\n")
    print(f"wrote {out.relative_to(ROOT)}" + (f"; {len(fail)} failure(s)" if fail else ""))
    for x in fail:
        print("FAIL:", x, file=sys.stderr)
    return 1 if fail else 0


if __name__ == "__main__":
    sys.exit(main())
