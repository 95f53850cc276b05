# Generates docs/<block>_layout.png from the GDS that layout/pulsdm_<block>.tcl writes (`make layout-png`).
# Usage: $PYTHON_EXE layout/plot_layout.py build/layout/pulsdm_integ1.gds docs/integ1_layout.png
# (integ1's picture carries the block notes below; the other blocks' a scale bar only)
# Draws the main drawing layers of the flat cell with KLayout's Python module, a few labels for the blocks,
# and a scale bar; no cut layers (they would only grey the picture).
import sys

import klayout.db as db
import klayout.lay as lay

# sky130 GDS layer/datatype, fill colour, frame colour, dither pattern index
LAYERS = [
    ((64, 20), 0x70c070, 0x408040, 1),   # nwell
    ((65, 20), 0x40a040, 0x206020, 0),   # diff
    ((65, 44), 0x50c0a0, 0x208060, 0),   # tap
    ((66, 20), 0xd04040, 0x902020, 0),   # poly
    ((67, 20), 0x8080ff, 0x4040c0, 5),   # li1
    ((68, 20), 0x4060ff, 0x2040a0, 9),   # met1
    ((69, 20), 0xff60ff, 0xa030a0, 10),  # met2
    ((70, 20), 0x40c0ff, 0x2080a0, 11),  # met3
    ((89, 44), 0xffb040, 0xa06010, 13),  # capm (MIM top plate)
    ((71, 20), 0xc0c040, 0x808020, 12),  # met4
]

NOTES = [   # integ1's floor plan (layout/pulsdm_integ1.tcl), drawn about the axis x = 100 um
    ((10.0, -8.0), "Cs1/Ci1 array, 4 x 3 units in a ring of 18 dummies:  C C D D / D A B C / C C D D"),
    ((60.0, 258.0), "CRP CCP CSP | CIBD | CSN CCN CRN (MIM)"),
    ((-58.0, 120.0), "res_high_po bars, 2 a side:"),
    ((-58.0, 113.0), "VCN's left, VCP's right"),
    ((-58.0, 205.0), "OTA1 PMOS rows P1, P2, P3 (n-well)"),
    ((-58.0, 160.0), "NMOS rows NS, NB (p-tap ring)"),
]


def main(gds, png):
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    idx = view.load_layout(gds, True)
    ly = view.cellview(idx).layout()
    top = ly.top_cell()
    view.clear_layers()
    for (layer, dtype), fill, frame, dither in LAYERS:
        props = lay.LayerProperties()
        props.source = f"{layer}/{dtype}@{idx + 1}"
        props.fill_color = fill
        props.frame_color = frame
        props.dither_pattern = dither
        props.transparent = False
        view.insert_layer(view.end_layers(), props)
    # annotations: block names and a 20 um scale bar, drawn as text and boxes on a scratch layer
    note = ly.layer(255, 0)
    dbu = ly.dbu
    for (x, y), text in (NOTES if top.name == "pulsdm_integ1" else []):
        top.shapes(note).insert(db.DText(text, db.DTrans(x, y)))
    top.shapes(note).insert(db.DBox(0.0, -15.0, 20.0, -14.0))
    top.shapes(note).insert(db.DText("20 um", db.DTrans(22.0, -15.5)))
    props = lay.LayerProperties()
    props.source = f"255/0@{idx + 1}"
    props.fill_color = 0x000000
    props.frame_color = 0x000000
    props.dither_pattern = 0
    view.insert_layer(view.end_layers(), props)
    view.set_config("text-visible", "true")
    view.set_config("default-text-size", "2.5")
    view.set_config("text-color", "#000000")
    view.max_hier()
    bbox = top.dbbox()
    view.zoom_box(db.DBox(bbox.left - 4, bbox.bottom - 20, bbox.right + 4, bbox.top + 4))
    view.save_image(png, 1100, 1200)
    del dbu


if __name__ == "__main__":
    main(sys.argv[1], sys.argv[2])
