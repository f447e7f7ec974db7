# ngspice runner

import pytest

from paltrim import spice
from paltrim.kit import load_kit

from conftest import CASES

# The module fixtures run once when the whole file stays on one pytest worker
pytestmark = pytest.mark.xdist_group("test_spice")

DECKS = CASES / "spice"


@pytest.fixture(scope="module")
def fast_kit():
    # SG13G2 loads its models in a tenth of a second, so decks without devices run on it
    return load_kit("ihp-sg13g2")


def run_case(kit, case, vectors, build, control=("op",)):
    return spice.run(kit, case, (DECKS / f"{case}.cir").read_text(), list(control), [vectors], build=build)


def test_good_run(fast_kit, tmp_path):
    result = run_case(fast_kit, "divider", ["v(out)", "i(v1)"], tmp_path)
    print(f"divider: {result.plots}")
    assert result.plots[0]["v(out)"][0] == pytest.approx(0.25)
    assert result.plots[0]["i(v1)"][0] == pytest.approx(-0.25e-3)
    assert result.folder == tmp_path / "ihp-sg13g2" / "runs" / "divider"

    # One thread first in the control block, a fixed seed, the kit's start-up lines
    deck = result.deck.read_text().splitlines()
    assert deck[deck.index(".control") + 1] == "set num_threads=1"
    assert ".option seed=1" in deck
    assert (result.folder / ".spiceinit").read_text().splitlines() == list(fast_kit.spice_init)


@pytest.mark.parametrize("case, reason", [
    ("singular_matrix", "singular matrix"),
    ("gmin_stepping", "failed gmin stepping"),
    ("source_stepping", "failed source stepping"),
    ("transient_op", "fallback to a transient operating point"),
    ("unknown_subcircuit", "ngspice exited with status 1"),
    ("source_loop", "the log shows an error \\(Error: Transient op failed"),
])
def test_failed_run(fast_kit, tmp_path, case, reason):
    with pytest.raises(spice.SimulationError, match=reason) as error:
        run_case(fast_kit, case, ["v(a)"], tmp_path)
    print(f"{case}: {error.value}")
    assert f"{case}.sp" in str(error.value)


@pytest.mark.parametrize("case, alone", [("gmin_stepping", "failed gmin stepping"),
                                         ("transient_op", "fallback to a transient operating point")])
def test_each_message_alone_fails(fast_kit, tmp_path, case, alone):
    """These decks show one message only, so that rule fails the run by itself."""
    with pytest.raises(spice.SimulationError) as error:
        run_case(fast_kit, case, ["v(n)"], tmp_path)
    assert str(error.value).count("the log shows") == 1
    assert alone in str(error.value)


def test_floating_gate_fails(sky130, tmp_path):
    """The cascode with a floating gate exits 0 after a transient operating point."""
    with pytest.raises(spice.SimulationError) as error:
        run_case(sky130, "floating_gate", ["v(casc)"], tmp_path)
    message = str(error.value)
    print(message)
    for reason in ("singular matrix", "failed gmin stepping", "failed source stepping",
                   "fallback to a transient operating point"):
        assert reason in message


def test_missing_vector(fast_kit, tmp_path):
    with pytest.raises(spice.SimulationError, match="vector v\\(nowhere\\) is missing from analysis 1"):
        run_case(fast_kit, "divider", ["v(out)", "v(nowhere)"], tmp_path)


def test_missing_analysis_vectors_refused(fast_kit, tmp_path):
    with pytest.raises(ValueError, match="2 analyses but names vectors for 1"):
        run_case(fast_kit, "divider", ["v(out)"], tmp_path, control=("op", "op"))


def test_each_analysis_is_its_own_plot(fast_kit, tmp_path):
    control = ["op", "alter v1 dc=2", "op"]
    result = spice.run(fast_kit, "divider", (DECKS / "divider.cir").read_text(), control,
                       [["v(out)"], ["v(out)"]], build=tmp_path)
    assert [plot["v(out)"][0] for plot in result.plots] == pytest.approx([0.25, 0.5])


def test_plot_of_another_analysis_fails(fast_kit, tmp_path):
    """A plot written twice must not pass for the next analysis: here the dc write finds the op plot."""
    control = ["op", "dc v1 0 1 0.5", "setplot op1"]
    with pytest.raises(spice.SimulationError, match="analysis 2 \\(dc\\) left the plot 'Operating Point'"):
        spice.run(fast_kit, "divider", (DECKS / "divider.cir").read_text(), control, [["v(out)"], ["v(out)"]],
                  build=tmp_path)


def test_unread_analysis_refused(fast_kit, tmp_path):
    with pytest.raises(ValueError, match="does not read the plot of a pz analysis"):
        run_case(fast_kit, "divider", ["v(out)"], tmp_path, control=("pz out 0 in 0 vol pz",))


