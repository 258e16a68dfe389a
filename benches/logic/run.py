"""Logic benches in Icarus: the self-checking bench around the channel model, and the reset test."""
import os
import re
import subprocess
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
RTL = ["rtl/ec_ctrl.sv", "rtl/ec_counter.sv", "rtl/ec_logic.sv", "rtl/ec_ctrl_cosim.sv"]

# figure, top module, bench sources (ahead of the RTL, so their timescale covers it)
BENCHES = [
    ("failures", "ec_logic_tb", ["tb/ec_channel_model.sv", "tb/ec_logic_tb.sv"]),
    ("unknowns", "ec_reset_tb", ["tb/ec_reset_tb.sv"]),
]
TIMEOUT_S = 600


class BenchError(RuntimeError):
    pass


def run(command, log, cwd):
    with open(log, "w") as output:
        try:
            result = subprocess.run(command, cwd=cwd, stdout=output, stderr=subprocess.STDOUT, timeout=TIMEOUT_S)
        except subprocess.TimeoutExpired as error:
            raise BenchError(f"{command[0]} ran past {TIMEOUT_S} s") from error
    if result.returncode != 0:
        raise BenchError(f"{' '.join(command)} exited with {result.returncode} (log {log})")
    with open(log) as output:
        return output.read()


def figure(text, name):
    values = re.findall(rf"^logic\.{name} = (\d+)\s*$", text, flags=re.MULTILINE)
    if len(values) != 1:
        raise BenchError(f"logic.{name}: {len(values)} lines printed, expected one")
    return int(values[0])


def main():
    folder = os.path.abspath(os.environ.get("SIGNOFF_DIR", os.path.join(ROOT, "build", "logic")))
    os.makedirs(folder, exist_ok=True)
    figures = {}
    try:
        for name, top, sources in BENCHES:
            binary = os.path.join(folder, f"{top}.vvp")
            paths = [os.path.join(ROOT, path) for path in sources + RTL]
            run(["iverilog", "-g2012", "-s", top, "-o", binary] + paths, os.path.join(folder, f"{top}.compile.log"), folder)
            text = run(["vvp", "-n", binary], os.path.join(folder, f"{top}.log"), folder)
            if re.search(r"^(ERROR|FATAL)", text, flags=re.MULTILINE):
                raise BenchError(f"{top} reported an error (log {folder}/{top}.log)")
            figures[name] = figure(text, name)
    except (BenchError, OSError) as error:
        print(f"logic bench: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
