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


def sweep(s21_db_of_ghz, low=0.1, high=60.0, step=0.1, s11=0.1, s22=0.2, s12=1e-3):
    ghz = np.round(np.arange(low, high + step / 2, step), 6)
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
    low = sweep(lambda ghz: 30.0 if ghz < 0.15 else 10.0)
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
