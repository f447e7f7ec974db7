# Measurement code of the bench bodies

import math
import re
import shutil
import subprocess

import pytest

from conftest import CASES, ROOT
from paltrim.spice import ITERATION_LIMITS
from test_benches import lin_sweep

BODIES = ROOT / "benches" / "common"
STANDIN = CASES / "benches" / "ota_standin.sp"
NUMBER = r"[-+]?\d[\d.]*(?:[eE][-+]?\d+)?"
POINTS = ("low", "nom", "high")
AC_FIGURES = ("gain_min_db", "gm_bw_c31_mhz", "cmfb_pm_deg", "idd_c31_ua")
GM_FIGURES = ("ratio_31_1", "nonmonotonic_steps", "dnl_lsb", "tune_ratio_c16", "pred_err_c1_pct",
              "pred_err_c16_pct", "pred_err_c31_pct")
LIMITS = {"gain_min_db": ("min", 40), "gm_bw_c31_mhz": ("min", 20), "cmfb_pm_deg": ("min", 45),
          "idd_c31_ua": ("max", 60), "ratio_31_1": ("min", 28), "nonmonotonic_steps": ("max", 0),
          "dnl_lsb": ("max", 0.5), "tune_ratio_c16": ("min", 4), "pred_err_c1_pct": ("max", 15),
          "pred_err_c16_pct": ("max", 15), "pred_err_c31_pct": ("max", 15), "gm_dev_pct": ("max", 5)}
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
    "gm_base": 0.0, "gm_step": 0.0, "step_code": 16, "cubic": 0.0, "cubic_tilt": 0.0,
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


def run_body(tmp_path, body, changes=None, missing=(), bodies=BODIES):
    """Run one bench body of BODIES on the stand-in, and return the exit code and stdout."""
    params = deck_params(changes, missing)
    lines = [f"* {body} bench body on the behavioural OTA stand-in"]
    lines += [f".param {name}={value!r}" for name, value in params.items()]

    # bound the run by ngspice's own iteration counts
    lines += [f".options {ITERATION_LIMITS}"]
    lines += [f".include {STANDIN}", f".include {bodies / f'{body}_body.sp'}", ".end", ""]
    deck = tmp_path / f"{body}.sp"
    deck.write_text("\n".join(lines))
    print(f"running ngspice -b {deck.name} ({body}, changes {changes or {}}, missing {list(missing)})")
    done = subprocess.run(["ngspice", "-b", deck.name], cwd=tmp_path, capture_output=True, text=True)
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


def code_table(log, heading):
    """Rows of code, low, nom and high from the printed table whose first vector is HEADING."""
    lines = log.splitlines()
    start = next(number for number, line in enumerate(lines) if line.split()[:2] == ["Index", heading])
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
    rows = code_table(log, "gain_code")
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
# The ac path reads each gain at 10 mHz, far below the stand-in's output pole. The stand-in is
# linear in Vid, so the dc path reads it from its two Vid points to rounding.
AC_PATHS = {"ac": 1, "dc": 0}
AC_PATH = pytest.mark.parametrize("path", list(AC_PATHS))


def ac_changes(changes=None, path="ac"):
    """Stand-in CHANGES and the gain path of the ac body."""
    return {**(changes or {}), "dc_restarts": AC_PATHS[path]}


