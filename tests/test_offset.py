# Sigma of Vb, its rules, and the tuning study's reading of the runs

import copy
import math

import pytest

from paltrim import offset, tuning
from paltrim.design import load_design
from paltrim.lookup import MismatchData, RangeError
from paltrim.sizer import BUDGET_CORNERS, NOMINAL_CORNER, TUNE_LIMIT, BudgetError, Sizer

from conftest import CASES, KITS, ROOT

# Area-law constants of a made-up mismatch data set, mV um: sigma(Vgs) sqrt(W L) = A + B gm/ID
PMOS_A, PMOS_B = 5.0, 0.05
NMOS_A, NMOS_B = 3.0, 0.02


def synthetic(real):
    """Mismatch data on the real data's grid, with sigma(Vgs) sqrt(W L) a straight line in gm/ID."""
    points = []
    for point in real.points:
        a, b = (PMOS_A, PMOS_B) if point["device"] == "pmos" else (NMOS_A, NMOS_B)
        vgs = (a + b * point["gm_id"]) / math.sqrt(point["w"] * point["l"])
        copied = copy.deepcopy(point)
        copied["sigma_vgs_mv"] = {"low": vgs, "value": vgs, "high": vgs}
        points.append(copied)
    return MismatchData({**real.data, "points": points})


def sized(kit, tables, mismatch, sizing):
    """A sizer holding the built sizing's devices and points, without sizing again."""
    design = load_design(ROOT / "designs" / f"ota_{kit.name}.toml")
    sizer = Sizer(kit, design, tables, mismatch, sizing["sized_gm_c16"], sizing["shifter_scale"], sizing["input_units"])
    sizer.currents()
    sizer.devices = copy.deepcopy(sizing["devices"])
    sizer.drain, sizer.vctrl = sizing["unit_drain"], sizing["vctrl"]
    return sizer


# The quad pair's part against the hand formula, on the built SKY130 sizing at the nominal Vctrl point
def test_quad_pair_part_against_hand_calculation(sky130, built_tables, built_mismatch, built_sizing):
    sizing = built_sizing["sky130"]
    sizer = sized(sky130, built_tables["sky130"], synthetic(built_mismatch["sky130"]), sizing)
    result = offset.vb_sigma(sizer, sizing["vctrl"]["nominal"])

    # gm/ID of M1 and M3 at the sizer's own quad point, which sizing.json records at tt and nominal Vctrl, read
    # at the width of one drawn part
    quad, point = sizing["devices"]["quad"], sizing["predicted"]["quad"]
    tables = built_tables["sky130"]
    part = quad["w"] / quad["parts"]
    levels = [tables.value("pmos", "gm", "tt", quad["l"], part, vsg, point["vds"], 0.0)
              / tables.value("pmos", "id", "tt", quad["l"], part, vsg, point["vds"], 0.0)
              for vsg in (point["vsg1"], point["vsg3"])]

    # Pelgrom: sigma(Vgs) = (A + B gm/ID) / sqrt(W L), gm/ID held to the data's grid of 6 to 24
    area = quad["w"] * quad["l"]
    sigmas = [(PMOS_A + PMOS_B * min(max(level, 6.0), 24.0)) / math.sqrt(area) for level in levels]
    # M1 and M3 of one side, and the mean of the two sides, which halves the variance
    hand = math.hypot(*sigmas) / math.sqrt(2)
    print(f"quad {quad['w']}/{quad['l']} um in {quad['parts']} parts, gm/ID {levels[0]:.2f} and {levels[1]:.2f}: "
          f"{hand:.4f} mV from the formula, {1000 * result['parts']['quad pairs']:.4f} mV from the sum")
    assert 1000 * result["parts"]["quad pairs"] == pytest.approx(hand, rel=1e-3)

    # The parts add as independent offsets
    assert result["sigma"] == pytest.approx(math.sqrt(sum(value ** 2 for value in result["parts"].values())), rel=1e-9)


@pytest.mark.parametrize("kit", KITS)
def test_built_sizing_holds_both_rules(built_sizing, kit):
    record = built_sizing[kit]["vb_offset"]
    for corner in (NOMINAL_CORNER, *BUDGET_CORNERS):
        row = record["corners"][corner]
        print(f"{kit} {corner}: Vb {row['vb_low_mv']:.2f} to {row['vb_high_mv']:.2f} mV, {row['floor']:.2f} sigma at the "
              f"low point, ratio {row['ratio']:.3f}, {row['offset_ratio']:.3f} with the offset")
        assert row["floor"] >= offset.FLOOR_SIGMAS
        if corner in BUDGET_CORNERS:
            assert row["offset_ratio"] >= TUNE_LIMIT
    assert set(record["parts_mv"]["low"]) == {*offset.SIDE_PARTS, *offset.COMMON_PARTS}


# The ratio with the offset in both signs
def test_positive_offset_gives_the_lower_ratio():
    # Equal sigma at both points: raising Vb at both ends lowers the ratio
    lower = offset.offset_ratio(5e-6, 0.06, 0.002, 1e-6, 0.012, 0.002)
    assert lower == pytest.approx((0.06 + 0.0074) / (0.012 + 0.0074), rel=1e-9)


