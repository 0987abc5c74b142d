import cmath
import math

import numpy as np
import pytest

from aalna import AalnaError
from aalna import rf

BAND = {"low_ghz": 17.7, "high_ghz": 21.2}
STOP = {"low_ghz": 27.0, "high_ghz": 30.0}


def polar(magnitude, degrees):
    return cmath.rect(magnitude, math.radians(degrees))


# S-parameters of a made-up amplifier at one frequency, with mu and mu' worked by hand:
# S11 S22 = 0.2 at -90 deg = -0.2j, S12 S21 = 0.2 at 120 deg = -0.1 + 0.1732j, so Delta = 0.1 - 0.3732j
# |S22 - Delta conj(S11)| = 0.21918, |S11 - Delta conj(S22)| = 0.32915, |S12 S21| = 0.2
# mu = (1 - 0.25) / (0.21918 + 0.2) = 1.78922, mu' = (1 - 0.16) / (0.32915 + 0.2) = 1.58741
S11, S21, S12, S22 = polar(0.5, -60), polar(4.0, 90), polar(0.05, 30), polar(0.4, -30)


def test_edwards_sinsky_by_hand():
    mu, mu_prime = rf.edwards_sinsky(np.array([[[S11, S12], [S21, S22]]]))
    assert abs(S11 * S22 - S12 * S21 - complex(0.1, -0.37321)) < 1e-5
    assert mu[0] == pytest.approx(0.75 / (0.219177 + 0.2), rel=1e-5)
    assert mu_prime[0] == pytest.approx(0.84 / (abs(S11 - (S11 * S22 - S12 * S21) * S22.conjugate()) + 0.2),
                                        rel=1e-9)
    assert mu[0] == pytest.approx(1.78922, abs=1e-5)


def test_turned_network_swaps_mu_and_mu_prime():
    forward = rf.edwards_sinsky(np.array([[[S11, S12], [S21, S22]]]))
    turned = rf.edwards_sinsky(np.array([[[S22, S21], [S12, S11]]]))
    assert turned[0][0] == pytest.approx(forward[1][0])
    assert turned[1][0] == pytest.approx(forward[0][0])
    assert forward[0][0] != pytest.approx(forward[1][0])


def grid(low=0.1, high=60.0, step=0.1, decade=50):
    """decade points a decade from low to 1 GHz, then step to high, as the whole-LNA sp bench sweeps."""
    dense = low * 10 ** (np.arange(round(decade * math.log10(1.0 / low))) / decade)
    return np.concatenate([dense, np.round(np.arange(1.0, high + step / 2, step), 6)])


def sweep(s21_db_of_ghz, low=0.1, high=60.0, step=0.1, s11=0.1, s22=0.2, s12=1e-3, decade=50):
    ghz = grid(low, high, step, decade)
    s21 = 10 ** (np.array([s21_db_of_ghz(f) for f in ghz]) / 20)
    return {"frequency": ghz * 1e9, "s_1_1": np.full(ghz.size, complex(s11)), "s_2_1": s21.astype(complex),
            "s_1_2": np.full(ghz.size, complex(s12)), "s_2_2": np.full(ghz.size, complex(s22))}


def shaped(band_db, band_low_db, band_at, stop_db, stop_high_db, stop_at):
    def s21(ghz):
        if abs(ghz - band_at) < 1e-6:
            return band_low_db
        if abs(ghz - stop_at) < 1e-6:
            return stop_high_db
        if 17.7 - 1e-6 <= ghz <= 21.2 + 1e-6:
            return band_db
        if 27.0 - 1e-6 <= ghz <= 30.0 + 1e-6:
            return stop_db
        return 0.0
    return s21


@pytest.mark.parametrize("band_at, stop_at", [(17.7, 30.0), (21.2, 27.0)])
def test_rejection_and_slope_by_hand(band_at, stop_at):
    # a one-point dip of 2 dB in a flat band over a 0.1 GHz step is a slope of 20 dB/GHz
    figures = rf.lna_sp_figures(sweep(shaped(25.0, 23.0, band_at, -5.0, 3.05, stop_at)), BAND, STOP)
    assert figures["s21_min_db"] == pytest.approx(23.0)
    assert figures["s21_min_ghz"] == pytest.approx(band_at)
    assert figures["s21_stop_max_ghz"] == pytest.approx(stop_at)
    # 23.0 - 3.05 = 19.95 dB, just short of the 20 dB row
    assert figures["rejection_db"] == pytest.approx(19.95)
    assert figures["slope_max_db_per_ghz"] == pytest.approx(20.0)


def test_flat_gain_has_no_slope():
    figures = rf.lna_sp_figures(sweep(lambda ghz: 25.0), BAND, STOP)
    assert figures["slope_max_db_per_ghz"] == pytest.approx(0.0, abs=1e-9)
    assert figures["rejection_db"] == pytest.approx(0.0)


def test_reflections_by_hand():
    # |S11| of 0.31 is -10.17 dB and |S22| of 0.32 is -9.90 dB, either side of the -10 dB rows
    figures = rf.lna_sp_figures(sweep(lambda ghz: 25.0, s11=0.31, s22=0.32), BAND, STOP)
    assert figures["s11_max_db"] == pytest.approx(20 * math.log10(0.31))
    assert figures["s22_max_db"] == pytest.approx(20 * math.log10(0.32))
    assert figures["s11_max_db"] < -10 < figures["s22_max_db"]


