import os
import sys

base = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/klayout/python")
sys.path[:0] = [base, os.path.join(base, "pycell4klayout-api/source/python")]

import pya
import sg13g2_pycell_lib  # noqa: F401  registers SG13_dev

device, name, path, *pairs = sys.argv[1:]
layout = pya.Layout()
layout.dbu = 0.001
top = layout.create_cell(name)
library = pya.Library.library_by_name("SG13_dev")
pcell = library.layout().pcell_declaration(device)
variant = layout.add_pcell_variant(library, pcell.id(), dict(pair.split("=", 1) for pair in pairs))
top.insert(pya.CellInstArray(variant, pya.Trans()))
top.flatten(True)
layout.write(path)
