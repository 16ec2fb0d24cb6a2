# PNG of a drawn cell in the kit's layer colours, run by plots/layout_ctle1.sh with $PYTHON_EXE
import os
import sys

import klayout.db as db
import klayout.lay as lay

# Layers shown, by GDS layer/datatype: wells, diffusion, poly, contacts,
# metals 1 to 4, MIM and the high-sheet poly implant. The rest (implants,
# markers, pins) only clutters the picture at this scale.
SHOWN = {(64, 20), (65, 20), (66, 20), (66, 44), (67, 20), (67, 44), (68, 20), (68, 44),
         (69, 20), (69, 44), (70, 20), (70, 44), (71, 20), (89, 44), (29, 20), (66, 13)}


def main():
    if len(sys.argv) != 4:
        sys.exit("usage: layout.py GDS CELL PNG")
    gds, cell, png = sys.argv[1:]
    props = os.path.join(os.environ["PDK_ROOT"], "sky130A", "libs.tech", "klayout", "tech", "sky130A.lyp")

    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    index = view.load_layout(gds, True)
    layout = view.cellview(index).layout()
    top = layout.cell(cell)
    if top is None:
        sys.exit(f"layout.py: {gds} has no cell {cell}")
    view.cellview(index).cell = top
    view.load_layer_props(props)

    for node in view.each_layer():
        info = layout.get_info(node.layer_index()) if node.layer_index() >= 0 else None
        node.visible = info is not None and (info.layer, info.datatype) in SHOWN

    view.max_hier()
    view.zoom_fit()
    # longer side 1200 pixels
    box = top.dbbox()
    scale = 1200 / max(box.width(), box.height())
    view.save_image(png, max(200, round(box.width() * scale)), max(200, round(box.height() * scale)))
    print(f"{png}: {cell}, {box.width():.2f} x {box.height():.2f} um")


if __name__ == "__main__":
    main()
