# run as: klayout -zz -r layout/pcell.py -rd device=pmos -rd params=w=8u,l=1u,ng=10 -rd out=FILE.gds
import pya

layout = pya.Layout()
layout.technology_name = "sg13g2"
values = dict(item.split("=") for item in params.split(","))
cell = layout.create_cell(device, "SG13_dev", values)
if cell is None or cell.bbox().empty():
    raise SystemExit(f"pcell {device} {params}: nothing drawn")

top = layout.create_cell(out.rsplit("/", 1)[-1][:-len(".gds")])
top.insert(pya.CellInstArray(cell.cell_index(), pya.Trans()))
top.flatten(True)
options = pya.SaveLayoutOptions()
options.select_cell(top.cell_index())
options.write_context_info = False
layout.write(out, options)