@AC_PATH
def test_ac_figures_by_hand(tmp_path, path):
    # code 1 at vctrl_low gives 2 x 8 uS x 10 MOhm = 160, and 40 + 31 x 0.4 + 2 x 1.15 + 1 = 55.7 uA
    hand = hand_figures(deck_params())
    assert hand == pytest.approx({"gain_min_db": 44.082, "gm_bw_c31_mhz": 30, "cmfb_pm_deg": 54.322,
                                  "idd_c31_ua": 55.7}, abs=1e-3)

    code, log = run_body(tmp_path, "ac", ac_changes(path=path))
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
@AC_PATH
def test_gain_worst_code(tmp_path, changes, worst, expected, path):
    params = deck_params(changes)
    others = [gain_db(params, code, point) for code in range(1, 32) for point in POINTS if (code, point) != worst]
    assert gain_db(params, *worst) == pytest.approx(expected, abs=0.01)
    assert gain_db(params, *worst) < min(others)

    code, log = run_body(tmp_path, "ac", ac_changes(changes, path))
    assert code == 0
    printed = check_ac_log(log, params)
    assert printed["gain_min_db"] == pytest.approx(expected, abs=0.01)


@pytest.mark.parametrize("changes", [
    {"bw_low": 25e6, "bw_nom": 35e6, "bw_high": 45e6},
    {"bw_low": 45e6, "bw_nom": 35e6, "bw_high": 25e6},
], ids=["low_least", "high_least"])
def test_gm_bandwidth_worst_point(tmp_path, changes):
    code, log = run_body(tmp_path, "ac", ac_changes(changes))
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

    code, log = run_body(tmp_path, "ac", ac_changes(changes))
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
@AC_PATH
def test_ac_figure_past_limit(tmp_path, changes, figure, expected, path):
    params = deck_params(changes)
    hand = hand_figures(params)
    assert hand[figure] == pytest.approx(expected, abs=0.01)
    assert [name for name in AC_FIGURES if not passes(name, hand[name])] == [figure]

    code, log = run_body(tmp_path, "ac", ac_changes(changes, path))
    assert code == 0
    printed = check_ac_log(log, params)
    print(f"{figure} = {printed[figure]:.4f} printed, {hand[figure]:.4f} from the formula, limit {LIMITS[figure]}")
    assert [name for name in AC_FIGURES if not passes(name, printed[name])] == [figure]


@pytest.mark.parametrize("name", [*BENCH, "dc_restarts"])
def test_ac_missing_parameter(tmp_path, name):
    expect_failure(*run_body(tmp_path, "ac", ac_changes(), missing=[name]))


@pytest.mark.parametrize("changes, error", [
    ({"gcm": 1e-8}, "below 1 at 0.1 Hz"),
    ({"gcm": 1.0, "cm_low": 10e9, "cm_nom": 10e9, "cm_high": 10e9}, "stays above 1 up to 1 GHz"),
    ({"bw_high": 5e9}, "gm stays within 3 dB up to 1 GHz at vctrl_high"),
    ({"idd_fixed": -100e-6}, "gave no figure"),
], ids=["cmfb_below_unity", "cmfb_no_crossing", "gm_flat", "supply_reversed"])
def test_ac_garbled_input(tmp_path, changes, error):
    code, log = run_body(tmp_path, "ac", ac_changes(changes))
    expect_failure(code, log)
    assert re.search(rf"(?m)^Error: .*{error}", log)


# A CMFB loop of the wrong sign has T = -T0 at 0.1 Hz and is unstable; its margin must come out negative
def test_ac_cmfb_wrong_sign(tmp_path):
    code, log = run_body(tmp_path, "ac", ac_changes({"gcm": -1e-3}))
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


# gm bench
# The stand-in's gm rises 4, 10 and 20 uS per code at the three points, on a base of 0.2 uS,
# with an extra 0.5 uS from code 16 up. Each prediction is off the stand-in's gm by its spread.
GM_STANDIN = {"gm_low": 4e-6, "gm_nom": 10e-6, "gm_high": 20e-6, "gm_base": 0.2e-6, "gm_step": 0.5e-6}
PRED_CODES = (1, 16, 31)
PRED_SPREAD = {(1, "low"): 0.05, (1, "nom"): -0.03, (1, "high"): 0.02,
               (16, "low"): -0.04, (16, "nom"): 0.06, (16, "high"): 0.01,
               (31, "low"): 0.03, (31, "nom"): 0.02, (31, "high"): -0.07}

