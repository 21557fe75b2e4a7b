"""The sequencer's Icarus benches: compile each into build/tb, run it, and print its count.

A bench that can't be compiled or run, or whose count line is missing or garbled, prints no count at all
and makes the exit status 1. A bench that runs and counts failures is a run that worked: its count is printed
and the exit status is 0.
"""

import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).absolute().parents[1]
BUILD = Path("build/tb")
RTL = ("rtl/wake_seq.sv",)
BENCHES = (  # top module, its source, the count it prints
    ("wake_seq_tb", "tb/wake_seq_tb.sv", "failures"),
    ("wake_seq_reset_tb", "tb/wake_seq_reset_tb.sv", "unknown_outputs"),
)
TOOLS = ("iverilog", "vvp")
FINISH = re.compile(r"\S+: \$finish called at \d+ \(\w+\)$")


class BenchError(Exception):
    """A bench that can't run: a tool missing, a compile or run that failed, its count line missing or garbled."""


def tail(text, lines=5):
    return " | ".join(text.strip().splitlines()[-lines:]) or "nothing printed"


def count_printed(name, text):
    """N of the one line 'name = N' in text, N a whole number."""
    lines = [line.strip() for line in text.splitlines() if re.match(rf"\s*{name}\b", line)]
    if not lines:
        raise BenchError(f"no line '{name} = N' was printed")
    if len(lines) > 1:
        raise BenchError(f"{name} was printed {len(lines)} times")
    found = re.fullmatch(rf"{name} = (\d+)", lines[0])
    if not found:
        raise BenchError(f"the line {lines[0]!r} is not '{name} = N'")
    return int(found[1])


def run_bench(top, sources, root=ROOT, build=BUILD):
    """Compile the sources with top as the top module, run the result, and return what it printed."""
    (root / build).mkdir(parents=True, exist_ok=True)
    program = build / f"{top}.vvp"
    compiled = subprocess.run(["iverilog", "-g2012", "-Wall", "-Itb", "-s", top, "-o", str(program), *sources],
                              cwd=root, capture_output=True, text=True)
    if compiled.stderr.strip():
        print(compiled.stderr.strip(), file=sys.stderr)
    if compiled.returncode:
        raise BenchError(f"iverilog could not compile {top}: {tail(compiled.stderr)}")
    ran = subprocess.run(["vvp", "-n", str(program)], cwd=root, capture_output=True, text=True)
    if ran.returncode:
        raise BenchError(f"{top} exited with {ran.returncode}: {tail(ran.stdout + ran.stderr)}")
    return ran.stdout


def measure(benches=BENCHES, rtl=RTL, root=ROOT):
    """[(count name, N, the bench's other lines)] of each bench, or BenchError for the first that fails."""
    missing = [tool for tool in TOOLS if shutil.which(tool) is None]
    if missing:
        raise BenchError(f"{' and '.join(missing)} not found")
    results = []
    for top, source, name in benches:
        output = run_bench(top, [*rtl, source], root)
        count = count_printed(name, output)
        notes = [line for line in output.splitlines()
                 if line.strip() and not re.match(rf"\s*{name}\b", line) and not FINISH.match(line)]
        results.append((name, count, notes))
    return results


def main():
    try:
        results = measure()
    except BenchError as error:
        print(f"logic bench: {error}", file=sys.stderr)
        return 1
    for _, _, notes in results:
        for line in notes:
            print(line)
    for name, count, _ in results:
        print(f"{name} = {count}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
