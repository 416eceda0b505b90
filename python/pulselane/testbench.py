from . import sources

UI = 500e-12

AGGRESSOR_EDGE = 40e-12
AGGRESSOR_SOURCE_OHMS = 100


def supplies(neighbours=True):
    """Both dies' supplies, with the TX ground shifted; the neighbours get their own pair so
    that the slice's supply currents hold the slice alone."""
    text = ("vground_tx vss_tx 0 {ground_shift}\n"
            "vsupply_tx vdd_tx vss_tx {vdd_tx}\n"
            "vsupply_rx vdd 0 {vdd}\n")
    if neighbours:
        text += ("vsupply_tx_neighbours vdd_tx_neighbours vss_tx {vdd_tx}\n"
                 "vsupply_rx_neighbours vdd_neighbours 0 {vdd}\n")
    return text


def driven_line(name, pad, bits, delay, supply="vdd_tx", edge=AGGRESSOR_EDGE,
                ohms=AGGRESSOR_SOURCE_OHMS, ui=UI):
    """An NRZ source through ohms into a real tx_driver, which drives pad.

    Bit k runs from delay + k*ui, with its 50 % edge on the boundary.
    """
    pwl = sources.pwl_text(bits, ui, edge, 0, "{vdd_tx}", delay)
    return (f"v{name} {name}_source vss_tx {pwl}\n"
            f"r{name} {name}_source {name}_input {ohms}\n"
            f"x{name}_driver {name}_input {pad} {supply} vss_tx tx_driver\n")


def termination(name, pad, supply="vdd"):
    """The RX die's own termination on a line's far end."""
    return f"x{name}_termination {pad} {name}_bias {supply} 0 rx_termination\n"
