"""Picture of the drawn time-to-voltage path.

    python3 layout/picture.py [OUT.png]

Reads build/gds/pd.gds, cp.gds and comp.gds, which layout/tvc.py writes,
places them side by side and writes doc/plots/tvc_layout.png by default.
"""

import os
import sys
from pathlib import Path

import klayout.db as db
import klayout.lay as lay

CELLS = ("pd", "cp", "comp")
GAP = 10.0


def side_by_side(paths, scratch):
    """One scratch layout holding every cell, left to right."""
    layout = db.Layout()
    top = layout.create_cell("tvc")
    x = 0.0
    for path in paths:
        part = db.Layout()
        part.read(str(path))
        source = part.top_cell()
        target = layout.create_cell(source.name)
        target.copy_tree(source)
        box = target.dbbox()
        top.insert(db.DCellInstArray(target.cell_index(), db.DTrans(x - box.left, -box.bottom)))
        x += box.width() + GAP
    layout.write(str(scratch))


def main(argv):
    out = Path(argv[1]) if len(argv) > 1 else Path("doc/plots/tvc_layout.png")
    paths = [Path("build/gds") / f"{cell}.gds" for cell in CELLS]
    missing = [str(path) for path in paths if not path.is_file()]
    if missing:
        print(f"picture: {', '.join(missing)} missing; run make gds first", file=sys.stderr)
        return 1

    # Draw with the kit's layer colours
    scratch = Path("build/gds/tvc_picture.gds")
    side_by_side(paths, scratch)
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.load_layout(str(scratch), True)
    view.load_layer_props(os.path.join(os.environ["PDK_ROOT"], "sky130A/libs.tech/klayout/tech/sky130A.lyp"))
    view.max_hier()
    view.zoom_fit()
    out.parent.mkdir(parents=True, exist_ok=True)
    view.save_image(str(out), 600, 1000)
    print(f"picture: wrote {out}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
