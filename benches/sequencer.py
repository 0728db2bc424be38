import os
import re
import subprocess
import sys

RTL = "rtl/pa_sequencer.sv"
TESTS = [
    ("tb/pa_sequencer_tb.sv", "pa_sequencer_tb", "failures"),
    ("tb/pa_sequencer_reset.sv", "pa_sequencer_reset", "unknown_outputs"),
]


class BenchError(Exception):
    pass


def run_test(folder, source, top, figure):
    """Compiles and runs one test in folder; returns the count it prints under figure."""
    image = os.path.join(folder, top + ".vvp")
    log_path = os.path.join(folder, top + ".log")
    compiled = subprocess.run(["iverilog", "-g2012", "-Wall", "-s", top, "-o", image, RTL, source],
                              capture_output=True, text=True)
    with open(log_path, "w") as log:
        log.write(compiled.stdout + compiled.stderr)
    if compiled.returncode != 0:
        raise BenchError(f"{source} did not compile (exit {compiled.returncode}), see {log_path}")
    # vvp -n: a $stop ends the run rather than waiting for input
    ran = subprocess.run(["vvp", "-n", image], capture_output=True, text=True)
    with open(log_path, "a") as log:
        log.write(ran.stdout + ran.stderr)
    if ran.returncode != 0:
        raise BenchError(f"{top} stopped with exit {ran.returncode}, see {log_path}")
    values = re.findall(rf"^{figure} = (\d+)$", ran.stdout, re.MULTILINE)
    if len(values) != 1:
        raise BenchError(f"{top} printed {len(values)} lines '{figure} = N', not one, see {log_path}")
    return int(values[0])


def main():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder or not os.path.isdir(folder):
        print("SIGNOFF_DIR is not set to an existing folder", file=sys.stderr)
        return 1
    figures = {}
    try:
        for source, top, figure in TESTS:
            figures[figure] = run_test(folder, source, top, figure)
    except (BenchError, OSError) as error:
        print(f"sequencer bench: {error}", file=sys.stderr)
        return 1
    for figure, value in figures.items():
        print(f"{figure} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
