"""Wall time of each bench run of a sign-off configuration."""
import pathlib
import sys


def main():
    name = sys.argv[1] if len(sys.argv) > 1 else "trms"
    spec = pathlib.Path("build") / "signoff" / name / "spec"
    runs = sorted(spec.glob("*/*/run.sp"))
    if not runs:
        print(f"walltime: no bench runs under {spec}", file=sys.stderr)
        return 1

    # deck written at the start, last log or post output at the end
    print(f"wall time of each bench run in {spec}")
    missing = 0
    for deck in runs:
        ends = [path.stat().st_mtime for path in deck.parent.iterdir() if path.name != "run.sp"]
        if not ends:
            print(f"  {deck.parent.parent.name:12s} {deck.parent.name:8s} no output, no time")
            missing += 1
            continue
        seconds = max(ends) - deck.stat().st_mtime
        print(f"  {deck.parent.parent.name:12s} {deck.parent.name:8s} {seconds:8.0f} s")
    return 1 if missing else 0


if __name__ == "__main__":
    sys.exit(main())
