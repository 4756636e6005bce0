"""The main job: the whole converter at tt."""
import argparse
import pathlib
import re
import subprocess
import sys
import time

ROOT = pathlib.Path(__file__).resolve().parent.parent
CONFIG = "signoff/trms.toml"
BENCH = "converter"
FIGURES = ("reading_error_pct", "power_uw")
# a timed run at tt took 28 minutes on the 8-core machine beside two other converter runs
MINUTES = 30
PAIR = re.compile(r"^([A-Za-z_]\w*)=(\S+)$")


def figures(lines, bench, corner):
    """Figures of the bench's line 'BENCH CORNER: name=value, ...'; a line that holds anything else is a failure."""
    head = f"{bench} {corner}: "
    found = [line[len(head):].strip() for line in lines if line.startswith(head)]
    if len(found) != 1:
        raise ValueError(f"signoff sim printed {len(found)} lines for {bench} at {corner}, not one")
    pairs = [PAIR.match(item) for item in found[0].split(", ")]
    if not all(pairs):
        raise ValueError(f"{bench} at {corner} gave no figures: {found[0]}")
    return {match.group(1): match.group(2) for match in pairs}


def wanted(values, names):
    """The named figures as numbers; a missing or garbled one fails."""
    missing = [name for name in names if name not in values]
    if missing:
        raise ValueError(f"no {', '.join(missing)} among the figures ({', '.join(values) or 'none'})")
    try:
        return {name: float(values[name]) for name in names}
    except ValueError as error:
        raise ValueError(f"figure not a number: {error}") from None


def simulate(command):
    """Run the command with its output passed through; its exit status and lines."""
    lines = []
    with subprocess.Popen(command, cwd=ROOT, stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True) as process:
        for line in process.stdout:
            sys.stdout.write(line)
            sys.stdout.flush()
            lines.append(line.rstrip("\n"))
    return process.returncode, lines


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--out", default="build/run", help="run folder, emptied first")
    args = parser.parse_args(argv)
    out = pathlib.Path(args.out)
    folder = (out if out.is_absolute() else ROOT / out) / "spec" / BENCH / args.corner
    command = ["signoff", "sim", CONFIG, BENCH, "--corner", args.corner, "--out", str(out)]

    print(f"main job: {BENCH} at {args.corner}, 100 mVrms 1 kHz sine, 512 cycles, in {folder}")
    print(f"main job: about {MINUTES} minutes at tt on 8 cores, more on a busy machine; signoff sim prints nothing"
          " until it ends", flush=True)
    start = time.time()
    try:
        status, lines = simulate(command)
    except OSError as error:
        print(f"main job: signoff sim did not start: {error}", file=sys.stderr)
        return 1
    minutes = (time.time() - start) / 60

    # signoff sim exits 1 while any row of the bench is unmet or unmeasured: its rows above say which
    try:
        if status not in (0, 1):
            raise ValueError(f"signoff sim exited with {status}")
        values = wanted(figures(lines, BENCH, args.corner), FIGURES)
        if not folder.is_dir():
            raise ValueError(f"no run folder {folder}")
    except ValueError as error:
        print(f"main job: failed after {minutes:.0f} minutes: {error}", file=sys.stderr)
        return 1
    print(f"main job: done in {minutes:.0f} minutes, signoff sim exited with {status}")
    for name, value in values.items():
        print(f"{name} = {value:.6g}")
    print(f"run folder: {folder}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
