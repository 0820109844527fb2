# ----------------------------------------------------------------------------
# symbol.py   xschem symbols of built cells
# ----------------------------------------------------------------------------
"""A box symbol with one pin per port, pins in the netlist's port order."""

PIN_STEP = 20
HALF_WIDTH = 80


def text(cell, ports):
    left = ports[: (len(ports) + 1) // 2]
    right = ports[(len(ports) + 1) // 2:]
    rows = max(len(left), len(right))
    top = -PIN_STEP * rows / 2 - 10
    bottom = PIN_STEP * rows / 2 + 10
    lines = ["v {xschem version=3.4.5 file_version=1.2}",
             "G {}",
             "K {type=subcircuit",
             "spice_primitive=true",
             'format="@name @pinlist @symname"',
             'template="name=x1"',
             "}",
             "V {}", "S {}", "E {}",
             f"B 4 {-HALF_WIDTH} {top} {HALF_WIDTH} {bottom} {{}}"]
    placed = []
    for index, port in enumerate(ports):
        if port in left:
            x, end = -HALF_WIDTH - 20, -HALF_WIDTH
            y = top + 10 + PIN_STEP * (left.index(port) + 0.5)
        else:
            x, end = HALF_WIDTH + 20, HALF_WIDTH
            y = top + 10 + PIN_STEP * (right.index(port) + 0.5)
        placed.append((port, x, y))
        lines.append(f"L 4 {x} {y} {end} {y} {{}}")
    for port, x, y in placed:
        lines.append(f"B 5 {x - 2.5} {y - 2.5} {x + 2.5} {y + 2.5} {{name={port} dir=inout}}")
    for port, x, y in placed:
        offset = 5 if x < 0 else -5
        justify = 0 if x < 0 else 1
        lines.append(f"T {{{port}}} {x + 20 + offset if x < 0 else x - 20 + offset} {y - 6} 0 {justify} 0.2 0.2 {{}}")
    lines.append(f"T {{@symname}} {-HALF_WIDTH + 5} {bottom + 5} 0 0 0.25 0.25 {{}}")
    lines.append(f"T {{@name}} {-HALF_WIDTH + 5} {top - 20} 0 0 0.25 0.25 {{}}")
    return "\n".join(lines) + "\n"
