# Mismatch data against second measurements

import math

import numpy as np
import pytest

from paltrim import mismatch, spice
from paltrim.kit import MOS_ROLES, load_kit
from paltrim.lookup import RangeError

from conftest import KITS

# The unit stage's make mismatch run: two extracted 4/4 um units at 0.25 uA, 300 samples at tt
UNIT_PAIR_SIGMA_PCT = 2.9


@pytest.mark.parametrize("kit_name", KITS)
def test_coverage(built_mismatch, kit_name):
    kit, points = load_kit(kit_name), built_mismatch[kit_name].points
    for device in MOS_ROLES:
        mine = [point for point in points if point["device"] == device]
        areas = [point["area"] for point in mine]
        levels = sorted({point["gm_id"] for point in mine})
        print(f"{kit_name} {device}: {len(mine)} points, W {sorted({p['w'] for p in mine})}, "
              f"L {sorted({p['l'] for p in mine})}, gm/ID {levels}, area {min(areas)} to {max(areas)} um2")
        assert min(point["w"] for point in mine) == kit.tables.width[0]
        assert min(areas) <= 0.2 and max(areas) >= 20
        assert len(levels) >= 3 and levels[0] <= 8 and levels[-1] >= 20
        for point in mine:
            assert point["samples"] >= 100
            for figure in ("sigma_id_pct", "sigma_vgs_mv"):
                assert point[figure]["low"] < point[figure]["value"] < point[figure]["high"]


@pytest.mark.parametrize("current, passes", [(1.0499e-6, True), (0.9501e-6, True), (1.0501e-6, False),
                                             (0.9499e-6, False), (float("nan"), False)])
def test_held_current_check(current, passes):
    point = mismatch.Bias("nmos", 1.0, 1.0, 0.6, 1e-6, 12.0)
    gate = np.full(100, 0.6)
    if passes:
        mismatch.check_held("probe", point, np.full(100, current), gate)
    else:
        with pytest.raises(spice.SimulationError, match="carry .* A instead of their bias 1e-06 A"):
            mismatch.check_held("probe", point, np.full(100, current), gate)


@pytest.mark.parametrize("offset, passes", [(0.0069, True), (-0.0069, True), (0.0071, False), (-0.0071, False)])
def test_held_gate_check(offset, passes):
    # 100 gates spread by 5 mV allow 5 mV plus 4 x 0.5 mV around the table's Vgs
    point = mismatch.Bias("pmos", 1.0, 1.0, 0.6, 1e-6, 12.0)
    spread = np.tile([-0.005, 0.005], 50) * math.sqrt(99 / 100)
    gate = 0.6 + offset + spread
    if passes:
        mismatch.check_held("probe", point, np.full(100, 1e-6), gate)
    else:
        with pytest.raises(spice.SimulationError, match="gates at .* more than 7.0 mV from the table's 0.6000 V"):
            mismatch.check_held("probe", point, np.full(100, 1e-6), gate)


def test_interval_against_hand_values():
    # For 100 samples the chi-square quantiles give 0.878 and 1.161 times the estimate
    low, high = mismatch.interval(1.0, 100)
    assert low == pytest.approx(0.878, abs=0.001) and high == pytest.approx(1.161, abs=0.001)


@pytest.mark.parametrize("kit_name", KITS)
def test_two_lengths_follow_area_law(built_mismatch, kit_name):
    """At gm/ID = 14 and each width, sigma times sqrt(W L) at L = 1 and 4 um agrees within the intervals."""
    points = {(point["device"], point["w"], point["l"], point["gm_id"]): point for point in built_mismatch[kit_name].points}
    widths = sorted({point["w"] for point in built_mismatch[kit_name].points})
    for device in MOS_ROLES:
        for width in widths:
            short, long = points[(device, width, 1.0, 14.0)], points[(device, width, 4.0, 14.0)]
            for figure in ("sigma_id_pct", "sigma_vgs_mv"):
                scaled = [{key: point[figure][key] * math.sqrt(point["area"]) for key in ("value", "low", "high")}
                          for point in (short, long)]
                print(f"{kit_name} {device} W = {width} um: {figure} x sqrt(WL) at L = 1 and 4 um: "
                      f"{scaled[0]['value']:.3f} [{scaled[0]['low']:.3f}, {scaled[0]['high']:.3f}] and "
                      f"{scaled[1]['value']:.3f} [{scaled[1]['low']:.3f}, {scaled[1]['high']:.3f}]")
                assert scaled[0]["low"] <= scaled[1]["high"] and scaled[1]["low"] <= scaled[0]["high"]


