from ..units import PS

def _name(node):
    """An SDF pin path from a node spelled as in SPEF: instance:pin as instance/pin, a port as itself."""
    instance, colon, pin = node.rpartition(":")
    return f"{instance}/{pin}" if colon else pin


def sdf_text(design, interconnects, comment):
    """An SDF of INTERCONNECT delays: [(driver node, sink node, rise s, fall s)], min:typ:max equal, TIMESCALE 1ps.

    Nodes are spelled as in SPEF, whose escapes SDF shares.
    """
    lines = ["(DELAYFILE", '  (SDFVERSION "3.0")', f'  (DESIGN "{design}")', '  (VENDOR "Cerise")',
             '  (PROGRAM "cerise")', "  (DIVIDER /)", "  (TIMESCALE 1ps)",
             f'  (CELL (CELLTYPE "{design}") (INSTANCE)', "    (DELAY (ABSOLUTE"]
    for driver, sink, rise, fall in interconnects:
        rise, fall = f"{rise / PS:.6g}", f"{fall / PS:.6g}"
        lines.append(f"      (INTERCONNECT {_name(driver)} {_name(sink)} ({rise}:{rise}:{rise}) ({fall}:{fall}:{fall}))")
    lines += ["    ))", "  )", ")"]
    return f"// {comment}\n" + "\n".join(lines) + "\n"
