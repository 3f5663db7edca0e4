"""Compile and run the skip-control testbench in Icarus; print its figures."""
import os
import re
import subprocess
import sys
from pathlib import Path

CELLS = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.ref/sg13g2_stdcell/verilog"
KIT = [str(CELLS / "sg13g2_udp.v"), str(CELLS / "sg13g2_stdcell.v")]
RTL = "rtl/skip_ctrl.sv"
CORNERS = {"tt": 0, "slow": 1, "fast": 2}


def fail(message):
    print(f"logic_bench: {message}", file=sys.stderr)
    sys.exit(1)


def figure(text, name, run):
    found = re.findall(rf"^{name} = (\d+)$", text, re.M)
    if len(found) != 1:
        fail(f"{run}: the testbench printed {name} {len(found)} times")
    return int(found[0])


def runs(logic):
    # The main run at each corner's model parameters; power-up with EN high
    # and the flops unknown, and on the RTL with READY and its runs set too
    for corner in CORNERS:
        yield f"main_{corner}", corner, None
    yield "powerup_unknown", "tt", "unknown"
    if logic == RTL:
        yield "powerup_set", "tt", "set"


def main():
    # The RTL, or the flow's netlist of the same module given as the argument
    logic = sys.argv[1] if len(sys.argv) > 1 else RTL
    if not Path(logic).is_file():
        fail(f"{logic} is missing")
    sources = ["tb/skip_ctrl_tb.sv", "model/purepump.sv", logic, *KIT]
    out = Path(os.environ.get("SIGNOFF_DIR", "build/tb"))
    out.mkdir(parents=True, exist_ok=True)
    defines = ["-DSKIP_CTRL_RTL"] if logic == RTL else []

    failures = 0
    reset_unknowns = 0
    for run, corner, powerup in runs(logic):
        # Compile; the kit's cells give harmless "sorry: ifnone" notes
        image = out / f"skip_ctrl_tb_{corner}.vvp"
        print(f"logic_bench: {run}, compiling with {logic}", file=sys.stderr)
        build = subprocess.run(["iverilog", "-g2012", "-s", "skip_ctrl_tb", *defines,
                                f"-Pskip_ctrl_tb.CORNER={CORNERS[corner]}", "-o", str(image), *sources],
                               capture_output=True, text=True)
        notes = [line for line in build.stderr.splitlines() if "sorry: ifnone" not in line]
        (out / f"compile_{corner}.log").write_text(build.stdout + build.stderr)
        if build.returncode != 0 or not image.is_file():
            print("\n".join(notes), file=sys.stderr)
            fail(f"Icarus could not compile the testbench (exit {build.returncode})")

        # Run
        args = ["vvp", "-n", str(image)] + ([f"+powerup={powerup}"] if powerup else [])
        sim = subprocess.run(args, capture_output=True, text=True)
        (out / f"sim_{run}.log").write_text(sim.stdout + sim.stderr)
        print(sim.stdout + sim.stderr, file=sys.stderr)
        if sim.returncode != 0:
            fail(f"{run}: the simulation stopped (exit {sim.returncode})")

        # Each figure exactly once; the reset test is in the main runs
        failures += figure(sim.stdout, "failures", run)
        if powerup is None:
            reset_unknowns += figure(sim.stdout, "reset_unknowns", run)
        print(f"logic_bench: {run}: longest run below threshold with READY high "
              f"{figure(sim.stdout, 'below_run_max', run)}", file=sys.stderr)

    print(f"failures = {failures}")
    print(f"reset_unknowns = {reset_unknowns}")


if __name__ == "__main__":
    main()