def test_negative_offset_gives_the_lower_ratio():
    # A sigma much larger at the high point than the low point turns the order round
    high, low = 0.06, 0.03
    lower = offset.offset_ratio(4e-6, high, 0.012, 2e-6, low, 0.001)
    assert lower == pytest.approx((high - 3.7 * 0.012) / high / ((low - 3.7 * 0.001) / low) * 2, rel=1e-9)
    assert lower < offset.offset_ratio(4e-6, high, 0.0, 2e-6, low, 0.0)


def test_offset_past_the_low_point_gives_no_ratio():
    assert offset.offset_ratio(4e-6, 0.06, 0.002, 1e-6, 0.0074, 0.002) == 0.0
    assert offset.offset_ratio(4e-6, 0.06, 0.002, 1e-6, 0.00741, 0.002) > 0.0


def test_ratio_just_past_the_limit():
    # (Vb_high + 3.7 sigma) / (Vb_low + 3.7 sigma) on either side of 4 at equal K
    sigma, low = 0.002, 0.010
    edge = 4 * (low + 3.7 * sigma) - 3.7 * sigma
    assert offset.offset_ratio(edge * 1.001 / low, edge * 1.001, sigma, 1.0, low, sigma) >= TUNE_LIMIT
    assert offset.offset_ratio(edge * 0.999 / low, edge * 0.999, sigma, 1.0, low, sigma) < TUNE_LIMIT


def test_area_law_outside_the_data(built_mismatch):
    data = built_mismatch["sky130"]
    inside = data.sigma("nmos", "sigma_vgs_mv", 4.0, 4.0, 14.0)
    # Twice the widest width at the same length: twice the area, sigma over sqrt(2); past the gm/ID
    # grid the edge stands in
    assert data.sigma_by_area("nmos", "sigma_vgs_mv", 8.0, 4.0, 14.0) == pytest.approx(inside / math.sqrt(2), rel=1e-9)
    assert data.sigma_by_area("nmos", "sigma_vgs_mv", 4.0, 4.0, 40.0) == pytest.approx(
        data.sigma("nmos", "sigma_vgs_mv", 4.0, 4.0, 24.0), rel=1e-9)
    with pytest.raises(RangeError):
        data.sigma_by_area("nmos", "sigma_vgs_mv", 0.0, 4.0, 14.0)
    with pytest.raises(RangeError):
        data.sigma_by_area("nmos", "sigma_garbled", 4.0, 4.0, 14.0)


# The study's reading of the runs
TABLE_HEADER = ["Index   gm_code         gm_low          gm_nom          gm_high", "-" * 40]


def log_text(low, high, error=False, rows=31):
    lines = ["Doing analysis", *TABLE_HEADER]
    for index in range(rows):
        code = index + 1
        lines.append(f"{index}\t{code:.10e}\t{code * low:.10e}\t{code * 2 * low:.10e}\t{code * high:.10e}\t")
    lines.append(f"tune_ratio_c16 = {high / low:.10e}")
    if error:
        lines.append("Error: gm vanishes or changes sign between codes or Vctrl points")
    return "\n".join(lines) + "\n"


def study_folder(tmp_path, samples, typical=(1e-9, 6e-9)):
    folder = tmp_path / "gm"
    (folder / "tt").mkdir(parents=True)
    (folder / "tt" / "run.log").write_text(log_text(*typical))
    for number, (low, high, error) in samples.items():
        (folder / f"tt_sample_{number}").mkdir()
        (folder / f"tt_sample_{number}" / "run.log").write_text(log_text(low, high, error))
    return folder


SIZING = {"predicted": {"vb": {"low": 0.010, "nominal": 0.035, "high": 0.060}},
          "vb_offset": {"sigma_mv": {"low": 2.0}, "parts_mv": {"low": {"quad pairs": 1.5}}}}


@pytest.mark.parametrize("order", [(1, 2), (2, 1)])
def test_study_finds_the_least_ratio_and_the_flipped_sample(tmp_path, order):
    low_ratio, flipped = order
    samples = {low_ratio: (1.6e-9, 6e-9, False), flipped: (-0.2e-9, 6e-9, True), 3: (1.0e-9, 6.2e-9, False)}
    result = tuning.study("sky130", study_folder(tmp_path, samples), SIZING)
    assert result["low"] == [low_ratio]
    assert result["flipped"] == [flipped]
    assert result["summary"]["least"] == pytest.approx(6e-9 / 1.6e-9)
    assert [number for number, _ in result["failed"]] == [flipped]
    # Vb of each sample: its low-point gm over the typical K A, with the sizer's Vb of 10 mV at the typical gm
    assert result["measured_vb"][low_ratio] == pytest.approx(0.016)
    assert result["measured_vb"][flipped] == pytest.approx(-0.002)
    text = tuning.report([result], "abc1234")
    assert "abc1234" in text and f"| {low_ratio} |" in text and f"| {flipped} |" in text


