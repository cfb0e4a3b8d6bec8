import pathlib
import sys

import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent / "benches"))
sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent / "tools"))
import macro_deck  # noqa: E402
from measure import MeasureError  # noqa: E402
from review import unmeasured_figures  # noqa: E402

VDD = 1.8
CYCLE = 2


def read_traces(sae_rise, wl_fall, dip_column=3, dip=1.2, dip_time=None):
    """One read: SAE rises and wl0 falls at the given times (s), one bitline dips to `dip`."""
    start = macro_deck.edge_time(CYCLE)
    time = [start - 2e-9 + k * 10e-12 for k in range(1400)]
    traces = {"time": time,
              "xdut.sae": [VDD if t >= sae_rise else 0.0 for t in time],
              "xdut.wl0": [VDD if start + 0.5e-9 <= t < wl_fall else 0.0 for t in time],
              "i(v_macro)": [-5e-3 if abs(t - sae_rise) < 20e-12 else -1e-4 for t in time]}
    dip_time = sae_rise if dip_time is None else dip_time
    for column in range(macro_deck.BITS):
        for side in ("bl", "blb"):
            low = column == dip_column and side == "bl"
            traces[f"xdut.xarr.xcol{column}.{side}"] = [dip if low and abs(t - dip_time) < 50e-12 else VDD
                                                        for t in time]
    return traces


def test_known_read():
    start = macro_deck.edge_time(CYCLE)
    figures = unmeasured_figures(read_traces(start + 2.0e-9, start + 2.4e-9), VDD, CYCLE, 0)
    assert figures["wl_fall_after_sae_ps"] == pytest.approx(400, abs=11)
    assert figures["swing_mv"] == pytest.approx(600, abs=1)
    assert figures["peak_supply_ma"] == pytest.approx(5, abs=0.01)


def test_wordline_closing_before_sae_is_negative():
    start = macro_deck.edge_time(CYCLE)
    figures = unmeasured_figures(read_traces(start + 2.4e-9, start + 2.0e-9), VDD, CYCLE, 0)
    assert figures["wl_fall_after_sae_ps"] == pytest.approx(-400, abs=11)


def test_dip_outside_the_cycle_is_not_counted():
    start = macro_deck.edge_time(CYCLE)
    figures = unmeasured_figures(read_traces(start + 2.0e-9, start + 2.4e-9, dip_time=start - 1e-9), VDD, CYCLE, 0)
    assert figures["swing_mv"] == pytest.approx(0, abs=1)


def test_missing_edge_or_trace_fails():
    start = macro_deck.edge_time(CYCLE)
    never = read_traces(start + 20e-9, start + 2.4e-9)
    with pytest.raises(MeasureError):
        unmeasured_figures(never, VDD, CYCLE, 0)
    missing = read_traces(start + 2.0e-9, start + 2.4e-9)
    del missing["xdut.xarr.xcol15.blb"]
    with pytest.raises(KeyError):
        unmeasured_figures(missing, VDD, CYCLE, 0)