def test_mu_least_over_the_sweep_in_both_orders():
    low = sweep(lambda ghz: 30.0 if ghz < 0.101 else 10.0)
    high = sweep(lambda ghz: 30.0 if ghz > 59.95 else 10.0)
    for traces, at in ((low, 0.1), (high, 60.0)):
        figures = rf.lna_sp_figures(traces, BAND, STOP)
        assert figures["mu_min_ghz"] == pytest.approx(at)
        mu, mu_prime = rf.edwards_sinsky(rf.network(traces).s)
        assert figures["mu_min"] == pytest.approx(mu.min())
        assert figures["mu_prime_min"] == pytest.approx(mu_prime.min())


@pytest.mark.parametrize("low, high", [(0.2, 60.0), (0.1, 59.0)])
def test_sweep_must_span_the_stability_rows(low, high):
    with pytest.raises(AalnaError, match="mu needs 0.1 to 60 GHz"):
        rf.lna_sp_figures(sweep(lambda ghz: 25.0, low, high), BAND, STOP)


def test_missing_trace_fails(tmp_path):
    with pytest.raises(AalnaError, match="not found"):
        rf.read_raw(tmp_path / "lna_sp.raw", ["s_1_1"])
    (tmp_path / "lna_sp.raw").write_text("garbled\n")
    with pytest.raises(AalnaError):
        rf.read_raw(tmp_path / "lna_sp.raw", ["s_1_1"])


def test_sparse_step_below_1_ghz_fails():
    rf.lna_sp_figures(sweep(lambda ghz: 25.0), BAND, STOP)
    with pytest.raises(AalnaError, match="49 points a decade"):
        rf.lna_sp_figures(sweep(lambda ghz: 25.0, decade=49), BAND, STOP)
    # one point left out of a dense sweep is a step of a 25th of a decade
    traces = sweep(lambda ghz: 25.0)
    kept = np.arange(traces["frequency"].size) != 20
    with pytest.raises(AalnaError, match="25 points a decade"):
        rf.lna_sp_figures({name: values[kept] for name, values in traces.items()}, BAND, STOP)


def test_step_across_1_ghz_counts_below_it():
    ghz = np.array([0.1 * 10 ** (step / 50) for step in range(50)] + [1.0, 1.1])
    rf.check_dense(ghz * 1e9)
    with pytest.raises(AalnaError, match="from 0.955 to 1.1 GHz"):
        rf.check_dense(np.delete(ghz, -2) * 1e9)
    with pytest.raises(AalnaError, match="no points below 1 GHz"):
        rf.check_dense(np.array([1.0, 1.1]) * 1e9)


@pytest.mark.parametrize("left_out, named", [((10, 30, 31), "from 0.3802 to 0.4365 GHz"),
                                              ((10, 11, 30), "from 0.1514 to 0.1738 GHz")])
def test_widest_step_is_named_in_both_orders(left_out, named):
    ghz = np.delete(np.array([0.1 * 10 ** (step / 50) for step in range(50)] + [1.0]), left_out)
    with pytest.raises(AalnaError, match=f"{named}, 16.7 points a decade"):
        rf.check_dense(ghz * 1e9)


def split(traces, at_ghz=1.0):
    """The part of a sweep up to at_ghz and the part from it, both holding that point."""
    ghz = traces["frequency"] / 1e9
    low, high = ghz <= at_ghz + 1e-9, ghz >= at_ghz - 1e-9
    return {name: values[low] for name, values in traces.items()}, {name: values[high] for name, values in traces.items()}


def test_join_keeps_the_shared_point_once():
    whole = sweep(lambda ghz: 20.0 + ghz)
    joined = rf.join_sweeps(*split(whole))
    for name, values in whole.items():
        assert np.array_equal(joined[name], values)


@pytest.mark.parametrize("shift, message", [
    (1.5e-6, "past the start of raw file at 1 GHz, so the sweeps overlap"),
    (-1.5e-6, "short of the start of raw file at 1 GHz, so the sweeps leave a gap"),
    (0.5e-6, None),
    (-0.5e-6, None),
])
def test_join_refuses_an_overlap_or_a_gap(shift, message):
    low, high = split(sweep(lambda ghz: 25.0))
    # a kHz and a half either way of the shared point, against the 1 kHz tolerance of the band edges
    low["frequency"] = low["frequency"] + np.where(np.arange(low["frequency"].size) == low["frequency"].size - 1,
                                                   shift * 1e9, 0.0)
    if message is None:
        assert rf.join_sweeps(low, high)["frequency"].size == low["frequency"].size + high["frequency"].size - 1
        return
    with pytest.raises(AalnaError, match=message):
        rf.join_sweeps(low, high)


def test_join_refuses_a_wider_overlap_and_unsorted_points():
    low, high = split(sweep(lambda ghz: 25.0), 2.0)
    with pytest.raises(AalnaError, match="overlap"):
        rf.join_sweeps(low, split(sweep(lambda ghz: 25.0))[1])
    turned = {name: values[::-1] for name, values in low.items()}
    with pytest.raises(AalnaError, match="low raw file: the frequencies do not rise"):
        rf.join_sweeps(turned, high)
    swapped = dict(high)
    swapped["frequency"] = high["frequency"].copy()
    swapped["frequency"][[3, 4]] = swapped["frequency"][[4, 3]]
    with pytest.raises(AalnaError, match="^raw file: the frequencies do not rise"):
        rf.join_sweeps(low, swapped)


@pytest.mark.parametrize("change, message", [(2e-6, "s_2_1 at 1 GHz differs"), (0.5e-6, None)])
def test_join_refuses_files_of_two_runs(change, message):
    low, high = split(sweep(lambda ghz: 25.0))
    low["s_2_1"] = low["s_2_1"].copy()
    low["s_2_1"][-1] += change
    if message is None:
        rf.join_sweeps(low, high)
        return
    with pytest.raises(AalnaError, match=message):
        rf.join_sweeps(low, high)
