# Kit device cells for the core layout
#
# Runs inside KLayout (klayout -zz -rd spec=FILE -rd out=FILE -r layout/devices.py), because the
# kit's PCells are KLayout Python cells. Writes one cell a device variant, named as the spec says.

import json
import os
import sys

import pya


def fail(message):
    # KLayout swallows SystemExit, so leave through os._exit to give the caller an exit code
    print(f"devices: {message}", file=sys.stderr, flush=True)
    os._exit(1)


layout = pya.Layout()
layout.dbu = 0.001
layout.technology_name = "sg13g2"
library = pya.Library.library_by_name("SG13_dev")
if library is None:
    fail("the SG13_dev PCell library is not loaded, set KLAYOUT_PATH to the kit's klayout folder")

# place each variant in a cell of its own name
variants = json.load(open(spec))
for variant in variants:
    declaration = library.layout().pcell_declaration(variant["pcell"])
    if declaration is None:
        fail(f"no PCell {variant['pcell']}")
    parameters = {item.name: item.default for item in declaration.get_parameters()}
    unknown = set(variant["params"]) - set(parameters)
    if unknown:
        fail(f"{variant['pcell']} has no parameter {sorted(unknown)}")
    parameters.update(variant["params"])
    pcell = layout.add_pcell_variant(library, declaration.id(), parameters)
    holder = layout.create_cell(variant["name"])
    holder.insert(pya.CellInstArray(pcell, pya.Trans()))
    holder.flatten(True)
    print(f"devices: {variant['name']} {holder.bbox()}")

layout.write(out)
