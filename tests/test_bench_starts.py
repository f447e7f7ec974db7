# The SG13G2 gm and ac benches against .ac points

import numpy as np
import pytest

from conftest import BUILD
from test_benches import POINTS, ac_gains, check_against_ac_points, check_start_taken, signoff_sim, table


# The codes at which pytest holds both benches to .ac points at every Vctrl point, from the start point and from
# scratch, so that a start point that led to another solution would show: the least and the greatest code, and the
# two codes either side of the step that switches every group. `make bench-starts` runs the same checks at all 31
# codes (pytest's --all-codes).
RISK_CODES = (1, 15, 16, 31)
ALL_CODES = tuple(range(1, 32))
STARTS = ("start", "scratch")


# The logs of the SG13G2 gm and ac benches, each run once on the worker whose group reads it; the
# two groups go to the two workers side by side
GM, AC = pytest.mark.xdist_group("test_bench_starts_gm"), pytest.mark.xdist_group("test_bench_starts_ac")


@pytest.fixture(scope="module")
def gm_log(tmp_path_factory):
    return signoff_sim("gm", tmp_path_factory.mktemp("bench_starts_gm"), "signoff/ota_sg13g2.toml")


@pytest.fixture(scope="module")
def ac_log(tmp_path_factory):
    return signoff_sim("ac", tmp_path_factory.mktemp("bench_starts_ac"), "signoff/ota_sg13g2.toml")


@pytest.fixture
def codes(pytestconfig):
    """The codes held to .ac points: RISK_CODES, or every code under --all-codes."""
    return ALL_CODES if pytestconfig.getoption("all_codes") else RISK_CODES


# Every point of both benches should start from the sizer's point without a fallback
@pytest.mark.parametrize("bench, heading", [pytest.param("gm", "gm_code", marks=GM),
                                            pytest.param("ac", "gain_code", marks=AC)])
def test_sg13g2_benches_start_without_fallback(request, bench, heading):
    check_start_taken(request.getfixturevalue(f"{bench}_log"), heading)


# The SG13G2 gm bench, which sweeps through the states from the sizer's point, against .ac
# points at 1 kHz at ngspice's defaults at each held code and every Vctrl point, solved from
# the same start and from scratch, as the bench read them before.
# At ngspice's default reltol the .ac points solved from the sizer's start stop 2.6e-4 off the bench
# at the high Vctrl point, at every held code, while those from scratch agree within 4e-6: a listed
# miss of that start since the sources' bias took the copy of the buffers' share (commit cfa2968).
MISSED_POINTS = pytest.mark.xfail(strict=True, raises=AssertionError,
                                  reason="listed miss: .ac points at ngspice's defaults from the sizer's start stop 2.6e-4 "
                                         "off the bench at the high Vctrl point")


@GM
@pytest.mark.parametrize("start", [pytest.param("start", marks=MISSED_POINTS), "scratch"])
def test_sg13g2_bench_against_ac_points(sg13g2, gm_log, codes, start, tmp_path):
    check_against_ac_points(sg13g2, gm_log, tmp_path, scratch=start == "scratch", codes=codes)


# The SG13G2 ac bench, which sweeps through the states with Vid at +-20 uV, against .ac points
# at 10 mHz at ngspice's defaults at each held code and every Vctrl point, solved from the
# sizer's start point, as the bench read them before, and from scratch; test_ac_second.py holds
# the SKY130 bench to points from scratch.
@AC
@pytest.mark.parametrize("start", STARTS)
def test_sg13g2_gains_against_ac_points(sg13g2, ac_log, codes, start, tmp_path):
    bench = table(ac_log, ["Index", "gain_code"])
    assert bench.shape == (31, 4) and bench[:, 0].tolist() == list(range(1, 32))
    swept = bench[[code - 1 for code in codes], 1:]
    netlist, params = BUILD / "ihp-sg13g2" / "ota.spice", BUILD / "ihp-sg13g2" / "bench.params"
    gains = np.column_stack([ac_gains(sg13g2, netlist, params, point, tmp_path / point, scratch=start == "scratch",
                                      codes=codes) for point in POINTS])
    for code, row, other in zip(codes, swept, gains):
        for point, bench_gain, point_gain in zip(POINTS, row, other):
            print(f"code {code}, vctrl_{point}: {bench_gain:.5f} dB from the sweep, {point_gain:.5f} dB from .ac "
                  f"points from {'scratch' if start == 'scratch' else 'the start point'}, "
                  f"{bench_gain - point_gain:+.2e} dB apart")
    error = np.abs(swept - gains)
    worst = np.unravel_index(np.argmax(error), error.shape)
    print(f"ihp-sg13g2: largest difference {error.max():.3g} dB at code {codes[worst[0]]}, vctrl_{POINTS[worst[1]]}")
    assert swept == pytest.approx(gains, abs=5e-3)
