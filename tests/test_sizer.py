# Sizer, its built sizing and the quad check

import json
import math
import re
import os
import subprocess
import sys

import numpy as np
import pytest
from scipy.stats import norm

from paltrim import spice
from paltrim.design import load_design
from paltrim.errors import DesignError, PaltrimError
from paltrim.netlist import ota_netlist
from paltrim.quadcheck import LIMIT_PCT, error_pct, holds, load_case
from paltrim.sizer import (BUDGET_CORNERS, DNL_LIMIT, STEP_SIGMAS, SWING, BudgetError, Sizer, _bench, k_factor,
                           load_sizing)

from conftest import BUILD, CASES, KITS, ROOT

# The module fixtures run once when the whole file stays on one pytest worker
pytestmark = pytest.mark.xdist_group("test_sizer")

TERMS = ("tail", "quad strong inversion", "quad drain", "level shifters", "mirror input", "buffer",
         "output cascode", "output sources")

# A node voltage off by this much is a wrong term, not table interpolation
NODE_TOLERANCE = 0.02


def run_module(module, *arguments, cwd):
    result = subprocess.run([sys.executable, "-m", module, *arguments], cwd=cwd, capture_output=True, text=True,
                            env={**os.environ, "PYTHONPATH": str(ROOT)})
    print(result.stdout + result.stderr)
    return result


def linked_build(tmp_path, kit, names=("tables.npz", "mismatch.json")):
    """A build folder that links the built files NAMES of KIT and holds nothing else."""
    build = tmp_path / "build"
    (build / kit).mkdir(parents=True)
    for name in names:
        source = BUILD / kit / name
        assert source.is_file(), f"{source} is missing"
        (build / kit / name).symlink_to(source)
    return build


def built_netlist(kit, sizing):
    """The built ota.spice of KIT, which must be the one that its built sizing gives."""
    netlist = (BUILD / kit.name / "ota.spice").read_text()
    source = (BUILD / kit.name / "sizing.json").relative_to(ROOT)
    assert netlist == ota_netlist(kit, sizing, source), f"build/{kit.name}/ota.spice was not written from its sizing.json"
    return netlist


# K factor
def test_k_factor_is_half_mu_cox_w_over_l():
    wide = k_factor(2e-4, 4.0, 1.0)
    narrow = k_factor(2e-4, 1.0, 4.0)
    print(f"K at W/L = 4/1: {wide:.4g} A/V2, at 1/4: {narrow:.4g} A/V2")
    assert wide == pytest.approx(0.5 * 2e-4 * 4.0, rel=1e-12)
    assert narrow == pytest.approx(0.5 * 2e-4 / 4.0, rel=1e-12)
    assert wide / narrow == pytest.approx(16, rel=1e-12)


# Built sizing of each kit
@pytest.mark.parametrize("kit", KITS)
def test_budget_rows_close(built_sizing, kit):
    rows = built_sizing[kit]["budget"]
    worst = min(rows, key=lambda row: row["margin"])
    print(f"{kit}: {len(rows)} rows, least margin {1000 * worst['margin']:.1f} mV ({worst['term']}, "
          f"{worst['corner']}, {worst['vctrl']} Vctrl)")
    terms = TERMS + ("top cascode",) if built_sizing[kit]["stack"] is not None else TERMS
    assert {(row["corner"], row["vctrl"], row["term"]) for row in rows} == {
        (corner, point, term) for corner in BUDGET_CORNERS for point in ("low", "high") for term in terms}

    # Each figure is rounded to 0.1 mV on its own
    for row in rows:
        assert row["margin"] == pytest.approx(row["available"] - row["needed"], abs=1.5e-4), row
        assert row["margin"] >= 0, row


@pytest.mark.parametrize("kit", KITS)
def test_predicted_gm_follows_code_and_vctrl(built_sizing, kit):
    gm = built_sizing[kit]["predicted"]["gm"]
    for point, values in gm.items():
        print(f"{kit} {point}: gm1 {values['1']:.4g} S, gm16 {values['16']:.4g} S, gm31 {values['31']:.4g} S")
        assert values["16"] / values["1"] == pytest.approx(16, rel=1e-9)
        assert values["31"] / values["1"] == pytest.approx(31, rel=1e-9)
    for code in ("1", "16", "31"):
        assert 0 < gm["low"][code] < gm["nominal"][code] < gm["high"][code]


