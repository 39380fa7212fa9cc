# run as: KLAYOUT_PATH=$PDK_ROOT/ihp-sg13g2/libs.tech/klayout klayout -zz -r pcell_pair.py -rd out=FILE.gds
# one nmosHV beside its ptap1 and one pmosHV in an NWell beside its ntap1, drawn from the kit's PCells
import pya

layout = pya.Layout()
layout.technology_name = "sg13g2"
top = layout.create_cell("pcell_pair")

placed = [
    ("nmosHV", {"w": "2u", "l": "1u", "ng": "1"}, 0.0, 0.0),
    ("ptap1", {"w": "1u", "l": "1u"}, 6.0, 0.0),
    ("pmosHV", {"w": "2u", "l": "1u", "ng": "1"}, 0.0, 12.0),
    ("ntap1", {"w": "1u", "l": "1u"}, 6.0, 12.0),
]
for name, parameters, x, y in placed:
    cell = layout.create_cell(name, "SG13_dev", parameters)
    if cell is None:
        raise SystemExit(f"no PCell {name} in SG13_dev")
    top.insert(pya.DCellInstArray(cell.cell_index(), pya.DTrans(x, y)))

layout.write(out)
