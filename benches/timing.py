"""Cost per cycle of the whole converter at tt."""
import pathlib
import re
import subprocess
import sys
import time

CYCLES = 16
PERIOD = 1 / 256e3


def main():
    root = pathlib.Path(__file__).resolve().parent.parent
    folder = root / "build" / "timing"
    folder.mkdir(parents=True, exist_ok=True)

    # shorten the converter deck to 16 cycles, power taken after the reset
    deck = (root / "benches" / "converter.sp").read_text()
    stop = CYCLES * PERIOD
    short, count = re.subn(r"^tran 100n \S+ uic$", f"tran 100n {stop:.6g} uic", deck, flags=re.M)
    short, found = re.subn(r"from=\S+ to=\S+", f"from={8 * PERIOD:.6g} to={stop:.6g}", short)
    if count != 1 or found != 1:
        print("timing: converter deck has no single tran line and power measure", file=sys.stderr)
        return 1
    (folder / "converter16.sp").write_text(short)

    # same library and limits as the real configuration
    config = (root / "signoff" / "trms.toml").read_text()
    library = config[config.index("[library]"):config.index("# whole converter")]
    (folder / "trms.toml").write_text(
        'include = "signoff/trms.limits.toml"\n\n' + library +
        '[[bench]]\nname = "converter"\ndeck = "build/timing/converter16.sp"\nminutes = 30\n')

    print(f"timing: {CYCLES} converter cycles at tt")
    start = time.time()
    result = subprocess.run(["signoff", "sim", "build/timing/trms.toml", "converter", "--corner", "tt"],
                            cwd=root, capture_output=True, text=True)
    seconds = time.time() - start
    sys.stdout.write(result.stdout)
    # signoff sim exits non-zero while rows are missed, so only the printed figure counts here
    if "power_uw=" not in result.stdout:
        sys.stderr.write(result.stderr)
        print("timing: the run failed", file=sys.stderr)
        return 1
    print(f"timing: {seconds:.0f} s for {CYCLES} cycles, {seconds / CYCLES:.1f} s a cycle including set-up")
    return 0


if __name__ == "__main__":
    sys.exit(main())
