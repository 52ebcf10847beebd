"""Picture of a drawn cell for the docs: python3 scripts/layout_png.py GDS CELL PNG [WIDTH].

KLayout draws it with the kit's layer colours. Magic's own `plot pnm` has no display styles in
batch mode and leaves most layers blank, so the picture is made here.
"""

import os
import sys

import klayout.lay as lay


def main(argv):
    if len(argv) not in (3, 4):
        sys.stderr.write(__doc__.splitlines()[0] + "\n")
        return 2
    gds, cell, png = argv[:3]
    width = int(argv[3]) if len(argv) == 4 else 600
    view = lay.LayoutView()
    view.load_layout(gds, 0)
    layout = view.cellview(0).layout()
    if not layout.has_cell(cell):
        sys.stderr.write(f"{gds} has no cell {cell}\n")
        return 1
    view.cellview(0).cell = layout.cell(cell)
    props = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp")
    view.load_layer_props(props)
    view.max_hier()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.zoom_fit()
    box = layout.cell(cell).dbbox()
    height = int(width * box.height() / box.width())
    view.save_image(png, width, height)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
