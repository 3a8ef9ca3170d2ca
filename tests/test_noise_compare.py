"""Budget noise equation against the noise bench."""

from pathlib import Path

import pytest

from rudel import budget, noise_compare

CASES = Path(__file__).parent / "cases"


def test_reads_the_noise_row_at_each_corner():
    figures = noise_compare.read_noise(CASES / "noise_values.csv")
    assert figures == {"tt": 80.907, "ss_cold": 73.4924, "ff_hot": 95.7555}


def test_a_missing_corner_fails(tmp_path):
    path = tmp_path / "values.csv"
    lines = (CASES / "noise_values.csv").read_text().splitlines()
    path.write_text("\n".join(line for line in lines if "ff_hot" not in line) + "\n")
    with pytest.raises(ValueError, match="ff_hot"):
        noise_compare.read_noise(path)


def test_a_wrong_unit_fails(tmp_path):
    path = tmp_path / "values.csv"
    path.write_text((CASES / "noise_values.csv").read_text().replace("80.907,pA", "80.907,nA"))
    with pytest.raises(ValueError, match="nA"):
        noise_compare.read_noise(path)


def test_table_sets_the_bench_against_the_simulated_budget():
    figures = {"tt": 80.0, "ss_cold": 70.0, "ff_hot": 90.0}
    text = noise_compare.table(figures, "a test run")
    assert "a test run" in text.splitlines()[0]
    # the run is named in the rendered text too, not only in the comment
    assert "come from a test run." in text.splitlines()[2]
    simulated = budget.input_noise(budget.CORNERS[0], silicon=False).total * 1e12
    ratio = next(line for line in text.splitlines() if line.startswith("Bench against budget"))
    assert float(ratio.split()[3]) == pytest.approx(80.0 / simulated, abs=1e-3)
