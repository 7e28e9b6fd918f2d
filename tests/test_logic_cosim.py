"""Logic tests"""

import re
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
RTL = [ROOT / "rtl" / name for name in (
    "pdsync.sv", "phasegen.sv", "sarlogic.sv", "dwa.sv", "intreset.sv", "gopshare_logic.sv")]
WRAPPER = ROOT / "rtl" / "cosim_wrap.sv"
LIBRARY = ROOT / "build" / "cosim" / "cosim_wrap.so"
FIGURE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S+)\s*$")
MEASURES = {"t0", "tlast", "textra", "tpd", "trel", "probe"}


def run(command, **kwargs):
    print("running:", " ".join(str(part) for part in command), flush=True)
    return subprocess.run(command, cwd=ROOT, capture_output=True, text=True, **kwargs)


def figures(text):
    """Return the last value of every `name = number` line."""
    found = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if match:
            try:
                found[match.group(1)] = float(match.group(2))
            except ValueError:
                pass
    return found


@pytest.fixture(scope="module")
def cosim_library():
    result = run(["make", "-f", "rtl/rtl.mk", "cosim"])
    assert result.returncode == 0, result.stdout[-3000:] + result.stderr[-3000:]
    assert LIBRARY.is_file()
    return LIBRARY


def test_rtl_lint():
    result = run(["verilator", "--lint-only", "-Wall", "--top-module", "cosim_wrap",
                  *RTL, WRAPPER])
    assert result.returncode == 0, result.stderr


def test_logic_testbench(tmp_path):
    image = tmp_path / "tb_logic.vvp"
    result = run(["iverilog", "-g2012", "-s", "tb_logic", "-o", image,
                  ROOT / "tests" / "cases" / "tb_logic.sv", *RTL])
    assert result.returncode == 0, result.stderr

    result = run(["vvp", "-n", image])
    print(result.stdout)
    assert result.returncode == 0, result.stderr
    values = figures(result.stdout)
    assert values.get("checked_periods", 0) >= 300
    assert values.get("cut_periods", 0) > 0
    assert values.get("held_periods") == 32, "eight held periods after each of four releases"
    assert values.get("overload_periods", 0) >= 4, "overload detector did not fire"
    assert values.get("reset_unknowns") == 0, "unknown outputs after reset"
    assert values.get("failures") == 0, "testbench failures"


def test_logic_cosim(cosim_library):
    result = run(["ngspice", "-b", "tests/cases/logic_cosim.sp"])
    print("\n".join(line for line in result.stdout.splitlines()
                    if ":" in line or (FIGURE.match(line) and FIGURE.match(line).group(1) not in MEASURES)))
    assert result.returncode == 0, result.stderr[-3000:]
    values = figures(result.stdout)
    for name in ("phase_errors", "code_errors", "dwa_errors", "decision_errors",
                 "cut_errors", "pd_errors"):
        assert values.get(name) == 0, f"{name} = {values.get(name)}"
    assert values.get("periods") == 40
    assert values.get("cut_count") == 2
    assert 0 < values.get("sar_last_bit_ns", 99) < 7.8
    assert values.get("failures") == 0
