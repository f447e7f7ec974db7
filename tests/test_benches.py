# OTA gm and lin benches

import re
import subprocess

import numpy as np
import pytest

from paltrim import spice

from conftest import BUILD, ROOT

# The module fixtures run once when the whole file stays on one pytest worker
pytestmark = pytest.mark.xdist_group("test_benches")

POINTS = ("low", "nom", "high")
NUMBER = r"[-+]?\d[\d.]*(?:[eE][-+]?\d+)?"


def signoff_sim(bench, out, config="signoff/ota_sky130.toml"):
    """Run one bench on the schematic of CONFIG's kit at tt, and return its log."""
    command = ["signoff", "sim", config, bench, "--schematic", "--corner", "tt", "--samples", "0", "--out", str(out)]
    print(f"running {' '.join(command)}")
    done = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    print(done.stdout[-2000:] + done.stderr)
    log = out / "spec" / bench / "tt" / "run.log"
    assert log.is_file(), f"signoff sim {bench} left no log"
    return log.read_text()


def figures(log):
    """The 'name = number' lines, as signoff reads them."""
    return {name: float(value) for name, value in re.findall(rf"(?m)^(\w+) = ({NUMBER})\s*$", log)}


def table(log, header):
    """The rows of the ngspice table under the header line that starts with HEADER."""
    lines = log.splitlines()
    start = next(number for number, line in enumerate(lines) if line.split()[:len(header)] == header)
    rows = []
    for line in lines[start + 2:]:
        if not re.fullmatch(rf"\d+(\s+{NUMBER})+\s*", line):
            break
        rows.append([float(value) for value in line.split()[1:]])
    return np.array(rows)


def cell_deck(kit, netlist, params, code, point, body, extra_ports=""):
    """The cell at CODE and Vctrl POINT with supply, bias and code bits; BODY drives VCM, the inputs and the outputs."""
    bits = [f"Vb{bit} b{bit} 0 {kit.supply if code >> bit & 1 else 0}" for bit in range(5)]
    return "\n".join([
        f".param vdd={kit.supply}",
        f".include {netlist}",
        f".include {params}",
        "Vdd vdd 0 {vdd}",
        "Ibias ib 0 {ibias}",
        f"Vctrl vctrl 0 {{vctrl_{point}}}",
        *bits,
        body.strip("\n"),
        f"Xdut vdd 0 inp inn outp outn vcm vctrl ib b0 b1 b2 b3 b4{extra_ports} ota",
        "",
    ])


# Inputs at VCM +- Vid/2 with 1 V of differential AC, outputs held at VCM
HELD = """
Vcm vcm 0 {vcm}
Vid vid 0 dc 0 ac 1
Einp inp vcm vid 0 0.5
Einn inn vcm vid 0 -0.5
Voutp outp vcm 0
Voutn outn vcm 0
"""


def held_circuit(kit, code, params, point="nom"):
    """The built cell of KIT at CODE and Vctrl POINT, its outputs held at VCM."""
    return cell_deck(kit, BUILD / kit.name / "ota.spice", params, code, point, HELD)


def lin_sweep(log):
    """The listed Vid sweep of code 16 at vctrl_nom, one (Vid, current) row per step."""
    sweep = table(log, ["Index", "lin_vd", "lin_ihalf"])
    assert sweep.shape == (33, 2), f"the lin bench listed a sweep of shape {sweep.shape}"
    return sweep


def bench_values(kit):
    """The .param values of build/KIT/bench.params by name."""
    text = (BUILD / kit.name / "bench.params").read_text()
    return {name: float(value) for name, value in re.findall(r"(\w+)=([-+\d.eE]+)", "\n".join(
        line for line in text.splitlines() if line.startswith(".param")))}


def scratch_params(source, folder):
    """The bench parameters at SOURCE without their .nodeset line, copied into FOLDER."""
    lines = source.read_text().splitlines(keepends=True)
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / "bench_scratch.params"
    path.write_text("".join(line for line in lines if not line.startswith(".nodeset")))
    return path


def state_lines(kit, code, point):
    """alter lines that set CODE and the Vctrl POINT."""
    values = bench_values(kit)
    lines = [f"alter vctrl dc = {values[f'vctrl_{point}']}"]
    lines += [f"alter vb{bit} dc = {kit.supply if code >> bit & 1 else 0}" for bit in range(5)]
    return lines


