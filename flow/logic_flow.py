"""Route violations and sign-off slack of the skip-control logic's flow run."""
import hashlib
import os
import re
import subprocess
import sys
from pathlib import Path

WORK = Path("build/flow")
SDC = Path("flow/skip_ctrl.sdc")
CORNERS = ("slow", "fast")


def fail(message):
    print(f"logic_flow: {message}", file=sys.stderr)
    sys.exit(1)


def check_inputs():
    stamp = WORK / "inputs.sha256"
    if not stamp.is_file():
        fail(f"{stamp} is missing; run make logic first")
    for line in stamp.read_text().splitlines():
        digest, name = line.split(maxsplit=1)
        if hashlib.sha256(Path(name).read_bytes()).hexdigest() != digest:
            fail(f"{name} changed since the flow ran; run make logic again")


def route_violations(report=WORK / "route_drc.rpt", log=WORK / "route.log"):
    for path in (report, log):
        if not path.is_file():
            fail(f"{path} is missing")
    listed = len(re.findall(r"^\s*violation type:", report.read_text(), re.M))
    counts = re.findall(r"Number of violations = (\d+)", log.read_text())
    if not counts:
        fail(f"{log} gives no violation count")
    return max(listed, int(counts[-1]))


def slack(corner):
    for name in ("skip_ctrl.v", "skip_ctrl.spef"):
        if not (WORK / name).is_file():
            fail(f"{WORK / name} is missing")
    env = dict(os.environ, LOGIC_CORNER=corner, LOGIC_WORK=str(WORK.resolve()),
               LOGIC_SDC=str(SDC.resolve()))
    run = subprocess.run(["sta", "-no_splash", "-exit", "flow/timing.tcl"],
                         env=env, capture_output=True, text=True)
    out_dir = Path(os.environ.get("SIGNOFF_DIR", WORK))
    (out_dir / f"timing_{corner}.log").write_text(run.stdout + run.stderr)
    if run.returncode != 0:
        fail(f"OpenSTA stopped at {corner} (exit {run.returncode})")
    return timing_figures(run.stdout, corner)


def timing_figures(text, corner):
    # Every driver annotated, every endpoint constrained
    for pattern in (r"Found (\d+) unannotated drivers", r"Found (\d+) partially unannotated drivers"):
        found = re.search(pattern, text)
        if not found or int(found.group(1)) != 0:
            fail(f"parasitics incomplete at {corner}")
    found = re.search(r"^Warning: There (?:is|are) \d+ (.*)$", text, re.M)
    if found:
        fail(f"{found.group(1)} at {corner}")
    if re.search(r"^Error", text, re.M):
        fail(f"OpenSTA reported an error at {corner}")

    figures = {}
    for kind in ("setup", "hold"):
        found = re.search(rf"^{kind}_slack_{corner}_ns = (\S+)$", text, re.M)
        if not found:
            fail(f"no {kind} slack at {corner}")
        value = float(found.group(1))
        if abs(value) > 1e6:
            fail(f"{kind} slack at {corner} is unconstrained")
        figures[f"{kind}_slack_{corner}_ns"] = value
    return figures


def main():
    check_inputs()
    print(f"route_violations = {route_violations()}")
    for corner in CORNERS:
        print(f"logic_flow: timing at {corner}", file=sys.stderr)
        for name, value in slack(corner).items():
            print(f"{name} = {value:.3f}")


if __name__ == "__main__":
    main()