@pytest.mark.parametrize("kit", KITS)
def test_unit_holds_the_step(built_sizing, kit):
    sizing = built_sizing[kit]
    unit, run = sizing["unit"], sizing["confirmation"]["unit_mismatch"]
    print(f"{kit}: unit {unit['w']:g}/{unit['l']:g} um, predicted step sigma {unit['step_sigma_lsb']:.3f} LSB, "
          f"mismatch run {run['sigma_id_pct']['value']:.2f} % against {run['allowed_sigma_pct']:.2f} % allowed")
    assert STEP_SIGMAS * unit["step_sigma_lsb"] < DNL_LIMIT

    # The allowed spread, worked out again: each mirror exchanges 16 units for 15 at the step,
    # and gm averages the two mirrors, so the step spreads by sqrt(2 * 31) / 2 of one unit's sigma.
    # A one-sided failure probability of 1.25e-4 a sample is 3.66 sigma, which the sizer rounds up to 3.7.
    sigmas = norm.isf(1.25e-4)
    assert 3.6 < sigmas < STEP_SIGMAS
    assert unit["allowed_sigma_pct"] == pytest.approx(100 * 0.5 / (3.7 * math.sqrt(15.5)), rel=1e-4)

    # The run confirms the unit that is drawn
    assert (run["w"], run["l"]) == (sizing["unit_stage"]["mirror_w"], sizing["unit_stage"]["mirror_l"])
    assert run["holds"] is True
    assert run["sigma_id_pct"]["value"] <= run["allowed_sigma_pct"]


@pytest.mark.parametrize("kit", KITS)
def test_confirmation_point_agrees(built_sizing, kit):
    point = built_sizing[kit]["confirmation"]["operating_point"]
    for key in ("gm_c16", "vb"):
        simulated, predicted, error = point["simulated"][key], point["predicted"][key], point["error_pct"][key]
        print(f"{kit} {key}: ngspice {simulated:.4g}, sizer {predicted:.4g}, error {error:+.2f} %")

        # The stored error is ngspice against the sizer, with its sign
        assert error == pytest.approx(100 * (simulated / predicted - 1), abs=0.01)
        assert abs(error) <= 15


# Headroom terms against one ngspice run at ss_cold
@pytest.fixture(scope="module")
def ss_cold(sky130, built_sizing, tmp_path_factory):
    """Three operating points at code 16 and the low Vctrl point: at rest, both inputs up, and the inputs split."""
    sizing = built_sizing["sky130"]
    netlist = built_netlist(sky130, sizing)
    vcm = sizing["vcm"]
    vth4 = sky130.probe("pmos", "xota.xm4", "vth")
    vectors = ["v(xota.tail)", "v(xota.g1)", "v(xota.g4)", "v(xota.d1)", vth4]
    control = [*spice.save_lines(vectors), "op",
               f"alter vip dc={vcm + SWING}", f"alter vin dc={vcm + SWING}", "op",
               f"alter vip dc={vcm - SWING}", "op"]
    process, temp = sky130.tables.points["ss_cold"]
    result = spice.run(sky130, "headroom_ss_cold", _bench(sky130, sizing, netlist, 16, sizing["vctrl"]["low"]), control,
                       [vectors] * 3, process=process, temp=temp, build=tmp_path_factory.mktemp("headroom"))
    rest, raised, split = ({name: float(np.real(plot[name][0])) for name in vectors} for plot in result.plots)
    split["vth4"] = abs(split[vth4])
    rows = {row["term"]: row for row in sizing["budget"] if row["corner"] == "ss_cold" and row["vctrl"] == "low"}
    return rest, raised, split, rows