# The ac path reads gm at 1 kHz, 1.1e-9 below its DC value at a 30 MHz gm pole. Without the
# cubic term the stand-in is linear in Vid, so the dc path reads it to rounding.
GM_PATHS = {"ac": 1, "dc": 0}
GM_TOLERANCE = {"ratio_31_1": {"rel": 1e-8}, "nonmonotonic_steps": {"abs": 1e-9}, "dnl_lsb": {"abs": 1e-7},
                "tune_ratio_c16": {"rel": 1e-8}, "pred_err_c1_pct": {"abs": 1e-6},
                "pred_err_c16_pct": {"abs": 1e-6}, "pred_err_c31_pct": {"abs": 1e-6}}
GM_REL = 1e-8


def gm_value(params, code, point):
    """Small-signal gm of the stand-in at Vid = 0, with its sign."""
    gm = code * params[f"gm_{point}"] + params["gm_base"]
    return gm + params["gm_step"] if code >= params["step_code"] else gm


def gm_changes(changes=None, spread=None, path=1):
    """Stand-in CHANGES over GM_STANDIN, predictions off its gm by SPREAD, and the gm path."""
    stand_in = {**GM_STANDIN, **(changes or {})}
    params = deck_params(stand_in)
    predictions = {f"gm_pred_c{code}_{point}": abs(gm_value(params, code, point)) * (1 + share)
                   for (code, point), share in {**PRED_SPREAD, **(spread or {})}.items()}
    return {**stand_in, **predictions, "dc_restarts": path}


def point_figures(params, point):
    """Ratio, falling steps and DNL over the codes at one Vctrl point."""
    gm = [abs(gm_value(params, code, point)) for code in range(1, 32)]
    rise = [upper - lower for lower, upper in zip(gm, gm[1:])]
    lsb = (gm[30] - gm[0]) / 30
    return {"ratio": gm[30] / gm[0], "falling": sum(step <= 0 for step in rise),
            "dnl": max(abs(step - lsb) for step in rise) / abs(lsb)}


def gm_figures(params):
    """The seven gm figures, each the worst over the three Vctrl points."""
    points = {point: point_figures(params, point) for point in POINTS}
    gm_c16 = {point: abs(gm_value(params, 16, point)) for point in POINTS}
    result = {
        "ratio_31_1": min(points[point]["ratio"] for point in POINTS),
        "nonmonotonic_steps": sum(points[point]["falling"] for point in POINTS),
        "dnl_lsb": max(points[point]["dnl"] for point in POINTS),
        "tune_ratio_c16": gm_c16["high"] / gm_c16["low"],
    }
    for code in PRED_CODES:
        errors = [abs(abs(gm_value(params, code, point)) / params[f"gm_pred_c{code}_{point}"] - 1)
                  for point in POINTS]
        result[f"pred_err_c{code}_pct"] = 100 * max(errors)
    return result


def pred_error_pct(spread):
    # gm / pred - 1 for a prediction of gm (1 + s)
    return 100 * abs(spread) / (1 + spread)


def check_gm_log(log, params):
    """Compare every gm table row and printed figure with the closed form."""
    printed = figures(log)
    assert set(GM_FIGURES) <= set(printed), f"missing figures, printed {printed}"

    # gm table with its sign
    rows = code_table(log, "gm_code")
    assert [row[0] for row in rows] == list(range(1, 32))
    for code, *measured in rows:
        expected = [gm_value(params, int(code), point) for point in POINTS]
        assert measured == pytest.approx(expected, rel=GM_REL), f"gm at code {code}"

    # figures over the three points
    expected = gm_figures(params)
    for name in GM_FIGURES:
        print(f"{name} {printed[name]:.8g} printed, {expected[name]:.8g} from the formula")
        assert printed[name] == pytest.approx(expected[name], **GM_TOLERANCE[name]), name
    return printed


