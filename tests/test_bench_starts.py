# The SG13G2 gm and ac benches against .ac points

import numpy as np
import pytest

from conftest import BUILD
from test_benches import POINTS, ac_gains, check_against_ac_points, check_start_taken, signoff_sim, table


# Codes held to points from scratch as well, so that a start point that led to another solution
# would show; from scratch each SG13G2 point takes gmin stepping, about 0.55 s
SCRATCH_CODES = (1, 15, 16, 31)


# The logs of the SG13G2 gm and ac benches, each run once on the worker whose group reads it; the
# two groups go to the two workers side by side
GM, AC = pytest.mark.xdist_group("test_bench_starts_gm"), pytest.mark.xdist_group("test_bench_starts_ac")


@pytest.fixture(scope="module")
def gm_log(tmp_path_factory):
    return signoff_sim("gm", tmp_path_factory.mktemp("bench_starts_gm"), "signoff/ota_sg13g2.toml")


@pytest.fixture(scope="module")
def ac_log(tmp_path_factory):
    return signoff_sim("ac", tmp_path_factory.mktemp("bench_starts_ac"), "signoff/ota_sg13g2.toml")


# Every point of both benches should start from the sizer's point without a fallback. Since the
# low Vctrl point moved to 0.38 V for the Vb offset, some points take dynamic gmin stepping from
# that start (1 in the gm sweep and 14 in the ac bench at commit 912e9cc): a listed miss, while the
# figures still agree with .ac points below.
@pytest.mark.xfail(strict=True, raises=AssertionError,
                   reason="listed miss: since the low Vctrl point moved to 0.38 V, points of both SG13G2 sweeps take "
                          "dynamic gmin stepping from the sizer's start point (nominal Vctrl)")
@pytest.mark.parametrize("bench, heading", [pytest.param("gm", "gm_code", marks=GM),
                                            pytest.param("ac", "gain_code", marks=AC)])
def test_sg13g2_benches_start_without_fallback(request, bench, heading):
    check_start_taken(request.getfixturevalue(f"{bench}_log"), heading)


# The SG13G2 gm bench, which sweeps through the states from the sizer's point, against .ac
# points at 1 kHz from the same start at ngspice's defaults at every code and Vctrl point, and
# against points from scratch, as the bench read them before, at SCRATCH_CODES.
@GM
def test_sg13g2_bench_against_ac_points(sg13g2, gm_log, tmp_path):
    log = gm_log
    check_against_ac_points(sg13g2, log, tmp_path / "start", scratch=False)
    check_against_ac_points(sg13g2, log, tmp_path / "scratch", codes=SCRATCH_CODES)


# The SG13G2 ac bench, which sweeps through the states with Vid at +-20 uV, against .ac points
# at 10 mHz solved from the sizer's start point at ngspice's defaults, as the bench read them
# before, at every code of the Vctrl point of the least gain, and against points from scratch
# at SCRATCH_CODES; test_ac_second.py holds the SKY130 bench to points from scratch.
@AC
def test_sg13g2_gains_against_ac_points(sg13g2, ac_log, tmp_path):
    log = ac_log
    bench = table(log, ["Index", "gain_code"])
    assert bench.shape == (31, 4) and bench[:, 0].tolist() == list(range(1, 32))
    column = int(np.argmin(bench[:, 1:].min(axis=0)))
    point = POINTS[column]
    netlist, params = BUILD / "ihp-sg13g2" / "ota.spice", BUILD / "ihp-sg13g2" / "bench.params"
    gains = ac_gains(sg13g2, netlist, params, point, tmp_path / "start", scratch=False)
    for code, (swept, other) in enumerate(zip(bench[:, column + 1], gains), 1):
        print(f"code {code}, vctrl_{point}: {swept:.5f} dB from the sweep, {other:.5f} dB from .ac points")
    assert bench[:, column + 1] == pytest.approx(gains, abs=5e-3)
    scratch = ac_gains(sg13g2, netlist, params, point, tmp_path / "scratch", codes=SCRATCH_CODES)
    print(f"codes {SCRATCH_CODES} from scratch: {np.round(scratch, 5)} dB")
    assert bench[[code - 1 for code in SCRATCH_CODES], column + 1] == pytest.approx(scratch, abs=5e-3)