# The tail clamp at a share of 0.8 already takes part of the tail current at ss_cold with both inputs 75 mV up,
# which the sizer's tail term leaves out, so the quad's common source sits lower than the sizer puts it
CLAMPED_TAIL = pytest.mark.xfail(strict=True, raises=AssertionError,
                                 reason="listed miss: the tail clamp takes part of the tail current at ss_cold with both "
                                        "inputs 75 mV up, and the tail keeps 142 mV where the sizer's term puts 112 mV")


@pytest.mark.parametrize("term", [pytest.param("tail", marks=CLAMPED_TAIL), "quad strong inversion", "level shifters",
                                  "mirror input"])
def test_headroom_terms_at_ss_cold(sky130, built_sizing, ss_cold, term):
    rest, raised, split, rows = ss_cold
    measured = {
        # The tail source keeps VDD - v(tail) with both inputs 75 mV up, where the sizer adds the input rise
        "tail": sky130.supply - raised["v(xota.tail)"],
        # M4 keeps its overdrive with INN 75 mV up and INP 75 mV down, the far end of the linear range
        "quad strong inversion": split["v(xota.tail)"] - split["v(xota.g4)"] - split["vth4"],
        # The level shifter of M1 sits lowest with INP 75 mV down and the steered current on its sink
        "level shifters": split["v(xota.g1)"],
        # The quad drains sit at the units' drain voltage that the cascode bias replica holds
        "mirror input": rest["v(xota.d1)"],
    }
    row = rows[term]
    print(f"{term}: ngspice {1000 * measured[term]:.1f} mV available, sizer {1000 * row['available']:.1f} mV, "
          f"{1000 * row['needed']:.1f} mV needed")
    assert rows["mirror input"]["available"] == built_sizing["sky130"]["unit_drain"]
    assert measured[term] == pytest.approx(row["available"], abs=NODE_TOLERANCE), term


def test_tail_term_without_the_clamp(sky130, built_sizing, tmp_path):
    # The sizer's tail term assumes that the quad takes the whole tail current, so it is held to the same operating
    # point on a copy of the netlist without the clamp's bypass pair, where nothing else takes that current
    sizing = built_sizing["sky130"]
    netlist = built_netlist(sky130, sizing)
    kept = [line for line in netlist.splitlines() if not re.match(r"XMPX[12]\b", line)]
    assert len(kept) == len(netlist.splitlines()) - 2, "the built netlist has no bypass pair XMPX1 and XMPX2"
    vcm = sizing["vcm"]
    vectors = ["v(xota.tail)"]
    control = [*spice.save_lines(vectors), f"alter vip dc={vcm + SWING}", f"alter vin dc={vcm + SWING}", "op"]
    process, temp = sky130.tables.points["ss_cold"]
    result = spice.run(sky130, "tail_without_clamp", _bench(sky130, sizing, "\n".join(kept) + "\n", 16,
                                                            sizing["vctrl"]["low"]),
                       control, [vectors], process=process, temp=temp, build=tmp_path)
    available = sky130.supply - float(np.real(result.plots[0]["v(xota.tail)"][0]))
    row = next(row for row in sizing["budget"]
               if row["corner"] == "ss_cold" and row["vctrl"] == "low" and row["term"] == "tail")
    print(f"tail without the bypass pair: ngspice {1000 * available:.1f} mV available, sizer {1000 * row['available']:.1f} mV")
    assert available == pytest.approx(row["available"], abs=NODE_TOLERANCE)


