import os
import shutil
import subprocess
import sys

import pytest

from benches.logic import BenchError, read_figures

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
BENCH = os.path.join(ROOT, "benches", "logic.py")
FAULT = os.path.join(ROOT, "tests", "faults", "logic_cycle12_bit.patch")


def case():
    with open(os.path.join(ROOT, "tests", "cases", "logic_run.log")) as handle:
        return handle.read()


def test_figures_of_a_run():
    assert read_figures(case()) == {"failures": 0, "reset_unknowns": 0}
    text = case().replace("failures = 0", "failures = 12").replace("reset_unknowns = 0", "reset_unknowns = 3")
    assert read_figures(text) == {"failures": 12, "reset_unknowns": 3}


@pytest.mark.parametrize("figure", ["failures", "reset_unknowns"])
def test_a_missing_figure_fails(figure):
    with pytest.raises(BenchError):
        read_figures(case().replace(f"{figure} = 0\n", ""))


def test_a_garbled_or_repeated_figure_fails():
    with pytest.raises(BenchError):
        read_figures(case().replace("failures = 0", "failures = -1"))
    with pytest.raises(BenchError):
        read_figures(case().replace("failures = 0", "failures = x"))
    with pytest.raises(BenchError):
        read_figures(case() + "reset_unknowns = 0\n")


def copy_rtl(tmp_path):
    shutil.copytree(os.path.join(ROOT, "rtl"), tmp_path / "rtl")
    return tmp_path / "rtl" / "sar_logic.sv"


def run_bench(tmp_path, rtl):
    result = subprocess.run([sys.executable, BENCH, "--rtl", str(rtl), "--conversions", "100",
                             str(tmp_path / "run")],
                            env={key: value for key, value in os.environ.items() if key != "SIGNOFF_DIR"},
                            capture_output=True, text=True)
    assert result.returncode == 0, result.stdout
    return read_figures(result.stdout)


def test_bench_passes_the_logic(tmp_path):
    assert run_bench(tmp_path, copy_rtl(tmp_path)) == {"failures": 0, "reset_unknowns": 0}


def test_bench_fails_on_the_planted_fault(tmp_path):
    rtl = copy_rtl(tmp_path)
    with open(FAULT) as handle:
        subprocess.run(["patch", "-p1", "--quiet"], stdin=handle, cwd=tmp_path, check=True)
    assert run_bench(tmp_path, rtl)["failures"] > 0


def test_reset_test_counts_a_register_without_reset(tmp_path):
    # A deliberate test bug in a copy: the last code bit loses its reset value.
    rtl = copy_rtl(tmp_path)
    text = rtl.read_text()
    assert "      lsb_low   <= 1'b1;\n" in text
    rtl.write_text(text.replace("      lsb_low   <= 1'b1;\n", ""))
    assert run_bench(tmp_path, rtl)["reset_unknowns"] > 0


def test_bench_with_a_broken_logic_fails(tmp_path):
    rtl = copy_rtl(tmp_path)
    rtl.write_text(rtl.read_text().replace("endmodule", "endmodul", 1))
    result = subprocess.run([sys.executable, BENCH, "--rtl", str(rtl), str(tmp_path / "run")],
                            env={key: value for key, value in os.environ.items() if key != "SIGNOFF_DIR"},
                            capture_output=True, text=True)
    assert result.returncode != 0
    assert "failures =" not in result.stdout
