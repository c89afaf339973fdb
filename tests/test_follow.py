"""Tests of the progress relay for long bench runs"""

import os
import subprocess
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
FOLLOW = os.path.join(ROOT, "benches", "follow.py")

# A stand-in bench: writes a run log line by line, as ngspice does under stdbuf
WRITER = """
import os, sys, time
folder = os.path.join(sys.argv[1], "spec", "converter", "tt_27C_1v80")
os.makedirs(folder, exist_ok=True)
with open(os.path.join(folder, "run.log"), "w") as log:
    for line in ["Circuit: * run", "Initial Transient Solution", "conversion 1 of 2, 2.18 of 3.25 us: input -700 mV, code 92",
                 "valid_time = 2e-06", "conversion 2 of 2, 3.18 of 3.25 us: input -699 mV, code 93"]:
        log.write(line + "\\n")
        log.flush()
        time.sleep(0.3)
print("row converter_code_error, met")
sys.exit(int(sys.argv[2]))
"""


def follow(tmp_path, status):
    folder = tmp_path / "converter"
    return subprocess.run([sys.executable, FOLLOW, str(folder), "--every", "0.1", "--expect", "a test",
                           "--", sys.executable, "-c", WRITER, str(folder), str(status)],
                          capture_output=True, text=True, timeout=60)


def test_progress_lines_are_relayed_in_order(tmp_path):
    result = follow(tmp_path, 0)
    assert result.returncode == 0
    lines = result.stdout.splitlines()
    relayed = [line for line in lines if line.startswith("[tt_27C_1v80]")]
    assert relayed == ["[tt_27C_1v80] transient started",
                       "[tt_27C_1v80] conversion 1 of 2, 2.18 of 3.25 us: input -700 mV, code 92",
                       "[tt_27C_1v80] conversion 2 of 2, 3.18 of 3.25 us: input -699 mV, code 93"]
    assert "row converter_code_error, met" in lines
    assert result.stdout.startswith("running ")
    assert ", a test\n" in result.stdout


def test_a_failed_command_keeps_its_status(tmp_path):
    result = follow(tmp_path, 3)
    assert result.returncode == 3
    assert "status 3" in result.stdout.splitlines()[-1]


def test_no_command_fails(tmp_path):
    result = subprocess.run([sys.executable, FOLLOW, str(tmp_path / "run")], capture_output=True, text=True)
    assert result.returncode != 0