def run_gm(tmp_path, changes=None, spread=None):
    """Run the gm body through both gm paths, check each, and return the figures of the ac path."""
    printed = {}
    for name, path in GM_PATHS.items():
        folder = tmp_path / name
        folder.mkdir()
        deck_changes = gm_changes(changes, spread, path)
        code, log = run_body(folder, "gm", deck_changes)
        assert code == 0, f"{name} path exit code"
        printed[name] = check_gm_log(log, deck_params(deck_changes))

    # compare the paths
    for name in GM_FIGURES:
        assert printed["dc"][name] == pytest.approx(printed["ac"][name], **GM_TOLERANCE[name]), name
    return printed["ac"]


def failing(values):
    return [name for name in GM_FIGURES if not passes(name, values[name])]


def test_gm_figures_from_formula(tmp_path):
    # ratio (124 + 0.7) / 4.2 at vctrl_low, DNL 29 x 0.5 / 120.5 there, tune 320.7 / 64.7
    expected = {"ratio_31_1": 29.6905, "nonmonotonic_steps": 0, "dnl_lsb": 0.12033, "tune_ratio_c16": 4.95672,
                "pred_err_c1_pct": pred_error_pct(0.05), "pred_err_c16_pct": pred_error_pct(0.06),
                "pred_err_c31_pct": pred_error_pct(-0.07)}
    closed = gm_figures(deck_params(gm_changes()))
    assert closed == pytest.approx(expected, abs=1e-4)

    printed = run_gm(tmp_path)
    assert failing(printed) == []


# each figure just on the failing side of its limit, the others passing
@pytest.mark.parametrize("changes, spread, figures_failing, value", [
    # (124.5 + 0.467) / 4.467 at vctrl_low
    ({"gm_base": 0.467e-6}, None, ["ratio_31_1"], 27.9756),
    # 29 x 2.13 / (120 + 2.13) at vctrl_low, a wide step at code 16
    ({"gm_step": 2.13e-6}, None, ["dnl_lsb"], 0.50577),
    # 29 x 2.04 / (120 - 2.04), a narrow step
    ({"gm_step": -2.04e-6}, None, ["dnl_lsb"], 0.50153),
    # code 16 falls by 0.5 uS at vctrl_low alone; a flat or falling step is a DNL of 1 LSB or more
    ({"gm_step": -4.5e-6}, None, ["nonmonotonic_steps", "dnl_lsb"], 1),
    # (16 x 16.05 + 0.7) / 64.7
    ({"gm_high": 16.05e-6}, None, ["tune_ratio_c16"], 3.97991),
    ({}, {(1, "low"): 0.178}, ["pred_err_c1_pct"], pred_error_pct(0.178)),
    ({}, {(16, "nom"): -0.1312}, ["pred_err_c16_pct"], pred_error_pct(-0.1312)),
    ({}, {(31, "high"): 0.178}, ["pred_err_c31_pct"], pred_error_pct(0.178)),
], ids=["ratio", "dnl_wide", "dnl_narrow", "falling_step", "tune_ratio", "pred_c1", "pred_c16", "pred_c31"])
def test_gm_figure_past_limit(tmp_path, changes, spread, figures_failing, value):
    closed = gm_figures(deck_params(gm_changes(changes, spread)))
    assert closed[figures_failing[0]] == pytest.approx(value, abs=1e-4)
    assert failing(closed) == figures_failing

    printed = run_gm(tmp_path, changes, spread)
    print(f"failing {failing(printed)}, limits {[LIMITS[name] for name in figures_failing]}")
    assert failing(printed) == figures_failing


