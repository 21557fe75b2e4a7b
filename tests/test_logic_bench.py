"""tb/run.py: the count lines it reads, and a bench that can't run, which must print no count."""

import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tb"))
import run  # noqa: E402

GOOD = "mismatch at 1250.000 ns in random: run 1 ready 0, model run 0 ready 0\nfailures = 1\n"


def bench(tmp_path, body):
    """A bench top t in tmp_path/tb/t.sv whose initial block is body."""
    (tmp_path / "tb").mkdir(exist_ok=True)
    (tmp_path / "tb" / "t.sv").write_text(f"module t;\n  initial begin\n{body}\n  end\nendmodule\n")
    return [("t", "tb/t.sv", "failures")]


def test_count_of_one_good_line():
    assert run.count_printed("failures", GOOD) == 1
    assert run.count_printed("unknown_outputs", "2078 samples\nunknown_outputs = 0\n") == 0


@pytest.mark.parametrize("text", [
    "",
    "mismatch at 250.000 ns\n",
    "failure = 0\n",
    "failures_total = 0\n",
])
def test_missing_count_fails(text):
    with pytest.raises(run.BenchError, match="no line"):
        run.count_printed("failures", text)


@pytest.mark.parametrize("line", [
    "failures = ",
    "failures =",
    "failures=0",
    "failures = 0.0",
    "failures = -1",
    "failures = 1e3",
    "failures = x",
    "failures = 3 of 5",
    "failures = 0 failures = 0",
])
def test_garbled_count_fails(line):
    with pytest.raises(run.BenchError, match="is not"):
        run.count_printed("failures", f"21462 checks\n{line}\n")


def test_count_printed_twice_fails():
    with pytest.raises(run.BenchError, match="2 times"):
        run.count_printed("failures", "failures = 0\nfailures = 0\n")


def test_missing_tool_prints_no_count(monkeypatch, capsys):
    monkeypatch.setattr(run.shutil, "which", lambda tool: None if tool == "vvp" else "/bin/true")
    assert run.main() == 1
    assert "failures" not in capsys.readouterr().out


def test_failed_compile_fails(tmp_path):
    benches = bench(tmp_path, '    $display("failures = 0")\n    this is not verilog;')
    with pytest.raises(run.BenchError, match="could not compile"):
        run.measure(benches, rtl=(), root=tmp_path)


def test_fatal_after_count_fails(tmp_path):
    benches = bench(tmp_path, '    $display("failures = 0");\n    $fatal(1, "only 3 checks ran");')
    with pytest.raises(run.BenchError, match="exited with 1"):
        run.measure(benches, rtl=(), root=tmp_path)


def test_garbled_line_from_a_bench_fails(tmp_path):
    benches = bench(tmp_path, '    $display("failures = %0d%s", 0, "x");\n    $finish;')
    with pytest.raises(run.BenchError, match="is not"):
        run.measure(benches, rtl=(), root=tmp_path)


def test_bench_without_count_fails(tmp_path):
    benches = bench(tmp_path, '    $display("21462 checks");\n    $finish;')
    with pytest.raises(run.BenchError, match="no line"):
        run.measure(benches, rtl=(), root=tmp_path)


def test_failures_counted_are_a_run_that_worked(tmp_path):
    benches = bench(tmp_path, '    $display("mismatch at 250.000 ns");\n    $display("failures = 2");\n    $finish;')
    [(name, count, notes)] = run.measure(benches, rtl=(), root=tmp_path)
    assert (name, count, notes) == ("failures", 2, ["mismatch at 250.000 ns"])


def test_sequencer_benches_pass():
    done = subprocess.run([sys.executable, "tb/run.py"], cwd=ROOT, capture_output=True, text=True)
    assert done.returncode == 0, done.stderr
    lines = done.stdout.splitlines()
    assert lines[-2:] == ["failures = 0", "unknown_outputs = 0"]
    assert not [line for line in lines[:-2] if "=" in line]
