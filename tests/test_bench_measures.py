# Measurement code of the ac and noise bench bodies

import math
import re
import subprocess

import pytest

from conftest import CASES, ROOT

BODIES = ROOT / "benches" / "common"
STANDIN = CASES / "benches" / "ota_standin.sp"
NUMBER = r"[-+]?\d[\d.]*(?:[eE][-+]?\d+)?"
POINTS = ("low", "nom", "high")
AC_FIGURES = ("gain_min_db", "gm_bw_c31_mhz", "cmfb_pm_deg", "idd_c31_ua")
LIMITS = {"gain_min_db": ("min", 40), "gm_bw_c31_mhz": ("min", 20), "cmfb_pm_deg": ("min", 45),
          "idd_c31_ua": ("max", 60)}
CLOAD = 1e-12
BOLTZMANN = 1.380649e-23
KELVIN = 300.15

# Tolerances cover the bench's interpolation between its points, 10 per decade. A sweep of
# single poles from 30 MHz to 1 GHz gave at most 0.66 % on a gm bandwidth (always low),
# 0.22 % on a CMFB unity frequency and 0.12 deg on a margin.
BANDWIDTH_REL = 1e-2
UNITY_REL = 5e-3
MARGIN_ABS = 0.2

BENCH = {"vdd": 1.8, "vcm": 0.9, "ibias": 1e-6, "vctrl_low": 0.8, "vctrl_nom": 0.95, "vctrl_high": 1.15}
STANDIN_DEFAULTS = {
    "rout": 10e6, "rout_noisy": 1, "gd": 0.0,
    "gm_low": 8e-6, "gm_nom": 10e-6, "gm_high": 12e-6,
    "bw_low": 30e6, "bw_nom": 35e6, "bw_high": 40e6, "bw_tilt": 0.5,
    "cm_low": 180e6, "cm_nom": 220e6, "cm_high": 260e6, "cm_tilt": 0.0, "gcm": 1e-3,
    "idd_fixed": 40e-6, "idd_code": 0.4e-6, "idd_vctrl": 2e-6, "rbias": 100e3,
}


def deck_params(changes=None, missing=()):
    """Bench and stand-in parameters with CHANGES applied and the MISSING names left out."""
    params = {**BENCH, **STANDIN_DEFAULTS, **(changes or {})}
    params["split_low"] = 0.5 * (BENCH["vctrl_low"] + BENCH["vctrl_nom"])
    params["split_high"] = 0.5 * (BENCH["vctrl_nom"] + BENCH["vctrl_high"])
    return {name: value for name, value in params.items() if name not in missing}


def run_body(tmp_path, body, changes=None, missing=()):
    """Run one bench body on the stand-in, and return the exit code and stdout."""
    params = deck_params(changes, missing)
    lines = [f"* {body} bench body on the behavioural OTA stand-in"]
    lines += [f".param {name}={value!r}" for name, value in params.items()]
    lines += [f".include {STANDIN}", f".include {BODIES / f'{body}_body.sp'}", ".end", ""]
    deck = tmp_path / f"{body}.sp"
    deck.write_text("\n".join(lines))
    print(f"running ngspice -b {deck.name} ({body}, changes {changes or {}}, missing {list(missing)})")
    done = subprocess.run(["ngspice", "-b", deck.name], cwd=tmp_path, capture_output=True, text=True,
                          timeout=60)
    (tmp_path / f"{body}.log").write_text(done.stdout + done.stderr)
    return done.returncode, done.stdout


def figures(log):
    return {name: float(value) for name, value in re.findall(rf"(?m)^(\w+) = ({NUMBER})\s*$", log)}


def margin_cases(log):
    pattern = rf"(?m)^cmfb_case (\d+) vctrl_(\w+) unity ({NUMBER}) Hz margin ({NUMBER}) deg$"
    return {(int(code), point): (float(unity), float(margin))
            for code, point, unity, margin in re.findall(pattern, log)}


def bandwidth_cases(log):
    return {point: float(value) for point, value in re.findall(rf"(?m)^gm_bw_case vctrl_(\w+) ({NUMBER}) Hz$", log)}


def gain_table(log):
    """Rows of code, low, nom and high from the printed gain table."""
    lines = log.splitlines()
    start = next(number for number, line in enumerate(lines) if line.split()[:2] == ["Index", "gain_code"])
    rows = []
    for line in lines[start + 2:]:
        if not re.fullmatch(rf"\d+(\s+{NUMBER})+\s*", line):
            break
        rows.append([float(value) for value in line.split()[1:]])
    return rows


