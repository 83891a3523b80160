# Writes each kit device that tools/layout_core.py asks for into its own GDS, one PCell at a time.
# Each line of the request file reads: CELL PCELL OUT.gds key=value ...
import pya

library = pya.Library.library_by_name("SG13_dev")
if library is None:
    raise RuntimeError("the SG13_dev PCell library is not loaded: set KLAYOUT_PATH to the kit's klayout folder")

for line in open(request).read().splitlines():
    if not line.strip():
        continue
    name, pcell, path, *pairs = line.split()
    params = dict(pair.split("=", 1) for pair in pairs)
    declaration = library.layout().pcell_declaration(pcell)
    if declaration is None:
        raise RuntimeError(f"no PCell {pcell} in SG13_dev")

    layout = pya.Layout()
    layout.technology_name = "sg13g2"
    layout.dbu = 0.001
    variant = layout.add_pcell_variant(library, declaration.id(), params)
    top = layout.create_cell(name)
    top.insert(pya.CellInstArray(variant, pya.Trans()))
    top.flatten(True)
    layout.write(path)
