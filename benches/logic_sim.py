import os
import re
import subprocess
import sys
from pathlib import Path

FIGURES = ("seed", "checks", "failures", "unknown_bits")
FINISHED = "logic_sim finished"
KIT_MODELS = "sky130A/libs.ref/sky130_fd_sc_hd/verilog"
SOURCES = ("rtl/wralin_seq.sv", "benches/logic_sim.sv")


def parse(text):
    values = {}
    finished = False
    for line in text.splitlines():
        line = line.strip()
        if line == FINISHED:
            finished = True
            continue
        name = line.split(" ", 1)[0]
        if name not in FIGURES:
            continue
        match = re.fullmatch(r"(\w+) = (\d+)", line)
        if not match:
            raise ValueError(f"garbled figure line: {line!r}")
        if name in values:
            raise ValueError(f"{name} printed twice")
        values[name] = int(match.group(2))
    if not finished:
        raise ValueError("the simulation did not reach its end")
    missing = [name for name in FIGURES if name not in values]
    if missing:
        raise ValueError(f"no {', '.join(missing)} in the simulation output")
    if values["checks"] == 0:
        raise ValueError("the bench made no checks")
    if values["failures"] > values["checks"] or values["unknown_bits"] > values["checks"]:
        raise ValueError("more failures or unknown bits than checks")
    return values


def run(command, folder, log):
    result = subprocess.run(command, cwd=folder, capture_output=True, text=True)
    (folder / log).write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        sys.stderr.write(result.stdout + result.stderr)
        raise RuntimeError(f"{command[0]} exited with {result.returncode}, see {log}")
    return result.stdout


def main():
    root = Path.cwd()
    folder = Path(os.environ["SIGNOFF_DIR"])
    models = Path(os.environ["PDK_ROOT"]) / KIT_MODELS

    # The kit's functional cell models keep its clock gate in the simulation, as in mk/logic.mk.
    compile_command = [
        "iverilog", "-g2012", "-DFUNCTIONAL", "-DUNIT_DELAY=", "-s", "logic_sim",
        "-o", "logic_sim.vvp",
        str(models / "primitives.v"), str(models / "sky130_fd_sc_hd.v"),
        *(str(root / source) for source in SOURCES),
    ]
    run(compile_command, folder, "iverilog.log")
    output = run(["vvp", "-n", "logic_sim.vvp"], folder, "vvp.log")

    values = parse(output)
    for line in output.splitlines():
        if line.startswith("MISMATCH"):
            print(line, file=sys.stderr)
    for name in FIGURES:
        print(f"{name} = {values[name]}")


if __name__ == "__main__":
    try:
        main()
    except KeyError as error:
        sys.exit(f"logic_sim: {error.args[0]} is not set")
    except (OSError, RuntimeError, ValueError) as error:
        sys.exit(f"logic_sim: {error}")