def passes(name, value):
    kind, limit = LIMITS[name]
    return value >= limit if kind == "min" else value <= limit


def expect_failure(code, log):
    printed = figures(log)
    print(f"exit code {code}, figures {printed}, errors {re.findall(r'(?m)^Error: .*$', log)}")
    assert code != 0 or not printed


# hand calculations
def gain_db(params, code, point):
    # half circuit: code gm_POINT into rout parallel to 2 gd code^2, doubled for the pair
    gm = code * params[f"gm_{point}"]
    return 20 * math.log10(2 * gm / (1 / params["rout"] + 2 * params["gd"] * code ** 2))


def cmfb_loop(params, code, point):
    """Unity frequency and phase margin of T = gcm rout / ((1 + s/p1)(1 + s/p2))."""
    gain = params["gcm"] * params["rout"]
    first = 1 / (2 * math.pi * params["rout"] * CLOAD)
    second = params[f"cm_{point}"] * (1 + params["cm_tilt"] * (code - 16) / 15)

    # solve (1 + x/p1^2)(1 + x/p2^2) = T0^2 for x = f^2
    a, b, c = 1 / (first * second) ** 2, 1 / first ** 2 + 1 / second ** 2, 1 - gain ** 2
    unity = math.sqrt((-b + math.sqrt(b * b - 4 * a * c)) / (2 * a))
    margin = 180 - math.degrees(math.atan(unity / first) + math.atan(unity / second))
    return unity, margin


def supply_ua(params):
    # core current at code 31 and vctrl_high, plus the bias current fed through rbias
    core = params["idd_fixed"] + 31 * params["idd_code"] + params["idd_vctrl"] * params["vctrl_high"]
    return (core + params["ibias"]) * 1e6


def noise_nv(params):
    # thermal noise of both rout to the differential output, over a gain of 2 gm Z, at code 16
    pole = params["bw_nom"] * (1 + params["bw_tilt"] * 15 / 30)
    gm = 16 * params["gm_nom"] / abs(complex(1, 500e3 / pole))
    return math.sqrt(8 * BOLTZMANN * KELVIN / params["rout"]) / (2 * gm) * 1e9


def hand_figures(params):
    """The four ac figures, worst over the codes and Vctrl points that the bench visits."""
    return {
        "gain_min_db": min(gain_db(params, code, point) for code in range(1, 32) for point in POINTS),
        "gm_bw_c31_mhz": min(params[f"bw_{point}"] for point in POINTS) / 1e6,
        "cmfb_pm_deg": min(cmfb_loop(params, code, point)[1] for code in (1, 16, 31) for point in POINTS),
        "idd_c31_ua": supply_ua(params),
    }


def check_ac_log(log, params):
    """Compare every printed ac figure, table row and echo line with the hand calculation."""
    printed = figures(log)
    assert set(AC_FIGURES) <= set(printed), f"missing figures, printed {printed}"
    hand = hand_figures(params)

    # gain table and its least value
    rows = gain_table(log)
    assert [row[0] for row in rows] == list(range(1, 32))
    for code, *measured in rows:
        expected = [gain_db(params, int(code), point) for point in POINTS]
        assert measured == pytest.approx(expected, abs=1e-4), f"gain at code {code}"
    print(f"gain_min_db {printed['gain_min_db']:.4f} printed, {hand['gain_min_db']:.4f} from the formula")
    assert printed["gain_min_db"] == pytest.approx(hand["gain_min_db"], abs=1e-4)

    # gm bandwidth at each point, and the least
    bandwidth = bandwidth_cases(log)
    assert set(bandwidth) == set(POINTS)
    for point in POINTS:
        expected = params[f"bw_{point}"]
        assert bandwidth[point] == pytest.approx(expected, rel=BANDWIDTH_REL), f"gm bandwidth, vctrl_{point}"
    print(f"gm_bw_c31_mhz {printed['gm_bw_c31_mhz']:.4f} printed, {hand['gm_bw_c31_mhz']:.4f} from the formula")
    assert printed["gm_bw_c31_mhz"] == pytest.approx(hand["gm_bw_c31_mhz"], rel=BANDWIDTH_REL)

    # CMFB unity frequency and margin at each case, and the least margin
    cases = margin_cases(log)
    assert set(cases) == {(code, point) for code in (1, 16, 31) for point in POINTS}
    for (code, point), (unity, margin) in cases.items():
        expected_unity, expected_margin = cmfb_loop(params, code, point)
        assert unity == pytest.approx(expected_unity, rel=UNITY_REL), f"CMFB unity, code {code}, vctrl_{point}"
        assert margin == pytest.approx(expected_margin, abs=MARGIN_ABS), f"CMFB margin, code {code}, vctrl_{point}"
    print(f"cmfb_pm_deg {printed['cmfb_pm_deg']:.3f} printed, {hand['cmfb_pm_deg']:.3f} from the formula")
    assert printed["cmfb_pm_deg"] == pytest.approx(hand["cmfb_pm_deg"], abs=MARGIN_ABS)

    print(f"idd_c31_ua {printed['idd_c31_ua']:.4f} printed, {hand['idd_c31_ua']:.4f} from the formula")
    assert printed["idd_c31_ua"] == pytest.approx(hand["idd_c31_ua"], rel=1e-6)
    return printed


