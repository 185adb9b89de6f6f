# plot.py: PNG of a drawn layout, the GDS's top cell in the kit's layer colours
# Several GDS files, comma-separated, are drawn side by side, each abutting the one before (comp_pre, comp_latch).
# Usage: $PYTHON_EXE layout/plot.py [GDS[,GDS...]] [PNG]
import sys
import os
import tempfile
import klayout.db as db
import klayout.lay as lay

GDS = (sys.argv[1] if len(sys.argv) > 1 else 'build/layout/cdac_core.gds').split(',')
PNG = sys.argv[2] if len(sys.argv) > 2 else 'doc/cdac_core_layout.png'
LYP = os.environ['PDK_ROOT'] + '/ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp'

path = GDS[0]
if len(GDS) > 1:
    both = db.Layout()
    top = both.create_cell('+'.join(os.path.splitext(os.path.basename(g))[0] for g in GDS))
    x = None
    for g in GDS:
        part = db.Layout()
        part.read(g)
        cell = both.create_cell(part.top_cell().name)
        cell.copy_tree(part.top_cell())
        box = cell.dbbox()
        x = box.left if x is None else x
        top.insert(db.DCellInstArray(cell.cell_index(), db.DTrans(x - box.left, 0)))
        x += box.width()
    path = os.path.join(tempfile.mkdtemp(), 'plot.gds')
    both.write(path)

view = lay.LayoutView()
view.load_layout(path, True)
view.load_layer_props(LYP)
view.max_hier()
view.set_config('background-color', '#ffffff')
view.set_config('grid-visible', 'false')
view.set_config('text-visible', 'true')
view.zoom_fit()
view.save_image(PNG, 1000, 520)
print('%s: %s' % (PNG, ', '.join(GDS)))