def test_circuit_with_its_own_temperature_refused(fast_kit, tmp_path):
    with pytest.raises(ValueError, match="own .temp"):
        spice.run(fast_kit, "own", "R1 a 0 1k\n.temp 85\n", ["op"], [["v(a)"]], build=tmp_path)


def test_control_loop_refused(fast_kit, tmp_path):
    with pytest.raises(ValueError, match="control loop"):
        run_case(fast_kit, "divider", ["v(out)"], tmp_path, control=("foreach value 1 2", "op", "end"))


def test_circuit_with_its_own_control_refused(fast_kit, tmp_path):
    with pytest.raises(ValueError, match="own .control"):
        spice.run(fast_kit, "own", "R1 a 0 1k\n.control\nop\n.endc\n", ["op"], [["v(a)"]], build=tmp_path)


def test_ngspice_missing(fast_kit, tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(spice.SimulationError, match="ngspice is not on PATH"):
        run_case(fast_kit, "divider", ["v(out)"], tmp_path)


@pytest.mark.parametrize("line, reason", [
    ("Warning: singular matrix:  check node f", "singular matrix"),
    ("Warning: Dynamic gmin stepping failed", "failed gmin stepping"),
    ("Warning: True gmin stepping failed", "failed gmin stepping"),
    ("Warning: source stepping failed", "failed source stepping"),
    ("Note: Transient op started", "transient operating point"),
    ("Error: The operating point could not be simulated successfully.", "an error"),
    ("doAnalyses: OP:  Timestep too small; cause unrecorded.", "an error"),
    ("Fatal error: DC Transfer Function: Voltage source named \"vnone\" is not in the circuit", "an error"),
])
def test_log_rules(line, reason):
    found = spice.log_faults(f"Circuit: * deck\nNo. of Data Rows : 1\n{line}\n")
    assert len(found) == 1 and reason in found[0]


def test_clean_log_passes():
    log = ("Note: Starting dynamic gmin stepping\nNote: Dynamic gmin stepping completed\n"
           "Note: Starting source stepping\nNote: Source stepping completed\nNo. of Data Rows : 1\n")
    assert spice.log_faults(log) == []


def test_save_lines_split():
    lines = spice.save_lines([f"v(n{index})" for index in range(901)], per_line=400)
    assert [len(line.split()) - 1 for line in lines] == [400, 400, 101]


def parallel_deck(kit, devices):
    """NMOS devices of w 8 and l 4 at a fixed bias. Each entry of DEVICES is a drain name, a part
    count, and whether the parts are repeated instances or given as the kit gives them."""
    lines = [f"Vg g 0 {0.45 * kit.supply:.3f}"]
    for drain, parts, repeated in devices:
        lines.append(f"V{drain} {drain} 0 {0.5 * kit.supply:.3f}")
        instances = ([(f"X{drain}_{part}", "") for part in range(parts)] if repeated
                     else kit.parallel_parts(f"X{drain}", parts))
        for instance, extra in instances:
            lines.append(f"{instance} {drain} g 0 0 {kit.devices['nmos']} w={kit.size(8)} l={kit.size(4)}{extra}")
    return "\n".join(lines)


def drain_currents(kit, name, devices, build, mismatch=False):
    vectors = [f"i(v{drain})" for drain, _, _ in devices]
    result = spice.run(kit, name, parallel_deck(kit, devices), ["op"], [vectors], mismatch=mismatch, seed=3,
                       build=build)
    return [-float(result.plots[0][vector][0]) for vector in vectors]


def test_multiplied_device_is_its_parts(sky130, tmp_path):
    """A device that the kit multiplies carries the current of its repeated parts, and draws the
    mismatch of its whole area: at one seed, its threshold shift moves the current by half as much
    as that of one part."""
    single, folded, repeated = drain_currents(sky130, "parallel", [("d1", 1, False), ("d4", 4, False),
                                                                    ("r4", 4, True)], tmp_path)
    print(f"one part {single:.6e} A, multiplied by 4 {folded:.6e} A, repeated 4 times {repeated:.6e} A")
    assert folded == pytest.approx(repeated, rel=1e-9) and folded == pytest.approx(4 * single, rel=1e-9)

    # The same seed draws the same sample for the one instance of each deck
    one = drain_currents(sky130, "parallel_one_mm", [("d1", 1, False)], tmp_path, mismatch=True)[0]
    four = drain_currents(sky130, "parallel_four_mm", [("d4", 4, False)], tmp_path, mismatch=True)[0]
    ratio = (four / folded - 1) / (one / single - 1)
    print(f"mismatch shift: one part {one / single - 1:.3e}, multiplied by 4 {four / folded - 1:.3e}, ratio {ratio:.4f}")
    assert abs(one / single - 1) > 1e-3 and ratio == pytest.approx(0.5, abs=0.02)
