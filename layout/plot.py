# plot.py: PNG of the cdac_core layout, the GDS's top cell in the kit's layer colours
# Usage: $PYTHON_EXE layout/plot.py [GDS] [PNG]
import sys
import os
import klayout.lay as lay

GDS = sys.argv[1] if len(sys.argv) > 1 else 'build/layout/cdac_core.gds'
PNG = sys.argv[2] if len(sys.argv) > 2 else 'doc/cdac_core_layout.png'
LYP = os.environ['PDK_ROOT'] + '/ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp'

view = lay.LayoutView()
view.load_layout(GDS, True)
view.load_layer_props(LYP)
view.max_hier()
view.set_config('background-color', '#ffffff')
view.set_config('grid-visible', 'false')
view.set_config('text-visible', 'true')
view.zoom_fit()
view.save_image(PNG, 1000, 520)
print('%s: %s' % (PNG, GDS))
