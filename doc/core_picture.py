# ============================================================================
# core_picture.py       draws doc/dhp_core_layout.png from the core GDS
# ============================================================================
# This script generated doc/dhp_core_layout.png:
#   $PYTHON_EXE doc/core_picture.py build/gds doc/dhp_core_layout.png

import os
import sys
import klayout.db as db
import klayout.lay as lay

folder, target = sys.argv[1], sys.argv[2]
properties = os.path.join(os.environ['PDK_ROOT'], 'sky130A/libs.tech/klayout/tech/sky130A.lyp')

# Both cells side by side in one layout
layout = db.Layout()
top = layout.create_cell('dhp_core_picture')
x = 0
for name in ('dhp_mult', 'dhp_cmfb'):
    part = db.Layout()
    part.read(os.path.join(folder, name + '.gds'))
    cell = layout.create_cell(name)
    cell.copy_tree(part.top_cell())
    top.insert(db.DCellInstArray(cell.cell_index(), db.DTrans(db.DVector(x, 0))))
    x += cell.dbbox().width() + 5

# Picture
view = lay.LayoutView()
view.set_config('background-color', '#ffffff')
view.set_config('grid-visible', 'false')
view.set_config('text-visible', 'true')
view.show_layout(layout, False)
view.load_layer_props(properties)
view.max_hier()
view.zoom_fit()
view.save_image(target, 1600, 900)