@pytest.mark.parametrize("kit_name", KITS)
def test_current_and_gate_spread_agree(built_mismatch, kit_name):
    """The current spread at fixed Vgs follows from the Vgs spread at fixed current.

    A gate offset x = gm/ID * dVgs scales the current by exp(x), so a normal spread of x gives a
    current spread of sqrt(exp(sigma^2) - 1), which is gm/ID * sigma(Vgs) while it is small.
    """
    worst = (0.0, None)
    for point in built_mismatch[kit_name].points:
        spread = point["gm_id_bias"] * point["sigma_vgs_mv"]["value"] / 1000
        predicted = 100 * math.sqrt(math.expm1(spread ** 2))
        error = abs(point["sigma_id_pct"]["value"] / predicted - 1)
        worst = max(worst, (error, f"{point['device']} {point['w']}/{point['l']} um at gm/ID {point['gm_id']}"),
                    key=lambda pair: pair[0])
    print(f"{kit_name}: sigma of I/I against the spread from sigma of Vgs, worst {100 * worst[0]:.1f} % ({worst[1]})")
    assert worst[0] < 0.1


def test_narrow_device_matches_worse_than_its_area(built_mismatch):
    data = built_mismatch["sky130"]
    narrow = data.sigma("nmos", "sigma_vgs_mv", 0.42, 8.0, 14.0)
    square = data.sigma("nmos", "sigma_vgs_mv", 2.0, 1.68, 14.0)
    print(f"sky130 nfet at gm/ID 14, both 3.36 um2: 0.42/8 um {narrow:.2f} mV, 2/1.68 um {square:.2f} mV")
    assert narrow > 1.2 * square


def test_lookup_at_and_between_grid_points(built_mismatch):
    data = built_mismatch["ihp-sg13g2"]
    point = next(p for p in data.points if (p["device"], p["w"], p["l"], p["gm_id"]) == ("pmos", 1.0, 2.0, 14.0))
    assert data.sigma("pmos", "sigma_id_pct", 1.0, 2.0, 14.0) == pytest.approx(point["sigma_id_pct"]["value"])
    between = data.sigma("pmos", "sigma_vgs_mv", 1.0, 3.0, 14.0)
    bounds = [data.sigma("pmos", "sigma_vgs_mv", 1.0, length, 14.0) for length in (2.0, 4.0)]
    assert min(bounds) < between < max(bounds)
    with pytest.raises(RangeError, match="width = 0.1 um is outside the table's range 0.15 to 4"):
        data.sigma("pmos", "sigma_vgs_mv", 0.1, 2.0, 14.0)
    with pytest.raises(RangeError, match="gm_id = 26 /V is outside"):
        data.sigma("pmos", "sigma_vgs_mv", 1.0, 2.0, 26.0)
    with pytest.raises(RangeError, match="no mismatch figure 'sigma_gm'"):
        data.sigma("pmos", "sigma_gm", 1.0, 2.0, 14.0)


def test_unit_stage_pair(built_tables, sky130, tmp_path):
    """One 4/4 um nfet at 0.25 uA against the unit stage's make mismatch figure for a pair."""
    point = mismatch.measure(sky130, built_tables["sky130"], "nmos", 4.0, 4.0, current=0.25e-6, samples=300,
                             build=tmp_path)
    pair = {key: math.sqrt(2) * point["sigma_id_pct"][key] for key in ("value", "low", "high")}
    print(f"sky130 nfet 4/4 um at 0.25 uA, gm/ID {point['gm_id']:.1f} /V: sigma of I/I {point['sigma_id_pct']}, "
          f"a pair {pair['value']:.2f} % [{pair['low']:.2f}, {pair['high']:.2f}] against {UNIT_PAIR_SIGMA_PCT} %")
    assert pair["low"] <= UNIT_PAIR_SIGMA_PCT <= pair["high"]
