import json
import os

import pya

# run by klayout -zz with KLAYOUT_PATH on the kit, one PCell after the other
wanted = json.loads(open(os.environ["FLERM_PCELLS"]).read())
library = pya.Library.library_by_name("SG13_dev")
if library is None:
    raise SystemExit("the kit's SG13_dev library is not loaded; check KLAYOUT_PATH")

for name, (kind, values) in wanted.items():
    layout = pya.Layout()
    layout.technology_name = "sg13g2"
    declaration = library.layout().pcell_declaration(kind)
    parameters = {p.name: p.default for p in declaration.get_parameters()}
    parameters.update(values)
    variant = layout.add_pcell_variant(library, declaration.id(), parameters)
    top = layout.create_cell(name)
    top.insert(pya.CellInstArray(variant, pya.Trans()))
    top.flatten(True)
    for layer in layout.layer_indexes():
        top.shapes(layer).clear(pya.Shapes.STexts)
    layout.write(os.path.join(os.environ["FLERM_PCELL_DIR"], name + ".gds"))
