import datetime
from pathlib import Path

import gdstk

from .rules import layer

HEADER = ["VERSION 5.8 ;", 'BUSBITCHARS "[]" ;', 'DIVIDERCHAR "/" ;', ""]
BOUNDARY = (189, 4)      # the kit's cells mark their outline on prBoundary, datatype 4


def gds_layer(name):
    return BOUNDARY if name == "prboundary" else layer(name)


def write_gds(layout, path):
    library = gdstk.Library(unit=1e-6, precision=1e-9)
    cell = library.new_cell(layout.name)
    for shape in layout.shapes:
        number, datatype = gds_layer(shape.layer)
        x0, y0, x1, y1 = (v / 1000 for v in shape.box)
        cell.add(gdstk.rectangle((x0, y0), (x1, y1), layer=number, datatype=datatype))
    text_layer, text_type = layer("metal1_text")
    for net, x, y in layout.labels:
        cell.add(gdstk.Label(net, (x / 1000, y / 1000), layer=text_layer, texttype=text_type))
    Path(path).parent.mkdir(parents=True, exist_ok=True)
    # a fixed time stamp, so that a rebuild gives the same bytes
    library.write_gds(str(path), timestamp=datetime.datetime(2000, 1, 1))


def um(value):
    text = f"{value / 1000:.3f}".rstrip("0").rstrip(".")
    return text if text != "-0" else "0"


def write_lef(layout, path):
    template = layout.template
    site = "sudyn_dh" if template.height == "double" else "CoreSite"
    symmetry = "X" if template.height == "double" else "X Y"
    lines = HEADER + [
        f"MACRO {layout.name}",
        "  CLASS CORE ;",
        "  ORIGIN 0 0 ;",
        f"  FOREIGN {layout.name} 0 0 ;",
        f"  SIZE {um(layout.width)} BY {um(layout.height)} ;",
        f"  SYMMETRY {symmetry} ;",
        f"  SITE {site} ;",
    ]
    metal = {"metal1_drw": "Metal1", "metal2_drw": "Metal2"}
    for port in layout.ports:
        direction = layout.directions[port]
        use = {"VDD": "POWER", "VSS": "GROUND"}.get(port, "SIGNAL")
        lines += [f"  PIN {port}", f"    DIRECTION {direction} ;", f"    USE {use} ;"]
        if use != "SIGNAL":
            lines.append("    SHAPE ABUTMENT ;")
        lines += ["    PORT", "      LAYER Metal1 ;"]
        for shape in layout.shapes:
            if shape.layer == "metal1_drw" and shape.net == port:
                lines.append("        RECT " + " ".join(um(v) for v in shape.box) + " ;")
        lines += ["    END", f"  END {port}"]
    lines.append("  OBS")
    for name, lef_name in metal.items():
        boxes = [s.box for s in layout.shapes if s.layer == name and (name != "metal1_drw" or s.net not in layout.ports)]
        if boxes:
            lines.append(f"    LAYER {lef_name} ;")
            lines += ["      RECT " + " ".join(um(v) for v in box) + " ;" for box in boxes]
    lines += ["  END", f"END {layout.name}", "", "END LIBRARY", ""]
    Path(path).parent.mkdir(parents=True, exist_ok=True)
    Path(path).write_text("\n".join(lines))


def write_site_lef(path):
    text = "\n".join(HEADER + [
        "SITE sudyn_dh",
        "  CLASS CORE ;",
        "  SYMMETRY X ;",
        "  SIZE 0.48 BY 7.56 ;",
        "END sudyn_dh",
        "",
        "END LIBRARY",
        "",
    ])
    Path(path).write_text(text)
