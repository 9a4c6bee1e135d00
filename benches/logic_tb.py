import os
import pathlib
import re
import shutil
import subprocess

from benches.waves import BenchError, run

ROOT = pathlib.Path(__file__).resolve().parent.parent
SOURCES = (ROOT / "rtl" / "trim_sar.sv", ROOT / "benches" / "logic_tb.sv")
FIGURES = ("failures", "unknown_after_reset")
DONE_LINE = "logic_tb done"
SHOWN_FAILURES = 20


def run_folder():
    folder = pathlib.Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "logic_tb")
    folder.mkdir(parents=True, exist_ok=True)
    return folder


def tool(name):
    path = shutil.which(name)
    if path is None:
        raise BenchError(f"{name} is not on the PATH")
    return path


def parse(text):
    """The testbench's counts, from an output that must end with its closing line."""
    lines = [line.strip() for line in text.splitlines() if line.strip()]
    if not lines or lines[-1] != DONE_LINE:
        raise BenchError(f"the output does not end with '{DONE_LINE}', so the testbench stopped early")
    counts = {}
    for name in FIGURES:
        found = [line for line in lines if re.match(rf"{name}\s*=", line)]
        if len(found) != 1:
            raise BenchError(f"{len(found)} lines of {name} in the output, not one")
        value = re.fullmatch(rf"{name}\s*=\s*(\d+)", found[0])
        if value is None:
            raise BenchError(f"unreadable count: {found[0]}")
        counts[name] = int(value.group(1))
    return counts


def simulate(folder):
    compiled = folder / "logic_tb.vvp"
    built = subprocess.run([tool("iverilog"), "-g2012", "-o", str(compiled), *map(str, SOURCES)],
                           capture_output=True, text=True)
    (folder / "compile.log").write_text(built.stdout + built.stderr)
    if built.returncode != 0:
        raise BenchError(f"iverilog failed, see {folder / 'compile.log'}")

    ran = subprocess.run([tool("vvp"), "-n", str(compiled)], capture_output=True, text=True, cwd=folder)
    (folder / "logic_tb.log").write_text(ran.stdout + ran.stderr)
    if ran.returncode != 0:
        raise BenchError(f"vvp exited with status {ran.returncode}, see {folder / 'logic_tb.log'}")
    return ran.stdout


def main():
    folder = run_folder()
    output = simulate(folder)
    counts = parse(output)
    misses = [line for line in output.splitlines() if line.startswith(("FAIL", "UNKNOWN"))]
    for line in misses[:SHOWN_FAILURES]:
        print(line)
    if len(misses) > SHOWN_FAILURES:
        print(f"{len(misses) - SHOWN_FAILURES} more in {folder / 'logic_tb.log'}")
    for name in FIGURES:
        print(f"{name} = {counts[name]}")
    return 0


if __name__ == "__main__":
    run(main, "logic_tb")
