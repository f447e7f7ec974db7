# The SG13G2 gm bench against .ac points solved from scratch

from test_benches import check_against_scratch, check_start_taken, signoff_sim


# The SG13G2 gm bench, which sweeps through the states from the sizer's point, against .ac
# points solved from scratch at ngspice's defaults, as the bench read them before, at every code
# and Vctrl point; test_benches.py holds the SKY130 bench the same way. The bench must also have
# started every point from the sizer's point without gmin stepping.
def test_sg13g2_bench_against_scratch(sg13g2, tmp_path):
    log = signoff_sim("gm", tmp_path / "bench", "signoff/ota_sg13g2.toml")
    check_start_taken(log)
    check_against_scratch(sg13g2, log, tmp_path)
