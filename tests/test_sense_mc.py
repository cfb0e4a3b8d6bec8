"""Tests of the offset figures in tools/sense_mc.py."""

import importlib.util
import pathlib
import statistics

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
spec = importlib.util.spec_from_file_location("sense_mc", ROOT / "tools" / "sense_mc.py")
sense_mc = importlib.util.module_from_spec(spec)
spec.loader.exec_module(sense_mc)

LOG = """Circuit: * sense amplifier offset, tt, 1.8 v, 25 c, seed 3
s_end               =  3.002436e-04
sb_end              =  1.799999e+00
offset_mv = 7.34375
final_dv_mv = 0.3125
"""


def test_offset_read_from_log_with_its_sign():
    assert sense_mc.offset_from_log(LOG, 3, 80, 0.5) == pytest.approx(7.34375)
    negative = LOG.replace("offset_mv = 7.34375", "offset_mv = -12.5")
    assert sense_mc.offset_from_log(negative, 3, 80, 0.5) == pytest.approx(-12.5)


def test_missing_or_garbled_offset_fails():
    with pytest.raises(RuntimeError, match="no offset"):
        sense_mc.offset_from_log(LOG.replace("offset_mv = 7.34375\n", ""), 3, 80, 0.5)
    with pytest.raises(RuntimeError, match="no offset"):
        sense_mc.offset_from_log(LOG.replace("7.34375", "nan-ish"), 3, 80, 0.5)
    with pytest.raises(RuntimeError, match="no offset"):
        sense_mc.offset_from_log(LOG, 3, 80, 0.5, returncode=1)


def test_latch_disagreement_and_clipped_sample_fail():
    with pytest.raises(RuntimeError, match="disagrees"):
        sense_mc.offset_from_log(LOG + "dout_disagrees_at_mv = 7.5\n", 3, 80, 0.5)
    clipped = LOG.replace("offset_mv = 7.34375", "offset_mv = -79.8")
    with pytest.raises(RuntimeError, match="end of the search span"):
        sense_mc.offset_from_log(clipped, 3, 80, 0.5)


def test_summary_known_answer():
    # mean 1, sample sigma 2 (not the population sigma, 1.63)
    mean, sigma, worst = sense_mc.summary([-1.0, 1.0, 3.0])
    assert mean == pytest.approx(1.0)
    assert sigma == pytest.approx(2.0)
    assert worst == pytest.approx(3.0)


def test_summary_worst_by_magnitude_in_both_orders():
    assert sense_mc.summary([2.0, -5.0, 4.0])[2] == pytest.approx(-5.0)
    assert sense_mc.summary([-2.0, 5.0, -4.0])[2] == pytest.approx(5.0)
    assert sense_mc.summary([5.0, -2.0])[1] == pytest.approx(statistics.stdev([5.0, -2.0]))


def test_summary_needs_two_samples():
    with pytest.raises(ValueError):
        sense_mc.summary([3.0])
    with pytest.raises(ValueError):
        sense_mc.summary([])


def test_deck_senses_on_the_bitlines_and_bisects_bl_minus_blb():
    deck = sense_mc.deck("tt", 1.8, 25, 7, 80, 0.5)
    assert "xsa bl blb sae s sb vdd 0 sense_amp" in deck
    assert ".option seed=7" in deck and ".param MC_MM_SWITCH=1" in deck
    # bl goes up and blb down by half of the trial differential
    assert "let up = common + middle / 2000" in deck and "alter vbl dc = $&up" in deck
    assert "let down = common - middle / 2000" in deck and "alter vblb dc = $&down" in deck
    # s above sb reads 1, so the trip point lies below the trial
    assert "if s_end gt sb_end\n    let high = middle" in deck
