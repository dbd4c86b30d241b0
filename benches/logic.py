#!/usr/bin/env python3
"""Logic bench (command bench): the sequencer's self-checking testbench around the real-number
model, and its reset test, both in Icarus. Prints each testbench's failures and their total."""
import os
import re
import subprocess
from pathlib import Path

from operating import BenchError, run_bench

ROOT = Path(__file__).resolve().parent.parent
TESTBENCHES = {
    "seq_tb": ["rtl/seq.sv", "model/rawtrack_sh.sv", "benches/logic/seq_tb.sv"],
    "seq_reset_tb": ["rtl/seq.sv", "benches/logic/seq_reset_tb.sv"],
}


def failures_of(folder, name, sources):
    """Compiles and runs one testbench; its failure count, or an error if it did not finish."""
    binary = Path(folder) / f"{name}.vvp"
    log = Path(folder) / f"{name}.log"
    compiled = subprocess.run(["iverilog", "-g2012", "-Wall", "-o", str(binary)]
                              + [str(ROOT / source) for source in sources],
                              capture_output=True, text=True)
    if compiled.returncode != 0:
        log.write_text(compiled.stdout + compiled.stderr)
        raise BenchError(f"{name} does not compile; see {log}")
    ran = subprocess.run(["vvp", "-n", str(binary)], cwd=folder, capture_output=True, text=True)
    text = ran.stdout + ran.stderr
    log.write_text(text)
    counts = re.findall(r"^failures = (\d+)$", text, re.M)
    if ran.returncode != 0 or len(counts) != 1 or "$finish called" not in text:
        raise BenchError(f"{name} did not finish; see {log}")
    for line in text.splitlines():
        if not line.startswith("failures ="):
            print(f"{name}: {line}")
    print(f"{name}: {counts[0]} failures")
    return int(counts[0])


def main():
    folder = os.environ.get("SIGNOFF_DIR", str(ROOT / "build" / "logic"))
    os.makedirs(folder, exist_ok=True)
    total = sum(failures_of(folder, name, sources) for name, sources in TESTBENCHES.items())
    print(f"failures = {total}")


if __name__ == "__main__":
    run_bench("logic", main)
