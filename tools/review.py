"""What no row of the specification measures in a read of the access bench."""
import access
import macro_deck
import measure


def unmeasured_figures(traces, vdd, cycle, row):
    """What no row measures, for the read issued at `cycle`: how long the wordline stays open
    after SAE, the bitline swing (vdd minus the lowest bitline of any column) and the peak
    supply current of the macro."""
    time = traces["time"]
    start, end = macro_deck.edge_time(cycle), macro_deck.edge_time(cycle + 1)
    fired = measure.crossing(time, traces["xdut.sae"], vdd / 2, "rise", start, end)
    closed = measure.crossing(time, traces[f"xdut.wl{row}"], vdd / 2, "fall", start, end)
    inside = [k for k, t in enumerate(time) if start <= t <= end]
    if not inside:
        raise measure.MeasureError("no time point inside the cycle")
    lowest = min(traces[net][k] for column in range(macro_deck.BITS) for net in access.column_nets(column)
                 for k in inside)
    return {"wl_fall_after_sae_ps": (closed - fired) * 1e12, "swing_mv": (vdd - lowest) * 1e3,
            "peak_supply_ma": max(-traces["i(v_macro)"][k] for k in inside) * 1e3}
