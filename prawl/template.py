"""Read the row template (template/prawl.toml) and check it against the kit rules it quotes.

A malformed or inconsistent table stops the build with the file and the problem named.
"""
import tomllib
from functools import lru_cache
from pathlib import Path
from types import SimpleNamespace

from . import ROOT

PATH = ROOT / "template" / "prawl.toml"


class TemplateError(ValueError):
    pass


def _ns(d):
    return SimpleNamespace(**{k: _ns(v) if isinstance(v, dict) else v for k, v in d.items()})


REQUIRED = {
    "rules": ["act_space", "gat_space_act", "gat_endcap", "lmin_nmos", "lmin_pmos", "cnt_size",
              "cnt_act_enc", "cnt_gat_enc", "cnt_gat_act", "cnt_act_gat", "m1_width", "m1_space",
              "m1_area", "m2_width", "m2_space", "m2_area", "m3_width", "m3_space", "m3_area", "v2_size", "psd_gate_hv", "psd_ptap_enc", "tgo_width", "tgo_act",
              "nw_hv", "lu_tie_reach"],
    "row": ["tracks", "m1_pitch", "height", "site_width", "site_name", "rail_width"],
    "ring": ["width", "edge_shift", "finger_top_track", "finger_bottom_track", "p_inner",
             "n_inner", "nwell_y", "nwell_overhang"],
    "nmos": ["active_top", "active_bottom_min", "gate_track", "w_min", "w_max"],
    "pmos": ["active_bottom", "active_top_max", "gate_track", "w_min", "w_max"],
    "route": ["cont_pad", "via_pad_m1", "via_pad_m2", "via_cut_drawn", "first_track",
              "last_track", "cost_m1", "cost_m2", "cost_m2h", "cost_via", "via_pad_m3",
              "m2_stack_patch", "cost_m3", "cost_via2"],
    "tap": ["tapless", "tap_cell", "max_tap_distance", "kit_max_run", "kit_max_end_run", "kit_max_sorted_run",
            "kit_max_sorted_end_run", "compartment_max"],
}


def load(path: Path = PATH) -> SimpleNamespace:
    try:
        with open(path, "rb") as f:
            raw = tomllib.load(f)
    except FileNotFoundError:
        raise TemplateError(f"{path}: row template not found")
    except tomllib.TOMLDecodeError as e:
        raise TemplateError(f"{path}: not valid TOML: {e}")
    for sect, keys in REQUIRED.items():
        if sect not in raw:
            raise TemplateError(f"{path}: section [{sect}] is missing")
        for k in keys:
            if k not in raw[sect]:
                raise TemplateError(f"{path}: [{sect}] {k} is missing")
    t = _ns(raw)
    _check(t, path)
    return t


EPS = 1e-6      # µm: how far a relation of the table may miss (the table is written to 0.01)


