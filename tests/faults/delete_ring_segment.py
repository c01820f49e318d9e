# deliberate test bug: removes one segment of the substrate guard ring from a built layout,
# so that the guard-ring check must report the ring as not closed
import sys

import klayout.db as db

path, cell = sys.argv[1], sys.argv[2]
layout = db.Layout()
layout.read(path)
top = layout.cell(cell)
segments = [instance for instance in top.each_inst() if instance.cell.name.startswith("vref_ptap_")]
if not segments:
    sys.exit(f"no ring segment in {cell}")
segments[-1].delete()
layout.write(path)