def ac_gm(kit, folder, states, scratch=True):
    """gm of each (code, point) state from one .ac point at 1 kHz, each solved at ngspice's defaults, from scratch
    or from the start point in bench.params."""
    params = BUILD / kit.name / "bench.params"
    circuit = held_circuit(kit, 0, scratch_params(params, folder) if scratch else params)
    control = []
    for code, point in states:
        control += [*state_lines(kit, code, point), "ac lin 1 1k 1k",
                    "let gm = real(0.5 * (i(voutp) - i(voutn)) / (v(inp) - v(inn)))"]
    print(f"running {len(states)} .ac points on {kit.name} from {'scratch' if scratch else 'the start point'}")
    result = spice.run(kit, "gm_points_scratch" if scratch else "gm_points_start", circuit, control,
                       [["gm"]] * len(states), build=folder)
    return np.array([float(np.real(plot["gm"][0])) for plot in result.plots])


# ngspice's notes when an operating point falls back from its direct Newton step
FALLBACKS = ("Starting dynamic gmin stepping", "Starting spice3 gmin stepping", "Starting source stepping",
             "Transient op started")


def check_start_taken(log, heading="gm_code"):
    """A bench log with the table HEADING, in which ngspice found every net of the start and never fell back from
    the direct Newton step."""
    assert re.search(rf"(?m)^Index\s+{heading}\s", log), f"the log holds no {heading.split('_')[0]} table"
    missing = re.findall(r"(?m)^Warning : Nodeset on non-existent node - (\S+)", log)
    assert not missing, f"the start names nets that the cell lacks: {', '.join(missing)}"
    stepped = sum(log.count(note) for note in FALLBACKS)
    assert stepped == 0, f"{stepped} fallbacks from the direct Newton step (gmin or source stepping, or a transient)"


# Inputs at VCM +- Vid/2 with 1 V of differential AC, 1 pF from each output to ground
LOADED = """
Vcm vcm 0 {vcm}
Vic ic 0 {vcm}
Vid vid 0 dc 0 ac 1
Einp inp ic vid 0 0.5
Einn inn ic vid 0 -0.5
Cp outp 0 1p
Cn outn 0 1p
"""


def ac_gains(kit, netlist, params, point, folder, scratch=True, codes=range(1, 32)):
    """The gain in dB of each of CODES at Vctrl POINT from one .ac point at 10 mHz, each solved at ngspice's
    defaults, from scratch or from the start point in PARAMS."""
    codes = list(codes)
    if scratch:
        circuit = cell_deck(kit, netlist, scratch_params(params, folder), 1, point, LOADED)
    else:
        # the outputs start at VCM, as in the ac bench
        circuit = cell_deck(kit, netlist, params, 1, point, LOADED + ".nodeset v(outp)={vcm} v(outn)={vcm}\n")
    control = []
    for code in codes:
        control += [f"alter vb{bit} dc = {kit.supply if code >> bit & 1 else 0}" for bit in range(5)]
        control += ["ac lin 1 10m 10m", "let gain = db(abs((v(outp) - v(outn)) / (v(inp) - v(inn))))"]
    print(f"running the gain of {len(codes)} codes at vctrl_{point} from {'scratch' if scratch else 'the start point'}")
    result = spice.run(kit, "gain_scratch" if scratch else "gain_start", circuit, control, [["gain"]] * len(codes),
                       build=folder)
    return np.array([float(np.real(plot["gain"][0])) for plot in result.plots])


def check_against_ac_points(kit, log, folder, scratch=True, codes=range(1, 32)):
    """Hold the gm table of a gm bench log at CODES and every Vctrl point to .ac points solved from scratch or
    from the start point, every state within 1e-4."""
    codes = list(codes)
    bench = table(log, ["Index", "gm_code"])[[code - 1 for code in codes], 1:]
    states = [(code, point) for code in codes for point in POINTS]
    points = ac_gm(kit, folder, states, scratch).reshape(len(codes), 3)
    error = np.abs(bench / points - 1)
    start = "scratch" if scratch else "the start point"
    for (code, point), swept, other, apart in zip(states, bench.ravel(), points.ravel(), error.ravel()):
        print(f"code {code}, vctrl_{point}: gm {swept:.7g} S from the bench, {other:.7g} S from .ac points from "
              f"{start}, {apart:.2e} apart")
    worst = np.unravel_index(np.argmax(error), error.shape)
    print(f"{kit.name}: largest difference {error.max():.3g} at code {codes[worst[0]]}, vctrl_{POINTS[worst[1]]}")
    assert error.max() < 1e-4


