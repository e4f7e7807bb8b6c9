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

LOST_WRITE = ("lost write: +5, then a pulse of -3 three cycles later: "
              "converted +5 busy, +5, +5, +5, expected +5 busy, -3 busy, -3, -3")


def run_script(name, folder, *options):
    result = subprocess.run([sys.executable, str(SCRIPTS / name), str(folder), *options],
                            capture_output=True, text=True, cwd=ROOT)
    return result.returncode, result.stdout, result.stderr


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


def fake_bench(folder, lines, finish="$finish;"):
    path = folder / "fake_tb.sv"
    shown = "".join(f'    $display("{line}");\n' for line in lines)
    path.write_text(f"module fake_tb;\n  initial begin\n{shown}    {finish}\n  end\nendmodule\n")
    return path


def test_bench_passes(tmp_path):
    status, stdout, stderr = run_script("sequencer_bench.py", tmp_path)
    assert status == 0, stderr
    assert figure(stdout, "failures") == 0


def test_reset_test_passes(tmp_path):
    status, stdout, stderr = run_script("sequencer_reset.py", tmp_path)
    assert status == 0, stderr
    assert figure(stdout, "unknown_outputs") == 0


@pytest.mark.parametrize("bug, original, replacement", [
    ("busy never clears",
     "        next_load_started = 1'b0;\n        next_busy = 1'b0;",
     "        next_load_started = 1'b0;\n        next_busy = 1'b1;"),
    ("up registered on the rising edge",
     "always_ff @(negedge clk)", "always_ff @(posedge clk)"),
    ("reset synchroniser with one stage",
     "rst_n_sync <= rst_n_meta;", "rst_n_sync <= rst_n;"),
    ("a later write does not replace the kept code",
     "        kept_code <= code;", "        if (!kept_valid) kept_code <= code;"),
    ("a write of the running code does not cancel the kept code",
     "kept_valid <= code != active_code;", "kept_valid <= 1'b1;"),
])
def test_bench_catches_broken_copy(tmp_path, bug, original, replacement):
    rtl = broken_copy(tmp_path, bug, original, replacement)
    status, stdout, stderr = run_script("sequencer_bench.py", tmp_path / "run", "--rtl", str(rtl))
    assert status == 0, stderr
    assert figure(stdout, "failures") > 0


def test_bench_catches_lost_write(tmp_path):
    rtl = broken_copy(tmp_path, "a write during a load-started conversion is dropped",
                      "end else if (load) begin", "end else if (load && !load_started) begin")
    status, stdout, stderr = run_script("sequencer_bench.py", tmp_path / "run", "--rtl", str(rtl))
    assert status == 0, stderr
    assert figure(stdout, "failures") > 0
    assert LOST_WRITE in stderr


def test_reset_test_catches_busy_without_reset(tmp_path):
    rtl = broken_copy(tmp_path, "busy is left alone in reset",
                      "      busy <= 1'b1;\n      rst_cycle", "      rst_cycle")
    status, stdout, stderr = run_script("sequencer_reset.py", tmp_path / "run", "--rtl", str(rtl))
    assert status == 0, stderr
    assert figure(stdout, "unknown_outputs") > 0


@pytest.mark.parametrize("script", ["sequencer_bench.py", "sequencer_reset.py"])
def test_build_failure_fails(tmp_path, script):
    rtl = broken_copy(tmp_path, "syntax error", "endmodule", "endmodul")
    status, stdout, stderr = run_script(script, tmp_path / "run", "--rtl", str(rtl))
    assert status != 0
    assert stdout == ""


def test_figure_passes_through(tmp_path, capsys):
    bench = fake_bench(tmp_path, ["case one: 3 failures", "failures = 7"])
    assert sequencer_icarus.run(bench, "failures", tmp_path / "run", RTL) == 0
    captured = capsys.readouterr()
    assert captured.out == "failures = 7\n"
    assert "case one: 3 failures" in captured.err


@pytest.mark.parametrize("lines, finish", [
    ([], "$finish;"),
    (["failures = 0", "failures = 0"], "$finish;"),
    (["failures = x"], "$finish;"),
    (["failures = -1"], "$finish;"),
    (["failures = 0"], "$fatal(1, \"stopped\");"),
])
def test_bad_bench_output_fails(tmp_path, capsys, lines, finish):
    bench = fake_bench(tmp_path, lines, finish)
    assert sequencer_icarus.run(bench, "failures", tmp_path / "run", RTL) != 0
    assert capsys.readouterr().out == ""


def test_missing_testbench_fails(tmp_path, capsys):
    missing = tmp_path / "missing_tb.sv"
    assert sequencer_icarus.run(missing, "failures", tmp_path / "run", RTL) != 0
    assert capsys.readouterr().out == ""
