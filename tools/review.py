"""Figures of an access bench read for the review plots, the peak supply current among them, which no row measures."""
import access
import macro_deck


def unmeasured_figures(traces, vdd, cycle, row):
    """The access bench's closing figures for the read issued at `cycle` (the wordline's fall
    after SAE, the bitline swing and overswing), with the macro's peak supply current."""
    time = traces["time"]
    start, end = macro_deck.edge_time(cycle), macro_deck.edge_time(cycle + 1)
    inside = [k for k, t in enumerate(time) if start <= t <= end]
    figures = access.closing_figures(traces, vdd, cycle, row)
    figures["peak_supply_ma"] = max(-traces["i(v_macro)"][k] for k in inside) * 1e3
    return figures