# ac bench
def test_ac_figures_by_hand(tmp_path):
    # code 1 at vctrl_low gives 2 x 8 uS x 10 MOhm = 160, and 40 + 31 x 0.4 + 2 x 1.15 + 1 = 55.7 uA
    hand = hand_figures(deck_params())
    assert hand == pytest.approx({"gain_min_db": 44.082, "gm_bw_c31_mhz": 30, "cmfb_pm_deg": 54.322,
                                  "idd_c31_ua": 55.7}, abs=1e-3)

    code, log = run_body(tmp_path, "ac")
    assert code == 0
    printed = check_ac_log(log, deck_params())
    assert all(passes(name, printed[name]) for name in AC_FIGURES)


# gd = 0 leaves the gain rising with the code, and a large gd makes it fall
@pytest.mark.parametrize("changes, worst, expected", [
    # 2 x 6 uS x 10 MOhm = 120
    ({"gm_low": 6e-6}, (1, "low"), 41.58),
    # 2 x 31 x 16 uS / (0.1 uS + 2 x 4 nS x 961) = 127.4
    ({"gd": 4e-9, "gm_low": 24e-6, "gm_nom": 20e-6, "gm_high": 16e-6}, (31, "high"), 42.10),
], ids=["code1_low", "code31_high"])
def test_gain_worst_code(tmp_path, changes, worst, expected):
    params = deck_params(changes)
    others = [gain_db(params, code, point) for code in range(1, 32) for point in POINTS if (code, point) != worst]
    assert gain_db(params, *worst) == pytest.approx(expected, abs=0.01)
    assert gain_db(params, *worst) < min(others)

    code, log = run_body(tmp_path, "ac", changes)
    assert code == 0
    printed = check_ac_log(log, params)
    assert printed["gain_min_db"] == pytest.approx(expected, abs=0.01)


@pytest.mark.parametrize("changes", [
    {"bw_low": 25e6, "bw_nom": 35e6, "bw_high": 45e6},
    {"bw_low": 45e6, "bw_nom": 35e6, "bw_high": 25e6},
], ids=["low_least", "high_least"])
def test_gm_bandwidth_worst_point(tmp_path, changes):
    code, log = run_body(tmp_path, "ac", changes)
    assert code == 0
    printed = check_ac_log(log, deck_params(changes))
    assert printed["gm_bw_c31_mhz"] == pytest.approx(25, rel=BANDWIDTH_REL)


# cm_tilt moves the second CMFB pole down at code 1 when positive and at code 31 when negative
@pytest.mark.parametrize("changes, worst", [
    ({"cm_low": 150e6, "cm_nom": 220e6, "cm_high": 300e6, "cm_tilt": 0.2}, (1, "low")),
    ({"cm_low": 300e6, "cm_nom": 220e6, "cm_high": 150e6, "cm_tilt": -0.2}, (31, "high")),
], ids=["code1_low", "code31_high"])
def test_cmfb_margin_worst_case(tmp_path, changes, worst):
    params = deck_params(changes)

    # second pole 0.8 x 150 MHz, unity near 115 MHz
    assert cmfb_loop(params, *worst)[1] == pytest.approx(46.24, abs=0.01)

    code, log = run_body(tmp_path, "ac", changes)
    assert code == 0
    printed = check_ac_log(log, params)
    cases = margin_cases(log)
    assert min(cases, key=lambda case: cases[case][1]) == worst
    assert printed["cmfb_pm_deg"] == pytest.approx(46.24, abs=MARGIN_ABS)


