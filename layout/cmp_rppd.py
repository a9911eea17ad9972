# the comparator's load resistor as the kit's rppd PCell, flattened into one cell
# run: KLAYOUT_PATH=$PDK_ROOT/ihp-sg13g2/libs.tech/klayout klayout -zz -r layout/cmp_rppd.py
import os
import pya

layout = pya.Layout()
layout.technology_name = "sg13g2"
library = pya.Library.library_by_name("SG13_dev")
declaration = library.layout().pcell_declaration("rppd")

# 0.5 x 22 um, nine bends: the schematic's R1 and R2
variant = layout.add_pcell_variant(library, declaration.id(), {"w": "0.5u", "l": "22u", "b": "9"})
top = layout.create_cell("cmp_rppd")
top.insert(pya.CellInstArray(variant, pya.Trans()))
top.flatten(True)

os.makedirs("build/layout", exist_ok=True)
layout.write("build/layout/cmp_rppd.gds")
