"""GDS, LEF and functional Verilog of a built cell."""

import gdstk

from . import tech
from .circuit import SUPPLIES


def gds_library(layout):
    lib = gdstk.Library(unit=1e-6, precision=1e-9)
    cell = lib.new_cell(layout.name)
    for r in layout.shapes.rects:
        layer, datatype = tech.LAYERS[r.layer]
        cell.add(gdstk.rectangle((tech.um(r.x0), tech.um(r.y0)), (tech.um(r.x1), tech.um(r.y1)),
                                 layer=layer, datatype=datatype))
    for label in layout.shapes.labels:
        layer, texttype = tech.LAYERS[label.layer]
        cell.add(gdstk.Label(label.text, (tech.um(label.x), tech.um(label.y)), layer=layer, texttype=texttype))
    return lib


def _rect(r):
    return f"RECT {tech.um(r.x0):.3f} {tech.um(r.y0):.3f} {tech.um(r.x1):.3f} {tech.um(r.y1):.3f} ;"


def lef(circuit, layout, family):
    width, height = tech.um(layout.width), tech.um(tech.ROW_H)
    rects = layout.shapes.rects
    is_tap = not circuit.inputs and not circuit.outputs
    out = [f"MACRO {circuit.name}",
           "  CLASS CORE WELLTAP ;" if is_tap else "  CLASS CORE ;",
           f"  FOREIGN {circuit.name} ;",
           "  ORIGIN 0.000 0.000 ;",
           f"  SIZE {width:.3f} BY {height:.3f} ;",
           "  SYMMETRY X Y ;",
           "  SITE alduo_site ;"]
    pin_rects = {}
    for pin in layout.pins:
        pin_rects[pin.net] = [r for r in rects if r.layer == "li1.pin"
                              and r.x0 <= pin.col * 230 <= r.x1 and r.y0 <= 170 + 340 * pin.rows[0] <= r.y1]
    for name in circuit.ports:
        direction = "INPUT" if name in circuit.inputs else "OUTPUT" if name in circuit.outputs else "INOUT"
        out += [f"  PIN {name}", f"    DIRECTION {direction} ;"]
        if name in ("VPWR", "VPB"):
            out.append("    USE POWER ;")
        elif name in ("VGND", "VNB"):
            out.append("    USE GROUND ;")
        else:
            out.append("    USE SIGNAL ;")
        if name in ("VPWR", "VGND"):
            out.append("    SHAPE ABUTMENT ;")
        out.append("    PORT")
        if name == "VGND":
            out += ["      LAYER met1 ;", "        " + _rect([r for r in rects if r.layer == "met1.pin"][0])]
        elif name == "VPWR":
            out += ["      LAYER met1 ;", "        " + _rect([r for r in rects if r.layer == "met1.pin"][1])]
        elif name == "VPB":
            out += ["      LAYER nwell ;", "        " + _rect([r for r in rects if r.layer == "nwell"][0])]
        elif name == "VNB":
            out += ["      LAYER pwell ;", "        " + _rect([r for r in rects if r.layer == "pwell.pin"][0])]
        else:
            out += ["      LAYER li1 ;"] + ["        " + _rect(r) for r in pin_rects[name]]
        out += ["    END", f"  END {name}"]
    obs = {"li1": [], "met1": []}
    for r in rects:
        if r.layer in obs:
            obs[r.layer].append(r)
    rail_half = tech.RAIL_W // 2
    obs["met1"] = [r for r in obs["met1"] if not (r.y1 <= rail_half or r.y0 >= tech.ROW_H - rail_half)]
    if obs["li1"] or obs["met1"]:
        out.append("  OBS")
        for layer in ("li1", "met1"):
            if obs[layer]:
                out.append(f"    LAYER {layer} ;")
                out += ["      " + _rect(r) for r in _dedupe(obs[layer])]
        out.append("  END")
    out.append(f"END {circuit.name}")
    return "\n".join(out) + "\n"


def _dedupe(rects):
    seen, out = set(), []
    for r in rects:
        key = (r.x0, r.y0, r.x1, r.y1)
        if key not in seen:
            seen.add(key)
            out.append(r)
    return out


def site_lef():
    return ("SITE alduo_site\n"
            "  CLASS CORE ;\n"
            "  SYMMETRY Y ;\n"
            f"  SIZE {tech.um(tech.SITE_W):.3f} BY {tech.um(tech.ROW_H):.3f} ;\n"
            "END alduo_site\n")


def verilog(circuit, family):
    """A functional model. A dual-rail cell drives x on every output unless each input pair is complementary."""
    ports = circuit.outputs + circuit.inputs
    supplies = [p for p in SUPPLIES if p in circuit.supplies]
    lines = [f"module {circuit.name} ("]
    plist = ports + supplies
    lines.append("`ifdef USE_POWER_PINS")
    lines.append("    " + ", ".join(plist))
    lines.append("`else")
    lines.append("    " + ", ".join(ports))
    lines.append("`endif")
    lines.append(");")
    for p in circuit.outputs:
        lines.append(f"    output {p};")
    for p in circuit.inputs:
        lines.append(f"    input {p};")
    lines.append("`ifdef USE_POWER_PINS")
    for p in supplies:
        lines.append(f"    inout {p};")
    lines.append("`else")
    for p in supplies:
        lines.append(f"    {'supply1' if p in ('VPWR', 'VPB') else 'supply0'} {p};")
    lines.append("`endif")
    legal = getattr(family, "LEGAL", None)
    if legal:
        lines.append(f"    wire legal = {legal.replace('&', '&&')};")
    for out, expr in family.FUNCTION.items():
        expr = expr.replace("!", "~")
        if legal:
            lines.append(f"    assign {out} = (legal === 1'b1) ? ({expr}) : 1'bx;")
        else:
            lines.append(f"    assign {out} = {expr};")
    lines.append("endmodule")
    return "\n".join(lines) + "\n"