# each figure just on the failing side of its limit, the others passing
@pytest.mark.parametrize("changes, figure, expected", [
    # code 1 at vctrl_low: 2 x 4.886 uS x 10 MOhm = 97.72
    ({"gm_low": 4.886e-6}, "gain_min_db", 39.80),
    ({"bw_nom": 19.8e6}, "gm_bw_c31_mhz", 19.80),
    # second pole at 110 MHz, unity near 112 MHz
    ({"cm_low": 110e6}, "cmfb_pm_deg", 44.57),
    # 44.8 + 31 x 0.4 + 2 x 1.15 + 1 (bias)
    ({"idd_fixed": 44.8e-6}, "idd_c31_ua", 60.50),
], ids=["gain", "gm_bandwidth", "cmfb_margin", "supply_current"])
def test_ac_figure_past_limit(tmp_path, changes, figure, expected):
    params = deck_params(changes)
    hand = hand_figures(params)
    assert hand[figure] == pytest.approx(expected, abs=0.01)
    assert [name for name in AC_FIGURES if not passes(name, hand[name])] == [figure]

    code, log = run_body(tmp_path, "ac", changes)
    assert code == 0
    printed = check_ac_log(log, params)
    print(f"{figure} = {printed[figure]:.4f} printed, {hand[figure]:.4f} from the formula, limit {LIMITS[figure]}")
    assert [name for name in AC_FIGURES if not passes(name, printed[name])] == [figure]


@pytest.mark.parametrize("name", list(BENCH))
def test_ac_missing_parameter(tmp_path, name):
    expect_failure(*run_body(tmp_path, "ac", missing=[name]))


@pytest.mark.parametrize("changes, error", [
    ({"gcm": 1e-8}, "below 1 at 0.1 Hz"),
    ({"gcm": 1.0, "cm_low": 10e9, "cm_nom": 10e9, "cm_high": 10e9}, "stays above 1 up to 1 GHz"),
    ({"bw_high": 5e9}, "gm stays within 3 dB up to 1 GHz at vctrl_high"),
    ({"idd_fixed": -100e-6}, "gave no figure"),
], ids=["cmfb_below_unity", "cmfb_no_crossing", "gm_flat", "supply_reversed"])
def test_ac_garbled_input(tmp_path, changes, error):
    code, log = run_body(tmp_path, "ac", changes)
    expect_failure(code, log)
    assert re.search(rf"(?m)^Error: .*{error}", log)


# A CMFB loop of the wrong sign has T = -T0 at 0.1 Hz and is unstable; its margin must come out negative
def test_ac_cmfb_wrong_sign(tmp_path):
    code, log = run_body(tmp_path, "ac", {"gcm": -1e-3})
    printed = figures(log)
    print(f"exit code {code}, cmfb_pm_deg {printed.get('cmfb_pm_deg')}")
    assert not passes("cmfb_pm_deg", printed.get("cmfb_pm_deg", 0))


# noise bench
# A weak CMFB loop leaves the common-mode noise on each output, which the differential noise
# must not see. A gm pole near 500 kHz makes the figure depend on the frequency.
@pytest.mark.parametrize("changes", [
    {},
    {"rout": 2.5e6, "gm_nom": 5e-6},
    {"gcm": 1e-6},
    {"bw_nom": 0.4e6},
], ids=["default", "quarter_rout_half_gm", "weak_cmfb", "gm_pole_600k"])
def test_noise_by_hand(tmp_path, changes):
    params = deck_params(changes)

    # sqrt(8 kT / 10 MOhm) / (2 x 16 x 10 uS) = 0.180 nV/rtHz by default
    if not changes:
        assert noise_nv(params) == pytest.approx(0.17994, rel=1e-4)

    code, log = run_body(tmp_path, "noise", changes)
    assert code == 0
    printed = figures(log)
    print(f"vn_500k_nv {printed.get('vn_500k_nv')} printed, {noise_nv(params):.6f} from the formula")
    assert printed["vn_500k_nv"] == pytest.approx(noise_nv(params), rel=1e-4)


@pytest.mark.parametrize("name", ["vdd", "vcm", "ibias", "vctrl_nom"])
def test_noise_missing_parameter(tmp_path, name):
    expect_failure(*run_body(tmp_path, "noise", missing=[name]))


def test_noise_without_source(tmp_path):
    code, log = run_body(tmp_path, "noise", {"rout_noisy": 0})
    expect_failure(code, log)
    assert "Error: no input-referred noise at 500 kHz" in log
