#!/usr/bin/env python3
import os
import re
import subprocess
import sys
from pathlib import Path

RTL = ["rtl/trim_search.sv"]
BENCHES = {
    "tb_trim_search": ["failures", "compared"],
    "tb_reset": ["unknown_outputs"],
}


def fail(message):
    print(f"error: {message}", file=sys.stderr)
    sys.exit(1)


def run(command, log):
    try:
        result = subprocess.run(command, capture_output=True, text=True, timeout=600)
    except (OSError, subprocess.TimeoutExpired) as error:
        fail(f"{command[0]}: {error}")
    log.write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        fail(f"{' '.join(command)} exited with {result.returncode}, see {log}")
    return result.stdout


def figures(text, names, log):
    values = {}
    for name in names:
        found = re.findall(rf"^{name} = (\d+)$", text, re.MULTILINE)
        if len(found) != 1:
            fail(f"{log}: {len(found)} lines of {name}")
        values[name] = int(found[0])
    return values


def main():
    work = Path(os.environ.get("SIGNOFF_DIR", "build/logic"))
    work.mkdir(parents=True, exist_ok=True)
    results = {}
    for bench, names in BENCHES.items():
        image = work / f"{bench}.vvp"
        run(["iverilog", "-g2012", "-Wall", "-o", str(image), f"tests/logic/{bench}.sv", *RTL],
            work / f"{bench}.compile.log")
        log = work / f"{bench}.log"
        results.update(figures(run(["vvp", "-n", str(image)], log), names, log))
    for name, value in results.items():
        print(f"{name} = {value}")


if __name__ == "__main__":
    main()
