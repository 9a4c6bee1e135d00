import json
import math
import os
import pathlib
import re
import shutil
import subprocess
import time

from benches.waves import BenchError, run

ROOT = pathlib.Path(__file__).resolve().parent.parent
SCRIPT = ROOT / "flow" / "run.sh"
WORK = ROOT / "build" / "flow"
ROUTE_REPORT = WORK / "logs" / "ihp-sg13g2" / "trim_sar" / "base" / "5_2_route.json"
ROUTE_METRIC = "detailedroute__route__drc_errors"
CORNERS = ("slow", "fast")
CHECKS = ("setup", "hold")
TOOLS = ("make", "yosys", "openroad")
PATH_LINE = re.compile(r"(setup|hold) slack (\S+) from (\S+) to (\S+)")
SHOWN_LINES = 20


def route_violations(text):
    """The detailed router's own count of violations left after its last pass."""
    try:
        metrics = json.loads(text)
    except json.JSONDecodeError as error:
        raise BenchError(f"the route metrics are not JSON: {error}") from None
    if not isinstance(metrics, dict) or ROUTE_METRIC not in metrics:
        raise BenchError(f"the route metrics have no {ROUTE_METRIC}")
    count = metrics[ROUTE_METRIC]
    if isinstance(count, bool) or not isinstance(count, int) or count < 0:
        raise BenchError(f"unreadable {ROUTE_METRIC}: {count!r}")
    return count


def corner_paths(text, corner):
    """One timing session's worst setup and hold path, as {check: (slack_ns, start, end)}."""
    lines = [line.strip() for line in text.splitlines()]
    if f"corner {corner}" not in lines:
        raise BenchError(f"the session has no line 'corner {corner}'")
    paths = {}
    for check in CHECKS:
        found = [line for line in lines if line.split()[:1] == [check]]
        if len(found) != 1:
            raise BenchError(f"{len(found)} {check} lines at {corner}, not one")
        match = PATH_LINE.fullmatch(found[0])
        if match is None or match.group(1) != check:
            raise BenchError(f"unreadable line at {corner}: {found[0]}")
        try:
            slack = float(match.group(2))
        except ValueError:
            raise BenchError(f"unreadable slack at {corner}: {found[0]}") from None
        if not math.isfinite(slack):
            raise BenchError(f"no finite slack at {corner}: {found[0]}")
        paths[check] = (slack, match.group(3), match.group(4))
    return paths


def worst(timing, check):
    """The least slack of one check over every corner."""
    return min(paths[check][0] for paths in timing.values())


def read(path):
    if not path.is_file():
        raise BenchError(f"{path} is missing")
    return path.read_text()


def flow():
    for name in TOOLS:
        if shutil.which(name) is None:
            raise BenchError(f"{name} is not on the PATH")
    if not os.environ.get("FLOW_HOME"):
        raise BenchError("FLOW_HOME is not set")
    started = time.monotonic()
    ran = subprocess.run(["bash", str(SCRIPT)], capture_output=True, text=True, cwd=ROOT)
    if ran.returncode != 0:
        tail = "\n".join((ran.stdout + ran.stderr).splitlines()[-SHOWN_LINES:])
        raise BenchError(f"{SCRIPT.name} exited with status {ran.returncode}:\n{tail}")
    return time.monotonic() - started


def main():
    seconds = flow()

    violations = route_violations(read(ROUTE_REPORT))
    timing = {corner: corner_paths(read(WORK / f"{corner}.log"), corner) for corner in CORNERS}

    folder = os.environ.get("SIGNOFF_DIR")
    if folder:
        for corner in CORNERS:
            shutil.copy(WORK / f"{corner}.log", pathlib.Path(folder) / f"timing_{corner}.log")

    print(f"flow and timing sessions took {seconds:.0f} s")
    for corner, paths in timing.items():
        setup, hold = paths["setup"], paths["hold"]
        print(f"{corner} corner: setup {setup[0]:+.3f} ns from {setup[1]} to {setup[2]}, "
              f"hold {hold[0]:+.3f} ns from {hold[1]} to {hold[2]}")
    print(f"route_violations = {violations}")
    print(f"setup_slack_ns = {worst(timing, 'setup'):.4f}")
    print(f"hold_slack_ns = {worst(timing, 'hold'):.4f}")
    return 0


if __name__ == "__main__":
    run(main, "logic_flow")
