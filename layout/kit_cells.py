# Runs inside KLayout: klayout -zz -rd specs=FILE -rd out=FILE -r layout/kit_cells.py
# with KLAYOUT_PATH at the kit's klayout folder. Each line of specs is: name pcell key=value ...
import pya

layout = pya.Layout()
layout.technology_name = "sg13g2"
layout.dbu = 0.001

names = set()
for line in open(specs).read().splitlines():
    name, pcell, *words = line.split()
    params = dict(word.split("=", 1) for word in words)
    variant = layout.create_cell(pcell, "SG13_dev", params)
    if variant is None:
        raise SystemExit(f"no PCell {pcell} in SG13_dev")
    cell = layout.create_cell(name)
    cell.insert(pya.CellInstArray(variant.cell_index(), pya.Trans()))
    cell.flatten(True)
    names.add(name)

# PCell variants and library proxies go, leaving one flat cell a device
for index in [cell.cell_index() for cell in layout.each_cell() if cell.name not in names]:
    layout.delete_cell(index)
layout.write(out)