def test_agreement_just_past_the_limit():
    assert tuning.agrees(1.2499, 1.0)
    assert tuning.agrees(0.7501, 1.0)
    assert not tuning.agrees(1.2501, 1.0)
    assert not tuning.agrees(0.7499, 1.0)
    with pytest.raises(tuning.StudyError):
        tuning.agrees(0.0, 1.0)


def test_garbled_run_is_refused(tmp_path):
    path = tmp_path / "run.log"
    path.write_text(log_text(1e-9, 6e-9).replace("\t1.6000000000e+01\t", "\t1.6000000000e+01x\t"))
    with pytest.raises(tuning.StudyError, match="unreadable gm row"):
        tuning.read_run(path)
    path.write_text(log_text(1e-9, 6e-9, rows=30))
    with pytest.raises(tuning.StudyError, match="unreadable gm row .tune_ratio_c16"):
        tuning.read_run(path)
    path.write_text("Doing analysis\n")
    with pytest.raises(tuning.StudyError, match="0 gm tables"):
        tuning.read_run(path)


def test_missing_runs_are_refused(tmp_path):
    with pytest.raises(tuning.StudyError, match="no runs"):
        tuning.sample_runs(tmp_path / "absent")
    folder = study_folder(tmp_path, {1: (1e-9, 6e-9, False)})
    (folder / "tt" / "run.log").unlink()
    with pytest.raises(tuning.StudyError, match="no run log"):
        tuning.study("sky130", folder, SIZING)


def test_design_without_floor_is_refused(sky130, built_tables, built_mismatch):
    # The built SKY130 choices with the floor taken away: Vb at the low point follows the steering
    # pair's tail, which spreads too far between ss_cold and ff_hot for both rules at once. Sized at
    # three input units and one quad part it is refused; the sizer, free to take more units than the
    # design's own six, finds the choices at eight units with a quad of three parts, whose larger area
    # lowers sigma(Vb)
    design = load_design(CASES / "designs" / "no_floor_sky130.toml")
    real = load_design(ROOT / "designs" / "ota_sky130.toml")
    assert {key for key in real["choice"] if design["choice"][key] != real["choice"][key]} == {"floor_ratio"}
    from paltrim.sizer import _size_layout, size
    with pytest.raises(BudgetError, match="Vctrl range|Vb offset"):
        _size_layout(sky130, design, built_tables["sky130"], built_mismatch["sky130"], design["target"]["gm_c16"], (),
                     3, 1, 1.0)
    sizing = size(sky130, design, built_tables["sky130"], built_mismatch["sky130"])
    quad = sizing["devices"]["quad"]
    print(f"without the floor: {sizing['input_units']} input units, quad {quad['parts']} x {quad['part_w']:g}/{quad['l']:g} um")
    assert sizing["input_units"] > design["choice"]["input_units"]


# The quad gate nodes' pole at the low Vctrl point
def pole_rows(first, second):
    return [{"corner": "ss_cold", "node": "g1", "pole_mhz": first}, {"corner": "ff_hot", "node": "g3", "pole_mhz": second}]


def test_shifter_pole_just_past_the_limit():
    Sizer.check_shifter_poles(pole_rows(40.01, 90.0))
    with pytest.raises(BudgetError, match="g1 node at ss_cold, low Vctrl point, has its pole at 40.0 MHz"):
        Sizer.check_shifter_poles(pole_rows(39.99, 90.0))


@pytest.mark.parametrize("first, second, node", [(30.0, 35.0, "g1"), (35.0, 30.0, "g3")])
def test_shifter_pole_names_the_slower_node(first, second, node):
    with pytest.raises(BudgetError, match=f"the {node} node"):
        Sizer.check_shifter_poles(pole_rows(first, second))


def test_shifter_pole_against_hand_formula(sky130, built_tables, built_mismatch, built_sizing):
    # gm of the M3 shifter over the gate capacitance of M3 at ff_hot and the low point, from the tables directly
    sizing = built_sizing["sky130"]
    sizer = sized(sky130, built_tables["sky130"], built_mismatch["sky130"], sizing)
    shift = sizer.shifters("ff_hot", sizing["vctrl"]["low"])
    quad = sizing["devices"]["quad"]
    point = sizer.quad_point("ff_hot", quad["w"], quad["l"], shift, sizing["unit_drain"], quad["parts"])
    cgg = quad["parts"] * built_tables["sky130"].value("pmos", "cgg", "ff_hot", quad["l"], quad["part_w"],
                                                       point["vsg3"], point["vds"], 0.0)
    hand = shift["follower_gm3"] / (2 * math.pi * cgg) / 1e6
    recorded = {(row["corner"], row["node"]): row["pole_mhz"] for row in sizing["vb_offset"]["shifter_poles"]}
    print(f"g3 at ff_hot: {hand:.2f} MHz from the formula, {recorded['ff_hot', 'g3']:.2f} MHz in sizing.json")
    assert recorded["ff_hot", "g3"] == pytest.approx(hand, abs=0.01)
    assert min(recorded.values()) >= 40.0
