"""KLayout script: a PNG of each cell of a GDS, drawn with the kit's layer properties.
Run as: klayout -zz -r lessonfab/report/render.py -rd gds=F -rd lyp=F -rd out=DIR -rd cells=a,b
(KLayout's own Python, pya; what `make datasheet` calls)."""
import pya

view = pya.LayoutView()
view.load_layout(gds, 0)                       # noqa: F821 (set by -rd)
view.load_layer_props(lyp)                     # noqa: F821
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "true")
view.max_hier()
layout = view.cellview(0).layout()
for name in cells.split(","):                  # noqa: F821
    cell = layout.cell(name)
    view.select_cell(cell.cell_index(), 0)
    view.zoom_box(cell.dbbox().enlarged(0.3, 0.3))
    w = max(200, int(cell.dbbox().width() * 120))
    view.save_image(f"{out}/{name}.png", w, int(w * (cell.dbbox().height() + 0.6) / (cell.dbbox().width() + 0.6)))  # noqa: F821
