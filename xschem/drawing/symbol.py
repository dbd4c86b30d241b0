"""Writer of the box symbols with pins on four sides (ota, cmfb, vcmibuf), run once."""
from pathlib import Path
HERE = Path(__file__).resolve().parent.parent


def box(name, pins, x1, y1, x2, y2, glyph=(), stub=20):
    """pins: (pin, dir, side, position) in the netlist order; side one of l r t b."""
    out = ["v {xschem version=3.4.5 file_version=1.2}", "G {}",
           'K {type=subcircuit\nformat="@name @pinlist @symname"\ntemplate="name=x1"\n}',
           "V {}", "S {}", "E {}"]
    out.append(f"P 4 5 {x1} {y1} {x2} {y1} {x2} {y2} {x1} {y2} {x1} {y1} {{}}")
    out.extend(glyph)
    for pin, direction, side, p in pins:
        if side == "l":
            x, y = x1 - stub, p
            out.append(f"L 4 {x} {y} {x1} {y} {{}}")
            out.append(f"T {{{pin}}} {x1 + 5} {y - 6} 0 0 0.2 0.2 {{}}")
        elif side == "r":
            x, y = x2 + stub, p
            out.append(f"L 4 {x2} {y} {x} {y} {{}}")
            out.append(f"T {{{pin}}} {x2 - 5} {y - 6} 0 1 0.2 0.2 {{}}")
        elif side == "t":
            x, y = p, y1 - stub
            out.append(f"L 4 {x} {y} {x} {y1} {{}}")
            out.append(f"T {{{pin}}} {x + 6} {y1 + 5} 1 0 0.2 0.2 {{}}")
        else:
            x, y = p, y2 + stub
            out.append(f"L 4 {x} {y2} {x} {y} {{}}")
            out.append(f"T {{{pin}}} {x + 6} {y2 - 5} 1 1 0.2 0.2 {{}}")
        out.append(f"B 5 {x - 2.5:g} {y - 2.5:g} {x + 2.5:g} {y + 2.5:g} {{name={pin} dir={direction}}}")
    out.append(f"T {{@symname}} {x2 + 5} {y2 + 5} 0 0 0.25 0.25 {{}}")
    out.append(f"T {{@name}} {x2 + 5} {y1 - 25} 0 0 0.25 0.25 {{}}")
    (HERE / f"{name}.sym").write_text("\n".join(out) + "\n")
