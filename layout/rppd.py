import os
import sys

base = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/klayout/python")
sys.path[:0] = [base, os.path.join(base, "pycell4klayout-api/source/python")]

import pya
import sg13g2_pycell_lib  # noqa: F401  registers SG13_dev

width, length, name, path = sys.argv[1:5]
layout = pya.Layout()
layout.dbu = 0.001
top = layout.create_cell(name)
library = pya.Library.library_by_name("SG13_dev")
pcell = library.layout().pcell_declaration("rppd")
variant = layout.add_pcell_variant(library, pcell.id(), {"w": width, "l": length, "b": "0"})
top.insert(pya.CellInstArray(variant, pya.Trans()))
top.flatten(True)
layout.write(path)
