import argparse
import os
import pathlib
import tempfile

import klayout.db as db
import klayout.lay as lay


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("gds", nargs="+")
    parser.add_argument("--out", default="doc/plots/stage1_layout.png")
    parser.add_argument("--width", type=int, default=1000)
    args = parser.parse_args()

    # The cells stacked in one image, the first at the top, on the kit's layer colours
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("stage1_cells")
    y = 0
    for path in reversed(args.gds):
        part = db.Layout()
        part.read(path)
        cell = part.top_cell()
        copy = layout.create_cell(cell.name)
        copy.copy_tree(cell)
        box = copy.bbox()
        top.insert(db.CellInstArray(copy.cell_index(), db.Trans(-box.left, y - box.bottom)))
        y += box.height() + 20000
    merged = pathlib.Path(tempfile.mkdtemp()) / "stage1_cells.gds"
    layout.write(str(merged))

    view = lay.LayoutView()
    view.load_layout(str(merged), True)
    view.load_layer_props(f"{os.environ['PDK_ROOT']}/ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp")
    view.max_hier()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.zoom_fit()
    height = int(args.width * top.bbox().height() / max(1, top.bbox().width())) + 40
    view.save_image(args.out, args.width, height)
    merged.unlink()
    merged.parent.rmdir()
    print(f"wrote {args.out}")


if __name__ == "__main__":
    main()
