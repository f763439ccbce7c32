import pytest

from burstamp import crossed
from burstamp.crossed import Column, CrossedError, Crossing

CONFIG = """
[[corner]]
name = "tt"
process = "tt"
vdd = 1.8
temp = 27

[[corner]]
name = "slow_low"
process = "ss"
vdd = 1.62
temp = -40
res = "low"
cap = "low"

[[corner]]
name = "fast_high"
process = "ff"
vdd = 1.98
temp = -40
"""


def printed(root, bench, folder, text, log="run.log"):
    path = root / f"{bench}_{folder.split('_vdd_')[0].split('_lo_offset_')[0]}" / "spec" / bench / folder
    path.mkdir(parents=True, exist_ok=True)
    (path / log).write_text(text)


def test_crossings_leave_out_the_locked_corners(tmp_path):
    (tmp_path / "crossed.toml").write_text(CONFIG)
    found = crossed.read_crossings(tmp_path / "crossed.toml")
    assert [crossing.name for crossing in found] == ["slow_low", "fast_high"]
    assert found[0].passives == "low" and found[1].passives == "typical"


def test_a_configuration_without_crossings_fails(tmp_path):
    (tmp_path / "crossed.toml").write_text(CONFIG.split("[[corner]]\nname = \"slow_low\"")[0])
    with pytest.raises(CrossedError, match="no crossing"):
        crossed.read_crossings(tmp_path / "crossed.toml")


def test_stress_column_takes_the_run_at_the_stress_supply(tmp_path):
    slow = Crossing("slow_low", "ss", 1.62, -40, "low")
    printed(tmp_path, "wake", "slow_low", "nfet_max_v = 1.70\n", "post.log")
    printed(tmp_path, "wake", "slow_low_vdd_1.98", "nfet_max_v = 1.93\n", "post.log")
    stress = Column("wake", "nfet_max_v", "", 3, variant="vdd")
    own = Column("wake", "nfet_max_v", "", 3)
    assert crossed.value(tmp_path, stress, slow) == pytest.approx(1.93)
    assert crossed.value(tmp_path, own, slow) == pytest.approx(1.70)


def test_stress_column_at_a_crossing_already_at_the_stress_supply(tmp_path):
    fast = Crossing("fast_high", "ff", 1.98, -40, "typical")
    printed(tmp_path, "wake", "fast_high", "nfet_max_v = 1.95\n", "post.log")
    assert crossed.value(tmp_path, Column("wake", "nfet_max_v", "", 3, variant="vdd"), fast) == pytest.approx(1.95)


@pytest.mark.parametrize("first, second", [(-62.0, 30.0), (30.0, -62.0)])
def test_magnitude_worst_keeps_its_sign_either_way_round(tmp_path, first, second):
    slow = Crossing("slow_low", "ss", 1.62, -40, "low")
    printed(tmp_path, "hold", "slow_low_lo_offset_-0.01", f"held_mv = {first}\n")
    printed(tmp_path, "hold", "slow_low_lo_offset_0.01", f"held_mv = {second}\n")
    column = Column("hold", "held_mv", "", 1, variant="lo_offset", worst="magnitude")
    assert crossed.value(tmp_path, column, slow) == pytest.approx(-62.0)


def test_a_run_without_its_figure_fails(tmp_path):
    slow = Crossing("slow_low", "ss", 1.62, -40, "low")
    printed(tmp_path, "chain", "slow_low", "drain_eff_pct = 45\n")
    with pytest.raises(CrossedError, match="pout_dbm"):
        crossed.value(tmp_path, Column("chain", "pout_dbm", "", 2), slow)


def test_a_garbled_figure_fails(tmp_path):
    slow = Crossing("slow_low", "ss", 1.62, -40, "low")
    printed(tmp_path, "chain", "slow_low", "pout_dbm = 12.x\n")
    with pytest.raises(CrossedError, match="unparsed"):
        crossed.value(tmp_path, Column("chain", "pout_dbm", "", 2), slow)


def test_a_bench_that_was_not_run_is_written_as_not_run(tmp_path):
    (tmp_path / "crossed.toml").write_text(CONFIG)
    output = tmp_path / "crossed.rst"
    crossed.write(tmp_path, tmp_path / "crossed.toml", output, "make crossed-corners")
    text = output.read_text()
    assert "not run" in text and "These benches were not run: chain at slow_low" in text