# Budget refusals
def test_open_budget_is_refused_before_any_run(tmp_path):
    case = CASES / "designs" / "budget_open_sky130.toml"

    # Keep the case two entries away from the real design: four times the target at the same tail,
    # a quarter of the real tail for each S of the quad's gm
    design, real = load_design(case), load_design(ROOT / "designs" / "ota_sky130.toml")
    assert {key for key in real["choice"] if design["choice"][key] != real["choice"][key]} == {"tail_per_quad_gm"}
    assert design["choice"]["tail_per_quad_gm"] == pytest.approx(real["choice"]["tail_per_quad_gm"] / 4)
    assert {key for key in real["target"] if design["target"][key] != real["target"][key]} == {"gm_c16"}
    assert design["target"]["gm_c16"] == pytest.approx(4 * real["target"]["gm_c16"])

    # Size in a build folder that holds only the tables and the mismatch data
    build = linked_build(tmp_path, "sky130")
    result = run_module("paltrim", "size", "--kit", "sky130", "--design", str(case), "--build", str(build),
                        cwd=tmp_path)
    assert result.returncode == 2
    assert "headroom budget does not close: term 'quad strong inversion'" in result.stderr
    assert not (build / "sky130" / "sizing.json").exists()
    assert not (build / "sky130" / "runs").exists()


@pytest.fixture(scope="module")
def sizer(sky130, built_tables, built_mismatch):
    design = load_design(ROOT / "designs" / "ota_sky130.toml")
    return Sizer(sky130, design, built_tables["sky130"], built_mismatch["sky130"])


def row(term, margin):
    return {"corner": "ss_cold", "vctrl": "low", "term": term, "available": round(0.2 + margin, 4), "needed": 0.2,
            "margin": margin}


def test_budget_just_past_the_limit_is_refused(sizer):
    with pytest.raises(BudgetError, match="term 'quad strong inversion' at ss_cold, low Vctrl point") as refused:
        sizer.check_budget([row("tail", 0.05), row("quad strong inversion", -0.001)])
    print(refused.value)


def test_budget_just_inside_the_limit_passes(sizer):
    sizer.check_budget([row("tail", 0.05), row("quad strong inversion", 0.001)])


@pytest.mark.parametrize("order", [1, -1])
def test_budget_names_the_worse_term(sizer, order):
    rows = [row("tail", -0.002), row("level shifters", -0.010)][::order]
    with pytest.raises(BudgetError, match="term 'level shifters'.*margin -10 mV") as refused:
        sizer.check_budget(rows)
    print(refused.value)


# Sizing file refusals
def test_missing_sizing_is_refused(sky130, tmp_path):
    with pytest.raises(PaltrimError, match="does not exist; write it with python -m paltrim size --kit sky130"):
        load_sizing(tmp_path / "sizing.json", sky130)


def test_garbled_sizing_is_refused(sky130, tmp_path):
    path = tmp_path / "sizing.json"
    path.write_text('{"format": 2, "kit": "sky130",')
    with pytest.raises(PaltrimError, match="is not valid JSON .*rerun python -m paltrim size --kit sky130"):
        load_sizing(path, sky130)


def test_sizing_of_another_kit_is_refused(sky130, tmp_path):
    path = tmp_path / "sizing.json"
    path.write_text((BUILD / "ihp-sg13g2" / "sizing.json").read_text())
    with pytest.raises(PaltrimError, match="is not a format-4 sizing of kit sky130"):
        load_sizing(path, sky130)


def test_sizing_lacking_a_key_is_refused(sky130, tmp_path):
    sizing = json.loads((BUILD / "sky130" / "sizing.json").read_text())
    del sizing["budget"]
    path = tmp_path / "sizing.json"
    path.write_text(json.dumps(sizing))
    with pytest.raises(PaltrimError, match="lacks budget; rerun python -m paltrim size --kit sky130"):
        load_sizing(path, sky130)


# Quad check
def test_quad_error_keeps_its_sign():
    high, low = error_pct(1.15e-6, 1.0e-6), error_pct(1.0e-6, 1.15e-6)
    print(f"prediction 15 % above: {high:+.2f} %, below: {low:+.2f} %")
    assert high == pytest.approx(15.0, abs=1e-9)
    assert low == pytest.approx(100 * (1 / 1.15 - 1), abs=1e-9)
    assert low < 0


@pytest.mark.parametrize("error, expected", [(14.9, True), (15.1, False), (-14.9, True), (-15.1, False),
                                             (math.nan, False)])
def test_quad_limit(error, expected):
    assert LIMIT_PCT == 15.0
    assert holds(error) is expected