@pytest.fixture(scope="module")
def gm_log(tmp_path_factory):
    return signoff_sim("gm", tmp_path_factory.mktemp("gm"))


@pytest.fixture(scope="module")
def lin_log(tmp_path_factory):
    return signoff_sim("lin", tmp_path_factory.mktemp("lin"))


def test_gm_figures_by_hand(gm_log):
    printed = figures(gm_log)
    rows = table(gm_log, ["Index", "gm_code"])
    assert rows.shape == (31, 4)
    assert rows[:, 0].tolist() == list(range(1, 32))

    # Check one sign for all 93 points, then work on magnitudes
    signs = np.sign(rows[:, 1:])
    assert np.all(signs == signs[0, 0]) and signs[0, 0] != 0
    gm = {point: np.abs(rows[:, column]) for column, point in enumerate(POINTS, 1)}

    # Recompute each figure at each Vctrl point
    ratio, flat_steps, dnl = {}, 0, {}
    for point, values in gm.items():
        rise = np.diff(values)
        lsb = (values[30] - values[0]) / 30
        ratio[point] = values[30] / values[0]
        flat_steps += int(np.sum(rise <= 0))
        dnl[point] = np.max(np.abs(rise - lsb)) / lsb
        print(f"vctrl_{point}: gm(16) {values[15]:.4g} S, ratio {ratio[point]:.4f}, dnl {dnl[point]:.3g} LSB")

    assert printed["ratio_31_1"] == pytest.approx(min(ratio.values()), rel=1e-3)
    assert printed["nonmonotonic_steps"] == flat_steps
    assert printed["dnl_lsb"] == pytest.approx(max(dnl.values()), rel=1e-3)
    assert printed["tune_ratio_c16"] == pytest.approx(gm["high"][15] / gm["low"][15], rel=1e-3)


