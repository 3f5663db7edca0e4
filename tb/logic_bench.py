"""Compile and run the skip-control testbench in Icarus; print its figures."""
import os
import re
import subprocess
import sys
from pathlib import Path

CELLS = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.ref/sg13g2_stdcell/verilog"
KIT = [str(CELLS / "sg13g2_udp.v"), str(CELLS / "sg13g2_stdcell.v")]
FIGURES = ("failures", "reset_unknowns")


def fail(message):
    print(f"logic_bench: {message}", file=sys.stderr)
    sys.exit(1)


def main():
    # The RTL, or the flow's netlist of the same module given as the argument
    logic = sys.argv[1] if len(sys.argv) > 1 else "rtl/skip_ctrl.sv"
    if not Path(logic).is_file():
        fail(f"{logic} is missing")
    sources = ["tb/skip_ctrl_tb.sv", "model/purepump.sv", logic, *KIT]
    out = Path(os.environ.get("SIGNOFF_DIR", "build/tb"))
    out.mkdir(parents=True, exist_ok=True)
    image = out / "skip_ctrl_tb.vvp"

    # Compile; the kit's cells give harmless "sorry: ifnone" notes
    print(f"logic_bench: compiling with {logic}", file=sys.stderr)
    build = subprocess.run(["iverilog", "-g2012", "-s", "skip_ctrl_tb", "-o", str(image), *sources],
                           capture_output=True, text=True)
    notes = [line for line in build.stderr.splitlines() if "sorry: ifnone" not in line]
    (out / "compile.log").write_text(build.stdout + build.stderr)
    if build.returncode != 0 or not image.is_file():
        print("\n".join(notes), file=sys.stderr)
        fail(f"Icarus could not compile the testbench (exit {build.returncode})")

    # Run
    print("logic_bench: running", file=sys.stderr)
    sim = subprocess.run(["vvp", "-n", str(image)], capture_output=True, text=True)
    (out / "sim.log").write_text(sim.stdout + sim.stderr)
    print(sim.stdout + sim.stderr, file=sys.stderr)
    if sim.returncode != 0:
        fail(f"the simulation stopped (exit {sim.returncode})")

    # Each figure exactly once
    for name in FIGURES:
        found = re.findall(rf"^{name} = (\d+)$", sim.stdout, re.M)
        if len(found) != 1:
            fail(f"the testbench printed {name} {len(found)} times")
        print(f"{name} = {found[0]}")


if __name__ == "__main__":
    main()
