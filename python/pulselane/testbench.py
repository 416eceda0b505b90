from . import sources

UI = 500e-12

AGGRESSOR_EDGE = 40e-12
AGGRESSOR_SOURCE_OHMS = 100


def supplies(neighbours=True, ramp=None):
    """Both dies' supplies, with the TX ground shifted; the neighbours get their own pair so
    that the slice's supply currents hold the slice alone.

    With a sources.Ramp, the supply that it names and its neighbours' counterpart follow it.
    """
    lines = [("vground_tx vss_tx 0", "ground_shift"),
             ("vsupply_tx vdd_tx vss_tx", "vdd_tx"),
             ("vsupply_rx vdd 0", "vdd")]
    if neighbours:
        lines += [("vsupply_tx_neighbours vdd_tx_neighbours vss_tx", "vdd_tx"),
                  ("vsupply_rx_neighbours vdd_neighbours 0", "vdd")]
    if ramp is not None and ramp.name not in ("vdd", "vdd_tx"):
        raise ValueError(f"a ramp of {ramp.name!r}, which is not a supply")
    text = ""
    for source, parameter in lines:
        if ramp is not None and ramp.name == parameter:
            text += f"{source} {sources.following_pwl_text([(0.0, 1.0)], ramp)}\n"
        else:
            text += f"{source} {{{parameter}}}\n"
    return text


def driven_line(name, pad, bits, delay, supply="vdd_tx", edge=AGGRESSOR_EDGE,
                ohms=AGGRESSOR_SOURCE_OHMS, ui=UI, ramp=None):
    """An NRZ source through ohms into a real tx_driver, which drives pad.

    Bit k runs from delay + k*ui, with its 50 % edge on the boundary. With a
    sources.Ramp of the TX supply, the source's high level follows it.
    """
    if ramp is None:
        pwl = sources.pwl_text(bits, ui, edge, 0, "{vdd_tx}", delay)
    else:
        pwl = sources.following_pwl_text(sources.nrz_points(bits, ui, edge, delay), ramp)
    return (f"v{name} {name}_source vss_tx {pwl}\n"
            f"r{name} {name}_source {name}_input {ohms}\n"
            f"x{name}_driver {name}_input {pad} {supply} vss_tx tx_driver\n")


def termination(name, pad, supply="vdd"):
    """The RX die's own termination on a line's far end."""
    return f"x{name}_termination {pad} {name}_bias {supply} 0 rx_termination\n"
