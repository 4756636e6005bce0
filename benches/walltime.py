"""Wall time of each bench run of a sign-off configuration."""
import pathlib
import sys

STARTS = ("run.sp", "header.spice")


def run_folders(spec):
    return sorted(folder for folder in spec.glob("*/*") if folder.is_dir()
                  and any((folder / name).is_file() for name in STARTS))


def seconds(folder):
    # deck or header written at the start, the last file written at the end
    start = min((folder / name).stat().st_mtime for name in STARTS if (folder / name).is_file())
    ends = [path.stat().st_mtime for path in folder.rglob("*") if path.is_file() and path.name not in STARTS]
    return max(ends) - start if ends else None


def main():
    name = sys.argv[1] if len(sys.argv) > 1 else "trms"
    spec = pathlib.Path("build") / "signoff" / name / "spec"
    runs = run_folders(spec)
    if not runs:
        print(f"walltime: no bench runs under {spec}", file=sys.stderr)
        return 1

    print(f"wall time of each bench run in {spec}")
    missing = 0
    total = 0.0
    for folder in runs:
        taken = seconds(folder)
        if taken is None:
            print(f"  {folder.parent.name:12s} {folder.name:8s} no output, no time")
            missing += 1
            continue
        total += taken
        print(f"  {folder.parent.name:12s} {folder.name:8s} {taken:8.0f} s")
    print(f"  sum of the wall times {total:8.0f} s, {total / 60:.1f} min")
    return 1 if missing else 0


if __name__ == "__main__":
    sys.exit(main())
