import pathlib
import re
import subprocess
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
SCRIPTS = ROOT / "scripts"
RTL = ROOT / "rtl" / "wincyc_seq.sv"

sys.path.insert(0, str(SCRIPTS))
import sequencer_icarus  # noqa: E402


def run_script(name, folder, *options):
    result = subprocess.run([sys.executable, str(SCRIPTS / name), str(folder), *options],
                            capture_output=True, text=True, cwd=ROOT)
    return result.returncode, result.stdout


def figure(stdout, name):
    found = re.findall(rf"^{name} = (\d+)$", stdout, re.MULTILINE)
    assert len(found) == 1, stdout
    return int(found[0])


def broken_copy(folder, bug, original, replacement):
    source = RTL.read_text()
    assert source.count(original) == 1
    path = folder / "wincyc_seq_broken.sv"
    path.write_text(f"// deliberate test bug: {bug}\n" + source.replace(original, replacement))
    return path


def test_bench_passes(tmp_path):
    status, stdout = run_script("sequencer_bench.py", tmp_path)
    assert status == 0
    assert figure(stdout, "failures") == 0


def test_reset_test_passes(tmp_path):
    status, stdout = run_script("sequencer_reset.py", tmp_path)
    assert status == 0
    assert figure(stdout, "unknown_outputs") == 0


def test_bench_catches_busy_stuck(tmp_path):
    rtl = broken_copy(tmp_path, "busy never clears",
                      "take || (busy && cycle != HOLD_CYCLE)", "take || busy")
    status, stdout = run_script("sequencer_bench.py", tmp_path / "run", "--rtl", str(rtl))
    assert status == 0
    assert figure(stdout, "failures") > 0


def test_reset_test_catches_synchronous_reset(tmp_path):
    rtl = broken_copy(tmp_path, "reset is synchronous",
                      "always_ff @(posedge clk or negedge rst_n)", "always_ff @(posedge clk)")
    status, stdout = run_script("sequencer_reset.py", tmp_path / "run", "--rtl", str(rtl))
    assert status == 0
    assert figure(stdout, "unknown_outputs") > 0


@pytest.mark.parametrize("script", ["sequencer_bench.py", "sequencer_reset.py"])
def test_build_failure_fails(tmp_path, script):
    rtl = broken_copy(tmp_path, "syntax error", "endmodule", "endmodul")
    status, stdout = run_script(script, tmp_path / "run", "--rtl", str(rtl))
    assert status != 0
    assert stdout == ""


def test_silent_bench_fails(tmp_path):
    silent = tmp_path / "silent_tb.sv"
    silent.write_text("module silent_tb;\n  initial $finish;\nendmodule\n")
    assert sequencer_icarus.run(silent, "failures", tmp_path / "run", RTL) != 0
