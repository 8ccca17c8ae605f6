"""Merge the routed DEF with the PRAWL cell GDS into one GDS (KLayout, kit layer map).

    python merge_gds.py --def X.def --lef tech.lef --lef cells.lef --cells DIR --map sg13g2.map
                        --top X --out X.gds

Every placed master must have build GDS (DIR/<NAME>/<NAME>.gds); a missing one stops the merge.
The result is written under a temporary name and renamed when complete.
"""
import argparse
import os
import re
import sys
from pathlib import Path

import klayout.db as db


def main():
    ap = argparse.ArgumentParser()
    ap.add_argument("--def", dest="def_", required=True)
    ap.add_argument("--lef", action="append", required=True)
    ap.add_argument("--cells", required=True)
    ap.add_argument("--map", required=True)
    ap.add_argument("--top", required=True)
    ap.add_argument("--out", required=True)
    a = ap.parse_args()

    text = Path(a.def_).read_text()
    comps = re.search(r"^COMPONENTS\s+\d+\s*;(.*?)^END COMPONENTS", text, re.S | re.M).group(1)
    masters = sorted(set(re.findall(r"^\s*-\s+\S+\s+(\S+)", comps, re.M)))
    gds = []
    for m in masters:
        g = Path(a.cells) / m / f"{m}.gds"
        if not g.exists():
            sys.exit(f"error: no GDS for the placed cell {m} ({g}); build the library first")
        gds.append(str(g.resolve()))

    opt = db.LoadLayoutOptions()
    cfg = opt.lefdef_config
    cfg.map_file = str(Path(a.map).resolve())
    cfg.lef_files = [str(Path(f).resolve()) for f in a.lef]
    cfg.macro_layout_files = gds
    cfg.read_lef_with_def = False
    cfg.dbu = 0.001
    # cell interiors come from their GDS; LEF supplies the vias and nothing of the macros
    cfg.macro_resolution_mode = 2        # 0: LEF/GDS, 1: always LEF, 2: always GDS (macro layout)
    cfg.produce_cell_outlines = False
    layout = db.Layout()
    layout.read(a.def_, opt)

    top = layout.cell(a.top)
    if top is None:
        sys.exit(f"error: the DEF has no design {a.top}")
    # nothing may stay a LEF-only ghost: every placed master must resolve to its GDS
    names = {layout.cell(ci).name for ci in top.each_child_cell()}
    missing = sorted(set(masters) - names)
    if missing:
        sys.exit(f"error: masters {missing} did not resolve to their GDS")
    for ci in list(top.each_child_cell()):
        c = layout.cell(ci)
        if c.is_empty():
            sys.exit(f"error: cell {c.name} is empty after the merge")
    out = Path(a.out)
    tmp = out.with_name(out.stem + ".part.gds")
    try:
        layout.write(str(tmp))
        os.replace(tmp, out)
    finally:
        tmp.unlink(missing_ok=True)
    print(f"wrote {out}: {len(masters)} masters, top {a.top}")


if __name__ == "__main__":
    main()
