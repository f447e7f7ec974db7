# Unit stage bench against a second measurement

import pytest

from paltrim import spice
from paltrim.netlist import unit_stage_netlist

from conftest import BUILD, ROOT

BENCH = ROOT / "benches" / "sky130" / "unit_stage.sp"

# Second measurement in the same run, after the bench's own analyses
CROSS_CHECK = """
let edge_low = dc1.vout_min_v - 0.02
let edge_high = dc1.vout_min_v + 0.02
let edge_target = dc1.target
set low = $&edge_low
set high = $&edge_high
set level = $&edge_target
dc Vout 0.85 0.95 0.1
let iout_pair = -i(Vout)
let rout_dc_mohm = 0.1 / (iout_pair[1] - iout_pair[0]) / 1e6
dc Vout $low $high 0.04
let iout_edge = -i(Vout)
let i_below = iout_edge[0]
let i_above = iout_edge[1]
let target = $level
""".strip().splitlines()

NEED = [["ratio_err_pct", "vout_min_v", "target"], ["rout_mohm"], ["rout_dc_mohm"], ["i_below", "i_above", "target"]]


def bench_parts(kit, unit, iunit):
    """The bench's circuit and control lines, with the unit current set on its own line."""
    lines = BENCH.read_text().splitlines()[1:]
    start, end = lines.index(".control"), lines.index(".endc")
    circuit = [line for line in lines[:start] if line.strip().lower() != ".end"]
    control = [line for line in lines[start + 1:end] if not line.startswith("*")]

    # Set the unit current on the bench's own line, and fail if that line has moved
    default = ".param iunit=1u "
    assert sum(line.startswith(default) for line in circuit) == 1, f"no line starts with {default!r}"
    circuit = [line.replace(default, f".param iunit={iunit} ") for line in circuit]
    netlist = unit_stage_netlist(kit, unit, BUILD / kit.name / "sizing.json")
    text = "\n".join([f".param vdd={kit.supply}", netlist, *circuit])
    return text, control + CROSS_CHECK


@pytest.mark.parametrize("iunit", ["0.25u", "1u"])
def test_bench_against_second_measurement(sky130, built_sizing, tmp_path, iunit):
    circuit, control = bench_parts(sky130, built_sizing["sky130"]["unit_stage"], iunit)
    result = spice.run(sky130, f"unit_bench_{iunit}", circuit, control, NEED,
                       options="reltol=1e-6 abstol=1e-15", build=tmp_path)
    bench, small_signal, difference, edge = ({name: float(plot[name][0].real) for name in names}
                                             for plot, names in zip(result.plots, NEED))
    found = {**bench, **small_signal, **difference, **edge}
    print(f"iunit {iunit}: {found}")
    assert bench["target"] == pytest.approx(0.99 * float(iunit.replace("u", "e-6")), rel=0.01)
    assert edge["target"] == pytest.approx(bench["target"], rel=1e-5)

    # The small-signal output resistance agrees with a DC difference over 100 mV
    assert found["rout_dc_mohm"] > 0
    assert found["rout_mohm"] == pytest.approx(found["rout_dc_mohm"], rel=0.1)

    # The compliance edge is where the current rises through 99 % of its mid value
    assert found["i_below"] < found["target"] < found["i_above"]
    assert abs(found["ratio_err_pct"]) < 1