def relations(t) -> list[tuple[str, str, float]]:
    """(name, kind, value) of every relation the table keeps with the kit rules it quotes: kind
    "eq" holds when |value| < EPS, "ge" when value >= -EPS (value = left - right)."""
    r, row, ring, n, p, rt, tap = t.rules, t.row, t.ring, t.nmos, t.pmos, t.route, t.tap
    half = ring.width / 2
    gy_n, gy_p = n.gate_track * row.m1_pitch, p.gate_track * row.m1_pitch
    return [
        ("row.height != tracks x m1_pitch", "eq", row.tracks * row.m1_pitch - row.height),
        ("ring.width cannot hold a tie Cont", "ge", ring.width - (r.cnt_size + 2 * r.cnt_act_enc)),
        ("ring.width: ThickGateOx over a ring side below TGO.f", "ge", ring.width + 2 * r.tgo_act - r.tgo_width),
        ("ring.nwell_overhang vs NW.e1", "ge", ring.nwell_overhang - (half + r.nw_hv)),
        ("ring.edge_shift too small for Act.b next to a ring side", "ge",
         row.site_width + ring.edge_shift - (half + r.act_space + r.cnt_act_enc + r.cnt_size / 2)),
        ("nmos.active_top vs Cnt.e", "eq", n.active_top - (gy_n - r.cnt_size / 2 - r.cnt_gat_act)),
        ("nmos.active_bottom_min vs pSD.j1", "ge", n.active_bottom_min - (half + r.psd_gate_hv + r.psd_ptap_enc)),
        ("ring.p_inner vs Gat.d", "ge", ring.p_inner[0] - (gy_n + r.cnt_size / 2 + r.cnt_gat_enc + r.gat_space_act)),
        ("ring.nwell_y vs NW.f1", "ge", ring.nwell_y - (ring.p_inner[1] + r.nw_hv)),
        ("ring.nwell_y vs NW.e1", "ge", ring.n_inner[0] - r.nw_hv - ring.nwell_y),
        ("ring.n_inner vs Gat.d", "ge", gy_p - r.cnt_size / 2 - r.cnt_gat_enc - r.gat_space_act - ring.n_inner[1]),
        ("pmos.active_bottom vs Cnt.e", "eq", p.active_bottom - (gy_p + r.cnt_size / 2 + r.cnt_gat_act)),
        ("pmos.active_top_max vs pSD.i1/pSD.d1", "ge", row.height - half - r.psd_gate_hv - 0.03 - p.active_top_max),
        ("nmos.w_max", "eq", n.w_max - (n.active_top - n.active_bottom_min)),
        ("pmos.w_max", "eq", p.w_max - (p.active_top_max - p.active_bottom)),
        ("p_inner narrower than ring.width", "ge", ring.p_inner[1] - ring.p_inner[0] - ring.width),
        ("n_inner narrower than ring.width", "ge", ring.n_inner[1] - ring.n_inner[0] - ring.width),
        ("rail blocks track 1", "ge", 2 * (row.m1_pitch - r.m1_width / 2 - r.m1_space) - row.rail_width),
        ("Metal3 pads on adjacent tracks vs M3.b", "ge", row.m1_pitch - rt.via_pad_m3[1] - r.m3_space),
        ("m2_stack_patch below M2.d", "ge", rt.m2_stack_patch[0] * rt.m2_stack_patch[1] - r.m2_area),
        ("m2_stack_patch too close to Metal2 two tracks away", "ge",
         2 * row.m1_pitch - rt.m2_stack_patch[1] / 2 - rt.via_pad_m2[1] / 2 - r.m2_space),
        ("m2_stack_patches two tracks apart closer than M2.b", "ge", 2 * row.m1_pitch - rt.m2_stack_patch[1] - r.m2_space),
        ("m2_stack_patches on neighbouring columns closer than M2.b", "ge", row.site_width - rt.m2_stack_patch[0] - r.m2_space),
        ("tap.max_tap_distance longer than kit_max_sorted_run", "ge", tap.kit_max_sorted_run - tap.max_tap_distance),
        ("tap.kit_max_sorted_run shorter than kit_max_run", "ge", tap.kit_max_sorted_run - tap.kit_max_run),
        ("tap.kit_max_sorted_end_run shorter than kit_max_end_run", "ge", tap.kit_max_sorted_end_run - tap.kit_max_end_run),
        ("tap.kit_max_sorted_run beyond two tie reaches (LU.d)", "ge", 2 * r.lu_tie_reach - tap.kit_max_sorted_run),
        ("tap.kit_max_sorted_end_run beyond one tie reach (LU.d)", "ge", r.lu_tie_reach - tap.kit_max_sorted_end_run),
    ]


def tap_run_legal(t, masters: list[str], length: float, at_end: bool) -> bool:
    """The tap rule ([tap]) for one run of tapless cells (masters left to right, `length` µm)
    between two cells that carry ties, or (at_end) from one to a row end: any arrangement up to
    kit_max_run (kit_max_end_run); a run whose widest fillers lie together at one end of it (a
    gap filled widest first) up to kit_max_sorted_run (kit_max_sorted_end_run)."""
    tap = t.tap
    if length <= (tap.kit_max_end_run if at_end else tap.kit_max_run) + EPS:
        return True
    kinds = [m for k, m in enumerate(masters) if k == 0 or m != masters[k - 1]]
    return len(kinds) <= 2 and length <= (tap.kit_max_sorted_end_run if at_end else tap.kit_max_sorted_run) + EPS


def holds(kind: str, value: float) -> bool:
    return abs(value) < EPS if kind == "eq" else value >= -EPS


def _check(t, path):
    """Recompute the stack from the rules; any relation missed is an error in the table."""
    errs = [name for name, kind, value in relations(t) if not holds(kind, value)]
    if errs:
        raise TemplateError(f"{path}: inconsistent with the kit rules it quotes: " + "; ".join(errs))


@lru_cache(maxsize=1)
def get() -> SimpleNamespace:
    return load()
