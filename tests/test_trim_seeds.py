# ----------------------------------------------------------------------------
# test_trim_seeds.py  summary table of a many-seed trim run
# ----------------------------------------------------------------------------

import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tools"))
import trim_seeds  # noqa: E402

CASES = ROOT / "tests/cases"
CONFIG = CASES / "trim_seeds.toml"
RUN = CASES / "trim_seeds"


def summary(samples=3, run=RUN):
    limits = trim_seeds.read_limits(CONFIG)
    table = trim_seeds.collect(run, ["slow_cold", "slow_hot"], samples)
    return limits, table


def summary_line(text, row, corner):
    return next(line.split() for line in text.splitlines() if line.startswith(f"{row} {corner}")
                or line.split()[:2] == [row, corner])


def test_worst_figures_in_both_orders():
    limits, table = summary()
    text, failed = trim_seeds.render(RUN, table, limits)

    # largest DNL in the middle at slow_cold and last at slow_hot
    assert summary_line(text, "trim_dnl_noiseless", "slow_cold")[-2:] == ["0.400", "1"]
    assert summary_line(text, "trim_dnl_noiseless", "slow_hot")[-2:] == ["0.340", "1"]
    # smallest SNDR last at slow_cold and first at slow_hot
    assert summary_line(text, "trim_sndr", "slow_cold")[-2:] == ["56.500", "1"]
    assert summary_line(text, "trim_sndr", "slow_hot")[-2:] == ["57.500", "1"]
    assert failed == 3


def test_stretch_row_is_no_miss():
    limits, table = summary()
    assert trim_seeds.misses(table["slow_hot", 1], limits) == []
    assert trim_seeds.misses(table["slow_cold", 2], limits) == ["trim_dnl_noiseless"]
    assert trim_seeds.misses(table["slow_cold", 3], limits) == ["trim_sndr"]


def test_run_without_figures_fails():
    limits, table = summary(samples=4)
    assert table["slow_hot", 3] is None
    assert table["slow_cold", 4] is None
    _, failed = trim_seeds.render(RUN, table, limits)
    assert failed == 5
    assert trim_seeds.main([str(RUN), "--samples", "1", "--corners", "slow_hot",
                            "--config", str(CONFIG)]) == 0
    assert trim_seeds.main([str(RUN), "--samples", "3", "--corners", "slow_hot",
                            "--config", str(CONFIG)]) == 1


def test_garbled_log_and_config_are_refused(tmp_path):
    assert trim_seeds.main([str(CASES / "trim_seeds_garbled"), "--samples", "1",
                            "--corners", "slow_cold", "--config", str(CONFIG)]) == 2
    empty = tmp_path / "empty.toml"
    empty.write_text("kind = 'analog'\n")
    assert trim_seeds.main([str(RUN), "--samples", "1", "--config", str(empty)]) == 2