def write_case(tmp_path, **changes):
    case = {"kit": "sky130", "width": 8.0, "length": 2.0, "tail": 8.0e-6, "gate": 0.3, "vb": 0.1, "drain": 0.3}
    case.update(changes)
    path = tmp_path / "quad.toml"
    path.write_text("".join(f"{key} = {json.dumps(value)}\n" for key, value in case.items() if value is not None))
    return path


def test_missing_quad_case_is_refused(tmp_path):
    with pytest.raises(DesignError, match="does not exist"):
        load_case(tmp_path / "none.toml")


def test_quad_case_lacking_a_key_is_refused(tmp_path):
    with pytest.raises(DesignError, match=r"missing vb\)"):
        load_case(write_case(tmp_path, vb=None))


@pytest.mark.parametrize("value", [0.0, -8.0e-6])
def test_quad_case_needs_positive_values(tmp_path, value):
    with pytest.raises(DesignError, match="'tail' must be a positive number"):
        load_case(write_case(tmp_path, tail=value))


def test_quad_check_of_the_sky130_case(tmp_path):
    build = linked_build(tmp_path, "sky130", names=("tables.npz",))
    result = run_module("paltrim.quadcheck", str(CASES / "quad" / "wl4_sky130.toml"), "--build", str(build),
                        cwd=tmp_path)
    assert result.returncode == 0
    assert "K Vb agrees with the operating point" in result.stdout
    error = float(result.stdout.split("error ")[1].split(" %")[0])
    assert abs(error) <= LIMIT_PCT


# Input noise against a .noise run at code 16, nominal Vctrl, tt
@pytest.fixture(scope="module")
def noise(sky130, built_sizing, tmp_path_factory):
    """Input noise density at 500 kHz, and the quad's channel thermal share of it, both in nV/rtHz.

    The outputs are held at VCM as in the gm bench, and two current-controlled sources turn the
    difference of their currents into the output voltage that .noise needs. One source drives
    both inputs in antiphase, so inoise_spectrum is referred to the differential input.
    """
    sizing = built_sizing["sky130"]
    vcm, vdd = sizing["vcm"], sky130.supply
    netlist = built_netlist(sky130, sizing)
    bits = [f"VB{bit} b{bit} 0 {vdd if 16 >> bit & 1 else 0}" for bit in range(5)]
    circuit = "\n".join([netlist.rstrip("\n"), f"Vdd vdd 0 {vdd}", f"Vcm vcm 0 {vcm}",
                         f"Vctrl vctrl 0 {sizing['vctrl']['nominal']}", f"Ibias ib 0 {sizing['ibias']}",
                         "Vd vd 0 dc 0 ac 1", "Ep inp vcm vd 0 0.5", "En inn vcm vd 0 -0.5",
                         f"Vop outp 0 {vcm}", f"Von outn 0 {vcm}", "Hp hp 0 Vop 1", "Hn diff hp Von -1", *bits,
                         "Xota vdd 0 inp inn outp outn vcm vctrl ib b0 b1 b2 b3 b4 ota", ""])
    quad = [f"onoise.{sky130.tables.probes['pmos'].format(instance=f'xota.xm{index}')[1:]}.id" for index in range(1, 5)]

    # Select the spectrum plot before the write, because ngspice leaves the integrated noise current
    control = ["noise v(diff) vd lin 3 400k 600k 1", "setplot noise1"]
    result = spice.run(sky130, "noise_c16", circuit, control,
                       [["frequency", "inoise_spectrum", "onoise_spectrum", *quad]],
                       build=tmp_path_factory.mktemp("noise"))
    plot = result.plots[0]
    frequency = np.real(plot["frequency"])
    index = int(np.argmin(abs(frequency - 5e5)))
    assert frequency[index] == pytest.approx(5e5)
    total = abs(plot["inoise_spectrum"][index])
    gain = abs(plot["onoise_spectrum"][index]) / total
    share = math.sqrt(sum(abs(plot[name][index]) ** 2 for name in quad)) / gain
    print(f"input noise at 500 kHz: {1e9 * total:.0f} nV/rtHz, quad channel noise {1e9 * share:.0f} nV/rtHz, "
          f"predicted {sizing['predicted']['noise_500k_nv']:.0f} nV/rtHz")
    return {"total": 1e9 * total, "quad": 1e9 * share, "predicted": sizing["predicted"]["noise_500k_nv"]}