# Reverse the gm over the points so that ratio and DNL are worst at vctrl_high. The tune ratio
# is gm_high over gm_low at code 16, so it falls to 64.7 / 320.7 and fails.
@pytest.mark.parametrize("changes, spread, worst, tune", [
    ({}, {}, {"ratio": "low", "dnl": "low", 1: "low", 31: "high"}, 4.95672),
    ({"gm_low": 20e-6, "gm_high": 4e-6},
     {(1, "low"): 0.02, (1, "high"): 0.05, (31, "low"): -0.07, (31, "high"): 0.03},
     {"ratio": "high", "dnl": "high", 1: "high", 31: "low"}, 0.20175),
], ids=["rising_gm", "falling_gm"])
def test_gm_worst_point(tmp_path, changes, spread, worst, tune):
    params = deck_params(gm_changes(changes, spread))
    points = {point: point_figures(params, point) for point in POINTS}
    errors = {code: {point: abs(abs(gm_value(params, code, point)) / params[f"gm_pred_c{code}_{point}"] - 1)
                     for point in POINTS} for code in (1, 31)}
    assert min(POINTS, key=lambda point: points[point]["ratio"]) == worst["ratio"]
    assert max(POINTS, key=lambda point: points[point]["dnl"]) == worst["dnl"]
    assert max(POINTS, key=errors[1].get) == worst[1]
    assert max(POINTS, key=errors[31].get) == worst[31]

    printed = run_gm(tmp_path, changes, spread)
    assert printed["ratio_31_1"] == pytest.approx(points[worst["ratio"]]["ratio"], rel=1e-8)
    assert printed["dnl_lsb"] == pytest.approx(points[worst["dnl"]]["dnl"], abs=1e-7)
    assert printed["pred_err_c1_pct"] == pytest.approx(100 * errors[1][worst[1]], abs=1e-6)
    assert printed["pred_err_c31_pct"] == pytest.approx(100 * errors[31][worst[31]], abs=1e-6)
    assert printed["tune_ratio_c16"] == pytest.approx(tune, abs=1e-5)


# a falling step at code 16 where gm rises less per code than the step takes away
@pytest.mark.parametrize("step, count", [(-4.5e-6, 1), (-12e-6, 2), (-21e-6, 3)],
                         ids=["low", "low_nom", "all_points"])
def test_gm_falling_steps(tmp_path, step, count):
    printed = run_gm(tmp_path, {"gm_step": step})
    assert printed["nonmonotonic_steps"] == count


# gm of one sign everywhere is read by its magnitude
def test_gm_inverted_sign(tmp_path):
    inverted = {name: -value for name, value in GM_STANDIN.items() if name.startswith("gm_")}
    printed = run_gm(tmp_path, inverted)
    assert printed == pytest.approx(gm_figures(deck_params(gm_changes())), rel=1e-8, abs=1e-6)


# The dc path reads the secant over Vid = +-5 mV, g (1 + a h^2) for I = g (v + a v^3) with
# h = 5 mV, where the ac path reads g. The body solves each current to reltol 1e-5 and abstol
# 1e-12 A, about 1e-5 of the 10 mV difference here, so each gm row is held to the secant within
# 3e-5, the margin that the body states for the cell itself. That moves a prediction error by
# up to 3e-3 % and a DNL by up to 2e-3 LSB between the paths.
def test_gm_paths_with_cubic(tmp_path):
    changes = {"cubic": -0.4, "cubic_tilt": 0.5}
    logs = {}
    for name, path in GM_PATHS.items():
        folder = tmp_path / name
        folder.mkdir()
        code, logs[name] = run_body(folder, "gm", gm_changes(changes, path=path))
        assert code == 0, f"{name} path exit code"
    check_gm_log(logs["ac"], deck_params(gm_changes(changes)))

    # compare the dc path with the ac path and the secant's closed form
    for (code, *ac_row), (_, *dc_row) in zip(code_table(logs["ac"], "gm_code"), code_table(logs["dc"], "gm_code")):
        cubic = changes["cubic"] * (1 + changes["cubic_tilt"] * (code - 16) / 15)
        secant = [value * (1 + cubic * 0.005 ** 2) for value in ac_row]
        assert dc_row == pytest.approx(secant, rel=3e-5), f"gm at code {code}"
    ac_figures, dc_figures = figures(logs["ac"]), figures(logs["dc"])
    print(f"ac path {ac_figures}, dc path {dc_figures}")
    for name in GM_FIGURES:
        assert dc_figures[name] == pytest.approx(ac_figures[name], rel=5e-5, abs=5e-3), name


