import os
import subprocess
import sys

import pytest

from benches.converter_post import read_wrdata
from measure.spectrum import MeasureError

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))


def write(path, text):
    path.write_text(text)
    return str(path)


def test_wrdata_columns_are_level_input_code(tmp_path):
    path = write(tmp_path / "conversions.txt",
                 "0 3 0 -0.7 0 93\n1 3 1 -0.69916 1 94\n")
    assert read_wrdata(path) == [[3.0, -0.7, 93.0], [3.0, -0.69916, 94.0]]


def test_wrdata_with_a_missing_column_fails(tmp_path):
    path = write(tmp_path / "conversions.txt", "0 3 0 -0.7 0\n")
    with pytest.raises(MeasureError):
        read_wrdata(path)


def test_wrdata_with_a_garbled_value_fails(tmp_path):
    path = write(tmp_path / "conversions.txt", "0 3 0 -0.7 0 nine\n")
    with pytest.raises(MeasureError):
        read_wrdata(path)


@pytest.mark.parametrize("script", ["converter_post.py", "sampler_post.py"])
def test_post_script_without_its_records_fails(tmp_path, script):
    result = subprocess.run([sys.executable, os.path.join(ROOT, "benches", script)],
                            env={**os.environ, "SIGNOFF_DIR": str(tmp_path)},
                            capture_output=True, text=True)
    assert result.returncode != 0
    assert "_db =" not in result.stdout and "code_error_lsb =" not in result.stdout


def test_converter_post_with_too_few_conversions_fails(tmp_path):
    write(tmp_path / "conversions.txt", "0 0 0 -0.7 0 93\n")
    result = subprocess.run([sys.executable, os.path.join(ROOT, "benches", "converter_post.py")],
                            env={**os.environ, "SIGNOFF_DIR": str(tmp_path)},
                            capture_output=True, text=True)
    assert result.returncode != 0
    assert "code_error_lsb =" not in result.stdout