def test_quad_noise_against_prediction(noise):
    assert noise["predicted"] / 2 < noise["quad"] < 2 * noise["predicted"]


@pytest.mark.xfail(strict=True, raises=AssertionError,
                   reason="listed miss: ngspice gives about 3.9 uV/rtHz at 500 kHz against 0.75 uV/rtHz predicted; "
                          "equation 7 counts the quad alone, which gives about 1 uV/rtHz, while the four 1/2 um input "
                          "units of the mirrors add about 3.2 uV/rtHz and the output units 1.1 uV/rtHz, about half of "
                          "it flicker")
def test_input_noise_against_prediction(noise):
    assert noise["predicted"] / 2 < noise["total"] < 2 * noise["predicted"]


# DC gain estimate against an open-loop run with the CMFB closed
def test_dc_gain_estimate_against_open_loop(sky130, built_sizing, tmp_path):
    sizing = built_sizing["sky130"]
    netlist = (BUILD / "sky130" / "ota.spice").read_text()
    vcm = sizing["vcm"]
    circuit = _bench(sky130, sizing, netlist, 16, sizing["vctrl"]["low"])
    circuit = circuit.replace(f"Vop outp 0 {vcm}", "Cop outp 0 1p").replace(f"Von outn 0 {vcm}", "Con outn 0 1p")
    result = spice.run(sky130, "dc_gain_check", circuit, ["op", "ac lin 1 1 1"], [["v(outp)"], ["v(outp)", "v(outn)"]],
                       build=tmp_path)
    small = result.plots[1]
    simulated = 20 * np.log10(abs(complex(small["v(outp)"][0] - small["v(outn)"][0])))
    estimate = sizing["predicted"]["dc_gain_db"]["low"]
    print(f"DC gain at code 16, low Vctrl point: estimate {estimate:.1f} dB, ngspice {simulated:.1f} dB")
    assert abs(estimate - simulated) < 3


# Mirror-node pole estimate against the gm bandwidth of an AC sweep. With equal loads on the four
# quad gates the mirror node sets the bandwidth at the high Vctrl point, where Vb is largest.
@pytest.mark.xfail(strict=True, reason="the sweep falls 3 dB at 50.1 MHz (SKY130) and 42.2 MHz (SG13G2) against "
                                       "estimates of 28.2 and 19.7 MHz, which take the whole table cgg of every gate "
                                       "on the mirror node")
@pytest.mark.parametrize("kit", KITS)
def test_mirror_pole_against_gm_bandwidth(kit, built_sizing, tmp_path):
    from paltrim.kit import load_kit
    sizing = built_sizing[kit]
    kit_file = load_kit(kit)
    netlist = (BUILD / kit / "ota.spice").read_text()
    circuit = _bench(kit_file, sizing, netlist, 31, sizing["vctrl"]["high"])
    result = spice.run(kit_file, "gm_bandwidth_check", circuit, ["ac dec 40 1k 1g"], [["frequency", "i(vop)", "i(von)"]],
                       build=tmp_path)
    sweep = result.plots[0]
    frequency = np.real(sweep["frequency"])
    gm = np.abs(0.5 * (sweep["i(vop)"] - sweep["i(von)"]))
    bandwidth = frequency[np.argmax(gm < gm[0] / math.sqrt(2))] / 1e6
    estimate = sizing["unit"]["a1_diode_pole_mhz"]
    print(f"{kit}: gm bandwidth at code 31, high Vctrl point, tt: {bandwidth:.1f} MHz, "
          f"mirror-node pole estimate {estimate:.1f} MHz, row 20 MHz")
    assert gm[0] > 0 and bandwidth < frequency[-1] / 1e6
    assert bandwidth == pytest.approx(estimate, rel=0.3)