@pytest.mark.parametrize("changes", [
    {"gm_base": -6e-6},
    {"gm_high": -20e-6},
    {"gm_base": -4e-6},
], ids=["code1_low_negative", "high_negative", "code1_low_zero"])
@pytest.mark.parametrize("path", ["ac", "dc"])
def test_gm_sign_change(tmp_path, changes, path):
    code, log = run_body(tmp_path, "gm", gm_changes(changes, path=GM_PATHS[path]))
    expect_failure(code, log)
    assert "Error: gm vanishes or changes sign between codes or Vctrl points" in log


@pytest.mark.parametrize("name", [*BENCH, "dc_restarts", "gm_pred_c16_nom"])
def test_gm_missing_parameter(tmp_path, name):
    expect_failure(*run_body(tmp_path, "gm", gm_changes(), missing=[name]))


# Deliberate test bug, applied to a copy of the bodies: the Gray code loses its top bit, so two
# states share a slot and one slot keeps no state. Both bodies must refuse the map.
@pytest.mark.parametrize("body", ["gm", "ac"])
def test_state_slots_refuse_a_broken_map(tmp_path, body):
    bodies = tmp_path / "bodies"
    shutil.copytree(BODIES, bodies)
    slots = bodies / "state_slots.sp"
    text = slots.read_text()
    assert text.count("while rest gt 0") == 1
    slots.write_text(text.replace("while rest gt 0", "while rest gt 1"))
    changes = gm_changes() if body == "gm" else ac_changes()
    code, log = run_body(tmp_path, body, changes, bodies=bodies)
    expect_failure(code, log)
    assert "Error: the state slots are not a one-to-one map" in log


# lin bench
LIN_STANDIN = {"cubic": -0.4, "cubic_tilt": 0.5}
LIN_CASES = [(code, point) for point in POINTS for code in PRED_CODES]
LIN_VID = [round(-0.16 + 0.01 * step, 2) for step in range(33)]

# The body echoes each case to six significant digits
LIN_REL = 1e-5
LIN_ABS = 1e-4

# The DC sweep through the cases, and the transient staircase that serves a kit in HSPICE
# compatibility
LIN_PATHS = pytest.mark.parametrize("path", [0, 1], ids=["sweep", "transient"])


def cubic_at(params, code):
    return params["cubic"] * (1 + params["cubic_tilt"] * (code - 16) / 15)


def lin_current(params, code, point, vid):
    return gm_value(params, code, point) * (vid + cubic_at(params, code) * vid ** 3)


def lin_deviation_pct(params, code):
    # Central differences over h = 10 mV give g (1 + a (3 v^2 + h^2)), so against Vid = 0 the
    # deviation is 3 a v^2 / (1 + a h^2), largest at 150 mV.
    a = cubic_at(params, code)
    return 100 * abs(3 * a * 0.15 ** 2 / (1 + a * 0.01 ** 2))


def lin_cases(log):
    pattern = rf"(?m)^lin_case (\d+) vctrl_(\w+) ({NUMBER})\s*$"
    return {(int(code), point): float(value) for code, point, value in re.findall(pattern, log)}


