#!/usr/bin/env python3
import os
import pathlib
import re
import resource
import subprocess
import sys

ROOT = pathlib.Path(__file__).resolve().parent.parent
SOURCES = [ROOT / "rtl" / "gray_to_binary.sv", ROOT / "rtl" / "gray_to_binary_tb.sv"]
FIGURES = ("checks", "failures", "unknown_outputs")


def kit_models():
    verilog = pathlib.Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.ref/sky130_fd_sc_hd/verilog"
    models = [verilog / "primitives.v", verilog / "sky130_fd_sc_hd.v"]
    for path in models:
        if not path.is_file():
            raise SystemExit(f"logic: kit model {path} not found")
    return models


def run(command, folder, minutes):
    try:
        result = subprocess.run(command, cwd=folder, capture_output=True, text=True, timeout=60 * minutes)
    except FileNotFoundError:
        raise SystemExit(f"logic: {command[0]} not found") from None
    except subprocess.TimeoutExpired:
        raise SystemExit(f"logic: {command[0]} timed out after {minutes} min") from None
    sys.stdout.write(result.stdout)
    sys.stderr.write(result.stderr)
    if result.returncode != 0:
        raise SystemExit(f"logic: {command[0]} exited with status {result.returncode}")
    return result.stdout


def figures(output):
    values = {}
    for name in FIGURES:
        found = re.findall(rf"^{name} = (\d+)$", output, re.MULTILINE)
        if len(found) != 1:
            raise SystemExit(f"logic: the testbench printed {len(found)} lines of {name}, not one")
        values[name] = int(found[0])
    if "$finish called" not in output:
        raise SystemExit("logic: the testbench did not reach its end")
    return values


def main():
    folder = pathlib.Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "logic_bench"))
    folder.mkdir(parents=True, exist_ok=True)

    # The kit's cell models, functional and without delays, since the
    # registers' timing is the flow's to judge.
    compile_command = ["iverilog", "-g2012", "-DFUNCTIONAL", "-DUNIT_DELAY=",
                       "-s", "gray_to_binary_tb", "-o", "gray_to_binary_tb.vvp"]
    run(compile_command + [str(path) for path in SOURCES + kit_models()], folder, 2)
    output = run(["vvp", "-n", "gray_to_binary_tb.vvp"], folder, 5)

    values = figures(output)
    if values["checks"] == 0:
        raise SystemExit("logic: the testbench checked no code")
    cpu = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"cpu_s = {cpu.ru_utime + cpu.ru_stime:.2f}")


if __name__ == "__main__":
    main()
