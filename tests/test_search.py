import pathlib
import re
import sys

import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent / "benches"))
import measure  # noqa: E402
import search  # noqa: E402
from measure import MeasureError  # noqa: E402

VDD = 1.8
CASES = pathlib.Path(__file__).resolve().parent / "cases" / "search"

# The cases hold six clock edges (3 to 53 ns): a write of row 0 at code 3, reads of rows 0 and 1
# at code 3 (dout 0x5554, then 0xA9AA: 1 and 2 bits wrong), a read of row 0 at code 4, and done
# with code 6 at 55 ns. addr0 changes 2.0 ns before the edge at 33 ns and we 1.0 ns after the
# one at 13 ns; dout1 is still falling at the edge at 53 ns.


def traces(name):
    return measure.read_wrdata(CASES / name)


def test_landed_search():
    found = search.figures(traces("landed.txt"), VDD, 3)
    assert found["start_errors"] == 3
    assert found["code"] == 6
    assert (found["done"], found["fail"]) == (1, 0)
    assert found["cycles"] == 6
    assert found["unsettled_bits"] == 1
    assert found["setup_ns"] == pytest.approx(2.0, abs=0.01)
    assert found["hold_ns"] == pytest.approx(1.0, abs=0.01)


def test_compare_at_the_edge_after_the_capture():
    # at the capturing edges dout still holds the previous word: 0x0000 against row 0 is 8 bits
    # and 0x5554 against row 1 is 15, so any other edge gives far more than 3
    errors, _ = search.start_errors(traces("landed.txt"), VDD, 3)
    assert errors == 3


def test_other_start_code_sees_other_reads():
    # code 4 holds one read of row 0 only, not rows 0 and 1
    with pytest.raises(MeasureError):
        search.start_errors(traces("landed.txt"), VDD, 4)
    with pytest.raises(MeasureError):
        search.start_errors(traces("landed.txt"), VDD, 5)


def test_code_read_after_done_not_on_it():
    data = traces("landed.txt")
    assert search.word(data, search.CODE, 54.0e-9, VDD) == 4
    with pytest.raises(MeasureError):
        search.word(data, search.CODE, 55.0e-9, VDD)


def test_search_that_never_finishes():
    found = search.figures(traces("not_done.txt"), VDD, 3)
    assert found["code"] is None
    assert (found["done"], found["fail"]) == (0, 0)
    assert found["cycles"] == 6
    assert found["start_errors"] == 3


def test_garbled_file_fails():
    with pytest.raises(MeasureError):
        search.figures(traces("garbled.txt"), VDD, 3)


def test_missing_vector_fails():
    with pytest.raises(MeasureError):
        search.figures(traces("missing_trim.txt"), VDD, 3)


def test_verdict_edges():
    # six edges a code below 48, ten at 48 and above (an idle cycle after each access, and the
    # verdict waits out the last read's idle cycle), as the model's search through the
    # controller counts them
    assert search.verdict_edge(4, 4) == 7
    assert search.verdict_edge(4, 8) == 31
    assert search.verdict_edge(47, 48) == 17
    assert search.verdict_edge(0, 0, last_row=15) == 35


def test_codes_reached():
    assert (search.start_code(8), search.final_code(8)) == (4, 12)
    assert (search.start_code(2), search.final_code(61)) == (0, 63)


def test_deck_bridges_and_stop():
    deck = search.search_deck(4, 12, VDD, "header.spice", "cells.spice")
    for bridge in re.findall(r"^\.model \S+ adc_bridge (.*)$", deck, re.M):
        assert "in_low=0.9 " in bridge and "in_high=0.9 " in bridge
        assert "rise_delay=" in bridge and "fall_delay=" in bridge
    for bridge in re.findall(r"^\.model \S+ dac_bridge (.*)$", deck, re.M):
        assert "t_rise=" in bridge and "t_fall=" in bridge
    assert re.search(r"d_cosim .*delay=", deck)
    assert "stop when v(finish) > 0.9" in deck
    assert "set num_threads=1" in deck and "xtrtol" not in deck and ".tran 1n " in deck
    # the count ends 3 ns past the verdict on code 12
    stop = float(re.search(r"^\.tran 1n (\S+) uic", deck, re.M).group(1))
    assert stop == pytest.approx(3e-9 + 55 * 10e-9 + 3e-9, abs=1e-12)
    # every macro input comes through a kit buffer
    for pin in search.MACRO_INPUTS:
        assert f"xdrv_{pin} {pin}_src 0 0 vdd vdd {pin} sky130_fd_sc_hd__buf_2" in deck