def check_lin_log(log, params):
    """Compare gm_dev_pct, each case and the code 16 sweep with the closed form."""
    printed = figures(log)
    assert "gm_dev_pct" in printed, f"missing figure, printed {printed}"

    # deviation of each case
    cases = lin_cases(log)
    assert set(cases) == set(LIN_CASES)
    for (code, point), value in cases.items():
        expected = lin_deviation_pct(params, code)
        print(f"lin_case {code} vctrl_{point} {value} printed, {expected:.6g} from the formula")
        assert value == pytest.approx(expected, rel=LIN_REL, abs=LIN_ABS), f"code {code}, vctrl_{point}"

    # sweep of code 16 at vctrl_nom
    sweep = lin_sweep(log)
    assert [vid for vid, _ in sweep] == pytest.approx(LIN_VID, abs=1e-9)
    expected = [lin_current(params, 16, "nom", vid) for vid in LIN_VID]
    assert [current for _, current in sweep] == pytest.approx(expected, rel=LIN_REL, abs=1e-15)

    expected = max(lin_deviation_pct(params, code) for code in PRED_CODES)
    print(f"gm_dev_pct {printed['gm_dev_pct']:.6f} printed, {expected:.6f} from the formula")
    assert printed["gm_dev_pct"] == pytest.approx(expected, rel=LIN_REL, abs=1e-9)
    return printed


# a stand-in without the cubic term has no deviation
@LIN_PATHS
def test_lin_linear_stand_in(tmp_path, path):
    code, log = run_body(tmp_path, "lin", {"dc_restarts": path})
    assert code == 0
    printed = check_lin_log(log, deck_params())
    assert printed["gm_dev_pct"] == pytest.approx(0, abs=1e-6)


@LIN_PATHS
def test_lin_figures_from_formula(tmp_path, path):
    # 300 x 0.6 x 0.0225 / (1 - 0.6e-4) at code 31
    params = deck_params(LIN_STANDIN)
    assert [lin_deviation_pct(params, code) for code in PRED_CODES] == pytest.approx([1.35003, 2.70011, 4.05024],
                                                                                     abs=1e-5)

    code, log = run_body(tmp_path, "lin", {**LIN_STANDIN, "dc_restarts": path})
    assert code == 0
    printed = check_lin_log(log, params)
    assert passes("gm_dev_pct", printed["gm_dev_pct"])


# the tilt puts the largest cubic term, a = -0.75, on code 31 or on code 1
@pytest.mark.parametrize("changes, worst", [
    ({"cubic": -0.5, "cubic_tilt": 0.5}, 31),
    ({"cubic": -0.5, "cubic_tilt": -0.5}, 1),
], ids=["code31", "code1"])
@LIN_PATHS
def test_lin_worst_code(tmp_path, changes, worst, path):
    params = deck_params(changes)
    assert max(PRED_CODES, key=lambda code: lin_deviation_pct(params, code)) == worst

    code, log = run_body(tmp_path, "lin", {**changes, "dc_restarts": path})
    assert code == 0
    check_lin_log(log, params)
    cases = lin_cases(log)
    largest = max(cases.values())
    assert {code for (code, _), value in cases.items() if value == pytest.approx(largest, rel=LIN_REL)} == {worst}


# 300 x 0.75 x 0.0225 / (1 - 0.75e-4) is just past the limit, and a = -0.73 just inside
@pytest.mark.parametrize("cubic, value", [(-0.75, 5.06288), (-0.73, 4.92786)], ids=["past", "inside"])
@LIN_PATHS
def test_lin_limit(tmp_path, cubic, value, path):
    params = deck_params({"cubic": cubic})
    assert lin_deviation_pct(params, 16) == pytest.approx(value, abs=1e-5)

    code, log = run_body(tmp_path, "lin", {"cubic": cubic, "dc_restarts": path})
    assert code == 0
    printed = check_lin_log(log, params)
    assert passes("gm_dev_pct", printed["gm_dev_pct"]) == passes("gm_dev_pct", value)


@pytest.mark.parametrize("name", [*BENCH, "dc_restarts"])
def test_lin_missing_parameter(tmp_path, name):
    expect_failure(*run_body(tmp_path, "lin", {"dc_restarts": 0}, missing=[name]))
