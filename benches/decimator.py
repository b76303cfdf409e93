"""Self-checking bench of the sinc3 decimator in Icarus, and its reset test.

Prints failures (words, flags and strobes that differ from model/decimator.py over every case in
tests/cases/decimator), words (the number compared) and unknown_outputs (X or Z output bits at
each clock after reset).
"""

import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from model import decimator  # noqa: E402

RTL = ROOT / "rtl/fosca_decimator.sv"
BENCH = ROOT / "benches/fosca_decimator_tb.sv"
RESET_BENCH = ROOT / "benches/fosca_decimator_reset_tb.sv"
CASES = ROOT / "tests/cases/decimator"


class BenchError(RuntimeError):
    pass


def figures(text, names):
    """The integer figures `names` from a testbench's output, which must end with 'finished'."""
    lines = text.splitlines()
    if "finished" not in lines:
        raise BenchError("the testbench did not finish")
    values = {}
    for name in names:
        found = [line for line in lines if re.fullmatch(rf"{name} = \d+", line)]
        if len(found) != 1:
            raise BenchError(f"expected one line '{name} = N', found {len(found)}")
        values[name] = int(found[0].split("=")[1])
    return values


def run(command, folder, log):
    done = subprocess.run(command, cwd=folder, capture_output=True, text=True)
    (folder / log).write_text(done.stdout + done.stderr)
    if done.returncode != 0:
        raise BenchError(f"{command[0]} failed (exit {done.returncode}), see {folder / log}: {done.stderr.strip()[-300:]}")
    return done.stdout


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build/decimator"))
    folder.mkdir(parents=True, exist_ok=True)
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            raise BenchError(f"{tool} is not on PATH")
    cases = sorted(CASES.glob("*.txt"))
    if not cases:
        raise BenchError(f"no cases in {CASES}")

    run(["iverilog", "-g2012", "-o", "decimator.vvp", str(BENCH), str(RTL)], folder, "compile.log")
    run(["iverilog", "-g2012", "-o", "reset.vvp", str(RESET_BENCH), str(RTL)], folder, "compile_reset.log")

    # each case against the reference's words
    failures = words = 0
    for case in cases:
        expected = folder / f"{case.stem}.expected"
        reference = decimator.decimate(*decimator.read_case(case))
        if not any(word.first for word in reference):
            raise BenchError(f"{case.name} has no first valid word to compare")
        decimator.write_expected(expected, reference, case.name)
        output = run(["vvp", "-n", "decimator.vvp", f"+case={case}", f"+expected={expected}"], folder, f"{case.stem}.log")
        result = figures(output, ("failures", "words"))
        print(f"{case.stem}: {result['words']} words, {result['failures']} failures", file=sys.stderr)
        failures += result["failures"]
        words += result["words"]

    reset = figures(run(["vvp", "-n", "reset.vvp"], folder, "reset.log"), ("unknown_outputs", "clocks"))

    print(f"failures = {failures}")
    print(f"words = {words}")
    print(f"unknown_outputs = {reset['unknown_outputs']}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, decimator.BadCase, OSError) as error:
        sys.exit(f"decimator bench: {error}")
