"""Split runs of one deck over the cores."""
import argparse
import os
import pathlib
import re
import subprocess
import sys

ROOT = pathlib.Path(__file__).resolve().parent.parent
FIGURE = re.compile(r"^\s*([A-Za-z_][\w]*)\s*=\s*(\S+)\s*$")
FAILURE = re.compile(r"^\s*(error|fatal)\b|\bsimulation\(s\) aborted\b|\btimestep too small\b", re.I)


def variant(text):
    """NAME:param=value,param=value"""
    name, _, assignments = text.partition(":")
    pairs = [item.split("=", 1) for item in assignments.split(",") if item]
    if not name or not pairs or any(len(pair) != 2 or not pair[0] or not pair[1] for pair in pairs):
        raise argparse.ArgumentTypeError(f"variant {text!r} is not NAME:param=value[,param=value]")
    return name, pairs


def set_parameter(deck, name, value):
    # the value of one .param assignment, which must stand exactly once
    pattern = re.compile(rf"(^\.param\b.*?\b{re.escape(name)}=)(\S+)", re.M | re.I)
    deck, count = pattern.subn(lambda match: match.group(1) + value, deck)
    if count != 1:
        raise ValueError(f"parameter {name} is set {count} times in the deck's .param lines")
    return deck


def localise(deck):
    # title line kept, project includes made absolute
    lines = deck.splitlines()
    body = []
    for line in lines[1:]:
        match = re.match(r"^\.include\s+(\S+)\s*$", line, re.I)
        if match and not os.path.isabs(match.group(1)):
            line = f".include {ROOT / match.group(1)}"
        body.append(line)
    return lines[0], body


def write_run(folder, deck, header, netlist):
    title, body = localise(deck)
    folder.mkdir(parents=True, exist_ok=True)
    text = "\n".join([title, f".include {header}", f".include {netlist}"] + body) + "\n"
    (folder / "run.sp").write_text(text)
    return folder / "run.sp"


def failed(log):
    return [line for line in log.splitlines() if FAILURE.search(line)]


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("deck")
    parser.add_argument("--variant", type=variant, action="append", required=True)
    argv = sys.argv[1:]
    split = argv.index("--") if "--" in argv else len(argv)
    args = parser.parse_args(argv[:split])
    post = argv[split + 1:]

    # signoff's header and netlist for this corner and sample
    try:
        header = os.environ["SIGNOFF_HEADER"]
        netlist = os.environ["SIGNOFF_NETLIST"]
        folder = pathlib.Path(os.environ["SIGNOFF_DIR"])
    except KeyError as missing:
        print(f"parallel: {missing} is not set; run this through signoff", file=sys.stderr)
        return 2
    deck = (ROOT / args.deck).read_text()

    # one ngspice a variant, each in its own folder
    runs = []
    for name, pairs in args.variant:
        text = deck
        for parameter, value in pairs:
            text = set_parameter(text, parameter, value)
        path = write_run(folder / name, text, header, netlist)
        log = open(folder / name / "run.log", "w")
        print(f"parallel: starting {name} in {path.parent}", flush=True)
        process = subprocess.Popen(["ngspice", "-b", path.name], cwd=path.parent, stdout=log,
                                   stderr=subprocess.STDOUT, stdin=subprocess.DEVNULL)
        runs.append((name, process, log))

    status = 0
    for name, process, log in runs:
        code = process.wait()
        log.close()
        text = (folder / name / "run.log").read_text(errors="replace")
        problems = failed(text)
        if code != 0 or problems:
            print(f"parallel: run {name} failed (exit {code}): {problems[:3]}", file=sys.stderr)
            status = 1
            continue
        for line in text.splitlines():
            match = FIGURE.match(line)
            if match:
                print(f"{match.group(1)}_{name} = {match.group(2)}")
    if status:
        return status

    # combined figures, from a command after --
    if post:
        result = subprocess.run(post, cwd=ROOT)
        return result.returncode
    return 0


if __name__ == "__main__":
    sys.exit(main())
