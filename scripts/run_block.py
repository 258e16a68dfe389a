#!/usr/bin/env python3
"""Run a block's own bench at one corner: models, temperature and supply in front, blocks included."""
import argparse
import re
import os
import subprocess
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
PDK = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "sky130A", "libs.tech", "combined")

# process, supply, temperature, resistor and capacitor corner
CORNERS = {
    "tt": ("tt", 1.8, 27, "nom"),
    "ss": ("ss", 1.62, 0, "high"),
    "ff": ("ff", 1.98, 85, "low"),
}
RESCAP = {"nom": "res_typical__cap_typical", "high": "res_high__cap_high", "low": "res_low__cap_low"}


def header(corner, temp=None, vdd=None, mismatch=False, seed=1):
    process, supply, temperature, rc = CORNERS[corner]
    temp = temperature if temp is None else temp
    vdd = supply if vdd is None else vdd
    lines = [f"* {os.path.basename(corner)} at {vdd} V, {temp} C",
             f".param MC_MM_SWITCH={int(mismatch)}", ".param MC_PR_SWITCH=0",
             ".param corner_factor=1", ".param process_mc_factor=1", ".param mismatch_factor=1"]
    cont = os.path.join(PDK, "continuous")
    lines += [f".include {cont}/parameters_fet_{process}.spice",
              f".include {cont}/parameters_res_{rc}.spice",
              f".include {cont}/parameters_cap_{rc}.spice"]
    for part in ("global", "fet", "bjt", "diodes", "resistors", "capacitors"):
        lines.append(f".include {cont}/models_{part}.spice")
    lines += [f".include {PDK}/corners/{process}.spice",
              f".include {PDK}/corners/{process}/specialized_cells.spice",
              f".include {PDK}/rescap/{RESCAP[rc]}.spice",
              f".include {PDK}/rescap/{RESCAP[rc]}__lin.spice",
              f".option seed={seed}", f".temp {temp}", f".param vdd={vdd}"]
    for name in sorted(os.listdir(os.path.join(ROOT, "blocks"))):
        if name.endswith(".sp"):
            with open(os.path.join(ROOT, "blocks", name)) as handle:
                lines.append(handle.read().replace("$ROOT", ROOT))
    return "\n".join(lines) + "\n"


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("deck")
    parser.add_argument("--corner", default="tt", choices=sorted(CORNERS))
    parser.add_argument("--temp", type=float)
    parser.add_argument("--vdd", type=float)
    parser.add_argument("--mismatch", action="store_true")
    parser.add_argument("--seed", type=int, default=1)
    args = parser.parse_args()

    name = os.path.splitext(os.path.basename(args.deck))[0]
    tag = args.corner + ("" if args.temp is None else f"_{args.temp:g}C") + ("" if args.vdd is None else f"_{args.vdd:g}V")
    run_dir = os.path.join(ROOT, "build", "blocks", name, tag)
    os.makedirs(run_dir, exist_ok=True)
    with open(args.deck) as handle:
        title, body = handle.readline(), handle.read()
    # every block is read in above, the channel too
    body = re.sub(r"(?im)^\.include\s+\S*blocks/\S+\s*$", "", body)
    with open(os.path.join(run_dir, "run.sp"), "w") as handle:
        handle.write(title + header(args.corner, args.temp, args.vdd, args.mismatch, args.seed) + body.replace("$ROOT", ROOT))
    with open(os.path.join(run_dir, ".spiceinit"), "w") as handle:
        handle.write("set num_threads=1\nset ng_nomodcheck\nset ngbehavior=hsa\n")
    result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=run_dir, capture_output=True, text=True)
    log = result.stdout + result.stderr
    with open(os.path.join(run_dir, "run.log"), "w") as handle:
        handle.write(log)
    figures = [line for line in log.splitlines() if re.match(r"^[A-Za-z_][A-Za-z0-9_]* = ", line)]
    print("\n".join(figures))
    failed = result.returncode != 0 or any(word in log for word in ("Error", "error:", "failed"))
    if failed:
        print(f"{name} {tag}: ngspice failed, see {run_dir}/run.log", file=sys.stderr)
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
