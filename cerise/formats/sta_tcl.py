def _pin(node):
    """An OpenSTA pin path from a Cerise node, braced: instance:pin as {instance/pin}, a port as {port}."""
    instance, colon, pin = node.rpartition(":")
    return "{" + (f"{instance}/{pin}" if colon else pin) + "}"


def tcl_text(nets, comment):
    """OpenSTA Tcl that sets each net's pi and each sink's wire Elmore, per edge, for min and max, in SI units.

    nets: [(driver node, {"rise": (C_near F, R ohm, C_far F), "fall": ...}, {sink node: {"rise": s, "fall": s}})].
    OpenSTA's own set_pi_model sets both edges alike; its _cmd form takes one edge in SI units.
    """
    lines = [f"# {comment}"]
    for driver, pis, loads in nets:
        lines.append(f"set driver [sta::get_port_pin_error driver {_pin(driver)}]")
        for edge in ("rise", "fall"):
            near, resistance, far = pis[edge]
            lines.append(f"sta::set_pi_model_cmd $driver {edge} all {near!r} {resistance!r} {far!r}")
        for sink, elmore in loads.items():
            for edge in ("rise", "fall"):
                lines.append(f"sta::set_elmore_cmd $driver [sta::get_port_pin_error load {_pin(sink)}] {edge} all "
                             f"{elmore[edge]!r}")
    return "\n".join(lines) + "\n"
