#!/usr/bin/env python3
import pathlib
import re
import subprocess
import sys

ROOT = pathlib.Path(__file__).resolve().parents[2]


def main():
    build = ROOT / "build" / "logic"
    build.mkdir(parents=True, exist_ok=True)
    image = build / "medal_ctrl_tb.vvp"
    compile_command = ["iverilog", "-g2012", "-Wall", "-o", str(image),
                       str(ROOT / "rtl" / "medal_ctrl.sv"),
                       str(ROOT / "tests" / "logic" / "medal_ctrl_tb.sv")]
    subprocess.run(compile_command, check=True)
    result = subprocess.run(["vvp", "-n", str(image)], cwd=build, capture_output=True, text=True)
    sys.stdout.write(result.stdout)
    sys.stderr.write(result.stderr)

    # the bench ends on a plain count line; anything else is a failure
    counts = re.findall(r"^(\d+) passed, (\d+) failed$", result.stdout, re.MULTILINE)
    if result.returncode != 0 or not counts or int(counts[-1][1]) != 0 or int(counts[-1][0]) == 0:
        sys.exit(1)


if __name__ == "__main__":
    main()
