# the reference buffer's resistors and MIM capacitors as the kit's PCells, each flattened into a
# cell of its own whose bounding box starts at (0, 0); layout/buf.tcl places them
# run: KLAYOUT_PATH=$PDK_ROOT/ihp-sg13g2/libs.tech/klayout klayout -zz -r layout/buf_pcells.py
import os
import pya

layout = pya.Layout()
layout.technology_name = "sg13g2"
library = pya.Library.library_by_name("SG13_dev")


def cell(name, pcell, params, rotate=False):
    declaration = library.layout().pcell_declaration(pcell)
    variant = layout.add_pcell_variant(library, declaration.id(), params)
    # the long rppd bars lie along x, so that both heads reach the channel below
    rotation = pya.Trans.R90 if rotate else pya.Trans.R0
    box = layout.cell(variant).bbox().transformed(pya.Trans(rotation, 0, 0))
    top = layout.create_cell(name)
    top.insert(pya.CellInstArray(variant, pya.Trans(rotation, -box.left, -box.bottom)))
    top.flatten(True)


# R3 and the eight R2 units: rhigh 1 x 13.2 um, nine bends, both heads at the bottom
cell("buf_rhigh_unit", "rhigh", {"w": "1u", "l": "13.2u", "b": "9"})
# RF: rhigh 0.5 x 7 um, straight, heads at bottom and top
cell("buf_rhigh_rf", "rhigh", {"w": "0.5u", "l": "7u", "b": "0"})
# RA, RB: rppd 1 x 40.2 um; RZ: rppd 1 x 56 um; straight, along x
cell("buf_rppd_40", "rppd", {"w": "1u", "l": "40.2u", "b": "0"}, rotate=True)
cell("buf_rppd_56", "rppd", {"w": "1u", "l": "56u", "b": "0"}, rotate=True)
# CC: three 68.57 um squares, since one MIM may not exceed 5,625 um2 (MIM.g); CF: 41 um square
cell("buf_cmim_cc", "cmim", {"w": "68.57u", "l": "68.57u"})
cell("buf_cmim_cf", "cmim", {"w": "41u", "l": "41u"})

for index in list(layout.each_top_cell()):
    if not layout.cell(index).name.startswith("buf_"):
        layout.delete_cell(index)
os.makedirs("build/layout", exist_ok=True)
layout.write("build/layout/buf_pcells.gds")
