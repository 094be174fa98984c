# ----------------------------------------------------------------------------
# logic.py    Icarus runs of the lc_clock testbenches
# ----------------------------------------------------------------------------

import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
DESIGN = "rtl/lc_clock.sv"
TIMEOUT = 300

# Testbench and the count on its last line, for each run
RUNS = {
    "bench": ("rtl/lc_clock_tb.sv", "failures"),
    "reset": ("rtl/lc_clock_reset_tb.sv", "unknown_outputs"),
}

# vvp notes a $finish without an argument after the testbench's last line
FINISH_NOTE = re.compile(r"\S+:\d+: \$finish called at ")


class LogicError(RuntimeError):
    pass


# ----------------------------------------------------------------------------
# Log
# ----------------------------------------------------------------------------

def parse(log, name):
    """Return N from the log's last line, which must read 'NAME = N'."""
    lines = [line.strip() for line in log.splitlines()
             if line.strip() and not FINISH_NOTE.match(line.strip())]
    if not lines:
        raise LogicError("the testbench printed nothing")
    match = re.fullmatch(rf"{re.escape(name)} = (\d+)", lines[-1])
    if not match:
        raise LogicError(f"the last line is not '{name} = N': {lines[-1][:80]!r}")
    return int(match[1])


# ----------------------------------------------------------------------------
# Simulation
# ----------------------------------------------------------------------------

def _tool(command, log):
    try:
        result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True,
                                timeout=TIMEOUT)
    except FileNotFoundError:
        raise LogicError(f"{command[0]} is not installed") from None
    except subprocess.TimeoutExpired:
        raise LogicError(f"{command[0]} ran longer than {TIMEOUT} s") from None
    log.write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise LogicError(f"{command[0]} exited with {result.returncode}, see {log}")
    return result.stdout


def simulate(run, folder):
    bench, name = RUNS[run]
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    image = folder / f"lc_clock_{run}.vvp"
    image.unlink(missing_ok=True)

    _tool(["iverilog", "-g2012", "-o", str(image), DESIGN, bench],
          folder / f"lc_clock_{run}.iverilog.log")
    log = _tool(["vvp", "-n", str(image)], folder / f"lc_clock_{run}.log")
    return name, parse(log, name)


def main(argv=None):
    args = sys.argv[1:] if argv is None else list(argv)
    if len(args) != 1 or args[0] not in RUNS:
        print(f"usage: python3 -m measure.logic {{{'|'.join(RUNS)}}}", file=sys.stderr)
        return 1
    folder = os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "logic"
    try:
        name, count = simulate(args[0], folder)
    except LogicError as error:
        print(f"logic: {error}", file=sys.stderr)
        return 1
    print(f"{name} = {count}")
    return 0


if __name__ == "__main__":
    raise SystemExit(main())
