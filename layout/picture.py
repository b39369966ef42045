"""Picture of the drawn time-to-voltage path.

    python3 layout/picture.py [OUT.png]

Reads build/gds/pd.gds, cp.gds and comp.gds, which layout/tvc.py writes,
places them side by side and writes doc/plots/tvc_layout.png by default, with
each block's name under it and a 20 um scale bar.
"""

import os
import sys
from pathlib import Path

import klayout.db as db
import klayout.lay as lay

CELLS = ("pd", "cp", "comp")
GAP = 10.0


SCALE_UM = 20.0
NAMES = {"pd": "phase detector (pd)", "cp": "charge pump and VA/VB (cp)", "comp": "comparator (comp)"}
WIDTH_PX, HEIGHT_PX = 600, 1000


def side_by_side(paths, scratch):
    """One scratch layout holding every cell, left to right; returns each cell's box in um."""
    layout = db.Layout()
    top = layout.create_cell("tvc")
    x = 0.0
    boxes = {}
    for path in paths:
        part = db.Layout()
        part.read(str(path))
        source = part.top_cell()
        target = layout.create_cell(source.name)
        target.copy_tree(source)
        box = target.dbbox()
        top.insert(db.DCellInstArray(target.cell_index(), db.DTrans(x - box.left, -box.bottom)))
        boxes[path.stem] = (x, x + box.width(), box.height())
        x += box.width() + GAP
    layout.write(str(scratch))
    return boxes


def annotate(raw, out, view_box, boxes):
    """The raw picture with each block's name below it and a scale bar."""
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    image = plt.imread(str(raw))
    scale = WIDTH_PX / view_box.width()

    def pixel(x, y):
        return (x - view_box.left) * scale, (view_box.top - y) * scale

    figure = plt.figure(figsize=(WIDTH_PX / 100, HEIGHT_PX / 100), dpi=100)
    axis = figure.add_axes((0, 0, 1, 1))
    axis.imshow(image)
    axis.set_xlim(0, WIDTH_PX)
    axis.set_ylim(HEIGHT_PX, 0)
    axis.axis("off")
    for index, (name, (left, right, height)) in enumerate(boxes.items()):
        x, y = pixel((left + right) / 2, 0)
        axis.text(x, y + 8 + 14 * (index % 2), NAMES.get(name, name),
                  ha="center", va="top", fontsize=8)
    x0, y0 = pixel(view_box.left + 0.05 * view_box.width(), view_box.top - 0.02 * view_box.height())
    axis.plot([x0, x0 + SCALE_UM * scale], [y0, y0], color="black", linewidth=3)
    axis.text(x0 + SCALE_UM * scale / 2, y0 + 8, f"{SCALE_UM:.0f} um", ha="center", va="top",
              fontsize=8)
    figure.savefig(str(out), dpi=100, metadata={"Software": None})


def main(argv):
    out = Path(argv[1]) if len(argv) > 1 else Path("doc/plots/tvc_layout.png")
    paths = [Path("build/gds") / f"{cell}.gds" for cell in CELLS]
    missing = [str(path) for path in paths if not path.is_file()]
    if missing:
        print(f"picture: {', '.join(missing)} missing; run make gds first", file=sys.stderr)
        return 1

    # Draw with the kit's layer colours
    scratch = Path("build/gds/tvc_picture.gds")
    boxes = side_by_side(paths, scratch)
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.load_layout(str(scratch), True)
    view.load_layer_props(os.path.join(os.environ["PDK_ROOT"], "sky130A/libs.tech/klayout/tech/sky130A.lyp"))
    view.max_hier()

    # Frame the blocks in a box of the picture's aspect ratio, with room below for the names
    width = max(right for _, right, _ in boxes.values())
    height = max(top for _, _, top in boxes.values())
    margin = 0.04 * max(width, height)
    frame_width = max(width + 2 * margin, (height + 4 * margin) * WIDTH_PX / HEIGHT_PX)
    frame_height = frame_width * HEIGHT_PX / WIDTH_PX
    centre = width / 2
    bottom = -3 * margin
    view.zoom_box(db.DBox(centre - frame_width / 2, bottom, centre + frame_width / 2,
                          bottom + frame_height))
    out.parent.mkdir(parents=True, exist_ok=True)
    raw = Path("build/gds/tvc_picture.png")
    view.save_image(str(raw), WIDTH_PX, HEIGHT_PX)
    annotate(raw, out, db.DBox(centre - frame_width / 2, bottom, centre + frame_width / 2,
                               bottom + frame_height), boxes)
    print(f"picture: wrote {out}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