def test_lin_figure_by_hand(lin_log):
    printed = figures(lin_log)
    cases = {(int(code), point): float(value)
             for code, point, value in re.findall(rf"(?m)^lin_case (\d+) vctrl_(\w+) ({NUMBER})$", lin_log)}
    assert len(cases) == 9
    assert printed["gm_dev_pct"] == pytest.approx(max(cases.values()), rel=1e-5)

    # Check the sweep: 10 mV steps through Vid = 0, one step past 150 mV either way
    sweep = lin_sweep(lin_log)
    vid, ihalf = sweep[:, 0], sweep[:, 1]
    assert np.allclose(np.diff(vid), 0.01)
    assert abs(vid[len(vid) // 2]) < 1e-12
    assert vid[0] < -0.15 and vid[-1] > 0.15

    # Recompute the deviation of code 16 at vctrl_nom from central differences
    gm = (ihalf[2:] - ihalf[:-2]) / (vid[2:] - vid[:-2])
    deviation = 100 * np.max(np.abs(gm / gm[len(gm) // 2] - 1))
    print(f"code 16, vctrl_nom: gm(0) {gm[len(gm) // 2]:.4g} S, deviation {deviation:.4f} % "
          f"(bench {cases[16, 'nom']} %, figure {printed['gm_dev_pct']} %)")
    assert deviation == pytest.approx(cases[16, "nom"], rel=1e-4)


def vid_sweep(kit, steps, options, folder):
    """Vid and the half difference of the output currents over a DC sweep of Vid by STEPS, at code 16 and vctrl_nom."""
    circuit = held_circuit(kit, 16, BUILD / kit.name / "bench.params")
    control = [f"dc Vid {steps}", "let vd = v(inp) - v(inn)", "let ihalf = 0.5 * (i(voutp) - i(voutn))"]
    result = spice.run(kit, "vid_sweep", circuit, control, [["vd", "ihalf"]], options=options, build=folder)
    return tuple(np.real(result.plots[0][name]) for name in ("vd", "ihalf"))


def test_gm_against_dc_difference(gm_log, sky130, tmp_path):
    bench_gm = abs(table(gm_log, ["Index", "gm_code"])[15, 2])

    # Run the cell at code 16 and vctrl_nom with Vid at -10 mV and +10 mV
    print("running the DC difference at code 16, vctrl_nom")
    vd, ihalf = vid_sweep(sky130, "-0.01 0.01 0.02", "reltol=1e-6 abstol=1e-15", tmp_path)
    assert vd.tolist() == pytest.approx([-0.01, 0.01])
    dc_gm = abs((ihalf[1] - ihalf[0]) / (vd[1] - vd[0]))
    print(f"code 16, vctrl_nom: gm {bench_gm:.5g} S from the bench, {dc_gm:.5g} S from the DC difference")
    assert dc_gm == pytest.approx(bench_gm, rel=0.01)


# The lin bench solves its sweep to reltol 1e-5; the same sweep of code 16 at vctrl_nom solved
# to 1e-6 must give the same deviation
def test_lin_against_tight_sweep(lin_log, sky130, tmp_path):
    bench = lin_sweep(lin_log)
    print("running the Vid sweep of code 16 at vctrl_nom to reltol 1e-6")
    vd, ihalf = vid_sweep(sky130, "-0.16 0.16 0.01", "reltol=1e-6 abstol=1e-13", tmp_path)
    assert vd == pytest.approx(bench[:, 0], abs=1e-9)

    # Compare the deviations of the two sweeps
    deviations = []
    for current in (bench[:, 1], ihalf):
        gm = (current[2:] - current[:-2]) / (vd[2:] - vd[:-2])
        deviations.append(100 * np.max(np.abs(gm / gm[15] - 1)))
    print(f"code 16, vctrl_nom: deviation {deviations[0]:.7f} % from the bench, {deviations[1]:.7f} % at 1e-6")
    assert deviations[0] == pytest.approx(deviations[1], abs=1e-4)


@pytest.fixture
def codes(pytestconfig):
    """Codes 1, 15, 16 and 31, or every code under --all-codes."""
    return range(1, 32) if pytestconfig.getoption("all_codes") else (1, 15, 16, 31)


# The gm bench, started from the sizer's point, against .ac points solved from scratch at
# ngspice's defaults, as the bench read them before, at the held codes and every Vctrl point
def test_gm_against_scratch(gm_log, sky130, tmp_path, codes):
    check_against_ac_points(sky130, gm_log, tmp_path, codes=codes)


# Every operating point of the gm bench at tt starts from the sizer's point and converges from it
def test_gm_bench_takes_the_start(gm_log):
    check_start_taken(gm_log)


# Lines as ngspice writes them, around a gm table
GM_TABLE = "Index   gm_code         gm_low          gm_nom          gm_high\n"
MISSING_NET = "Warning : Nodeset on non-existent node - xdut.vbn, ignored\n"
STEPPING = "Note: Starting dynamic gmin stepping\nNote: Dynamic gmin stepping completed\n"


@pytest.mark.parametrize("log, message", [
    (MISSING_NET + GM_TABLE, "the start names nets that the cell lacks: xdut.vbn"),
    (STEPPING + GM_TABLE, "1 fallbacks from the direct Newton step"),
    ("Note: Starting source stepping\nNote: Transient op started\n" + GM_TABLE, "2 fallbacks from the direct Newton step"),
    ("", "the log holds no gm table"),
    (GM_TABLE.replace("gm_code", "gm_cod"), "the log holds no gm table"),
])
def test_start_check_refuses(log, message):
    with pytest.raises(AssertionError, match=message):
        check_start_taken(log)


def test_start_check_passes_a_clean_log():
    check_start_taken("Note: Simulation executed from .control section\n" + GM_TABLE)


# The ac bench's log is checked for its gain table, which a gm table does not stand in for
def test_start_check_asks_for_its_table():
    gain_table = GM_TABLE.replace("gm_code", "gain_code")
    check_start_taken(gain_table, "gain_code")
    with pytest.raises(AssertionError, match="the log holds no gain table"):
        check_start_taken(GM_TABLE, "gain_code")
