#!/usr/bin/env python3
"""Run each block bench once at the crossings of process, supply and temperature, outside CI."""
import argparse
import concurrent.futures
import datetime
import os
import re
import subprocess
import sys
import time
import tomllib

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
FIGURE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)\s*$")
SUMMARY = re.compile(r"^(\S+) (\S+): (.*)$")


def load(path):
    with open(os.path.join(ROOT, path), "rb") as handle:
        return tomllib.load(handle)


def quote(value):
    if isinstance(value, str):
        return '"' + value.replace("\\", "\\\\").replace('"', '\\"') + '"'
    if isinstance(value, bool):
        return "true" if value else "false"
    if isinstance(value, list):
        return "[" + ", ".join(quote(item) for item in value) + "]"
    return repr(value)


# configuration for signoff

def signoff_config(plan, project, limits):
    library = dict(project["library"])
    library["cells"] = list(library["cells"]) + [cell for cell in plan.get("cells", []) if cell not in library["cells"]]
    known = {bench["name"]: bench for bench in project.get("bench", [])}
    lines = ["# written by benches/crossings.py from benches/crossings.toml and signoff/trms.toml; do not edit",
             'kind = "models"', 'kit = "sky130"', 'name = "crossings"', "",
             "[models]", f"no_liberty = {quote(limits['models']['no_liberty'])}", ""]
    for corner in plan["corner"]:
        lines.append("[[corner]]")
        lines += [f"{key} = {quote(corner[key])}" for key in ("name", "process", "vdd", "temp", "res", "cap") if key in corner]
        lines.append("")
    lines.append("[library]")
    lines += [f"{key} = {quote(value)}" for key, value in library.items()]
    lines.append("")
    for entry in plan["bench"]:
        bench = known.get(entry["name"])
        if bench is None:
            bench = {key: value for key, value in entry.items() if key != "figures"}
        if "deck" not in bench and "command" not in bench:
            raise SystemExit(f"crossings: bench {entry['name']} has no deck in signoff/trms.toml or benches/crossings.toml")
        lines.append("[[bench]]")
        lines += [f"{key} = {quote(value)}" for key, value in bench.items()]
        lines.append("")
    return "\n".join(lines)


def rows(plan, limits):
    """Limits by figure: the specification's rows, then the blocks' own targets."""
    benches = {entry["name"] for entry in plan["bench"]}
    found = {}
    for spec in limits.get("spec", []):
        if spec["figure"].split(".")[0] in benches and not spec.get("stretch"):
            found[spec["figure"]] = (spec.get("min"), spec.get("max"), "specification")
    for target in plan.get("target", []):
        found.setdefault(target["figure"], (target.get("min"), target.get("max"), "target"))
    return found


# one run

def figures_of(text):
    values = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if match:
            values[match.group(1).lower()] = float(match.group(2))
    return values


def run_one(config, out, bench, corner):
    folder = os.path.join(out, "runs", f"{bench}.{corner}")
    command = ["signoff", "sim", config, bench, "--corner", corner, "--out", folder, "-j", "1"]
    start = time.time()
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    seconds = time.time() - start
    text = result.stdout + result.stderr
    with open(os.path.join(out, "logs", f"{bench}.{corner}.txt"), "w") as handle:
        handle.write(" ".join(command) + "\n" + text)

    summary = ""
    for line in result.stdout.splitlines():
        match = SUMMARY.match(line)
        if match and match.group(1) == bench and match.group(2) == corner:
            summary = match.group(3)
    values = {}
    for log in ("run.log", "post.log"):
        path = os.path.join(folder, "spec", bench, corner, log)
        if os.path.isfile(path):
            with open(path, errors="replace") as handle:
                values.update(figures_of(handle.read()))
    for pair in summary.split(", "):
        name, _, value = pair.partition("=")
        try:
            values[name.strip().lower()] = float(value.split()[0].split("..")[-1])
        except (ValueError, IndexError):
            pass

    failed = result.returncode != 0 or "=" not in summary
    reason = "" if not failed else (summary or text.strip().splitlines()[-1] if text.strip() else "no output")
    return {"bench": bench, "corner": corner, "values": values, "failed": failed,
            "reason": reason.strip(), "seconds": seconds}


# report

def cell(value, limit):
    if value is None:
        return "missing"
    text = f"{value:.4g}"
    low, high, _ = limit if limit else (None, None, None)
    if (low is not None and value < low) or (high is not None and value > high):
        return f"**{text}** miss"
    return text


def limit_text(limit):
    if not limit:
        return ""
    low, high, source = limit
    parts = ([f">= {low:g}"] if low is not None else []) + ([f"<= {high:g}"] if high is not None else [])
    return " ".join(parts) + (" (spec)" if source == "specification" else "")


def table(header, body):
    widths = [max(len(str(row[index])) for row in [header] + body) for index in range(len(header))]
    rule = "  ".join("=" * width for width in widths)
    lines = [rule, "  ".join(str(text).ljust(width) for text, width in zip(header, widths)).rstrip(), rule]
    lines += ["  ".join(str(text).ljust(width) for text, width in zip(row, widths)).rstrip() for row in body]
    lines.append(rule)
    return lines


def git(*arguments):
    result = subprocess.run(["git", *arguments], cwd=ROOT, capture_output=True, text=True)
    return result.stdout.strip() if result.returncode == 0 else "unknown"


def report(plan, limits, results, started, command):
    corners = [corner["name"] for corner in plan["corner"]]
    by_key = {(result["bench"], result["corner"]): result for result in results}
    commit = git("rev-parse", "--short", "HEAD")
    modified = git("status", "--porcelain", "--untracked-files=no")
    lines = ["Crossing runs", "=============", "",
             "This page is generated by ``benches/crossings.py`` from ``benches/crossings.toml``; do not edit it.",
             f"It was made by ``{command}``, started {started} UTC on commit {commit}"
             + (" with local changes in the working tree." if modified else "."),
             "Every figure comes from the schematic: the blocks' SPICE cells with junction areas and estimated wire loads,",
             "run once for each bench and crossing by ``signoff sim`` outside CI.", "",
             "Corners", "-------", ""]
    lines += table(["name", "process", "VDD (V)", "temperature (C)", "res and cap"],
                   [[c["name"], c["process"], f"{c['vdd']:g}", f"{c['temp']:g}", c.get("res", "typical")]
                    for c in plan["corner"]])
    lines += ["", "Figures", "-------", "",
              "A bold entry marked miss is outside its limit. Limits marked (spec) are the specification's rows,",
              "the others are the blocks' own targets. A failed run is listed as failed, and a figure that the run",
              "did not print as missing.", ""]
    body = []
    for entry in plan["bench"]:
        for figure in entry.get("figures", []):
            limit = limits.get(f"{entry['name']}.{figure}")
            row = [entry["name"], figure, limit_text(limit)]
            for corner in corners:
                result = by_key.get((entry["name"], corner))
                if result is None:
                    row.append("not run")
                elif result["failed"] and figure not in result["values"]:
                    row.append("failed")
                else:
                    row.append(cell(result["values"].get(figure), limit))
            body.append(row)
    lines += table(["bench", "figure", "limit"] + corners, body)
    failures = [result for result in results if result["failed"]]
    lines += ["", "Failed runs", "-----------", ""]
    if failures:
        for result in failures:
            lines.append(f"- {result['bench']} at {result['corner']}: {result['reason'][:300]}")
    else:
        lines.append("Every run finished.")
    lines += ["", "Wall time", "---------", "",
              f"The {len(results)} runs took {sum(r['seconds'] for r in results) / 60:.1f} minutes of simulation in all.", ""]
    return "\n".join(lines)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--plan", default="benches/crossings.toml")
    parser.add_argument("--out", default="build/crossings")
    parser.add_argument("--doc", default="doc/crossings.rst")
    parser.add_argument("--jobs", type=int, default=1, choices=(1, 2))
    parser.add_argument("--bench", action="append", help="only this bench (repeatable)")
    parser.add_argument("--corner", action="append", help="only this crossing (repeatable)")
    args = parser.parse_args()

    plan = load(args.plan)
    project = load("signoff/trms.toml")
    limits = load(project["include"])
    out = os.path.join(ROOT, args.out)
    os.makedirs(os.path.join(out, "logs"), exist_ok=True)

    # write the configuration
    config = os.path.join(args.out, "crossings.toml")
    with open(os.path.join(ROOT, config), "w") as handle:
        handle.write(signoff_config(plan, project, limits) + "\n")
    check = subprocess.run(["signoff", "validate", config], cwd=ROOT, capture_output=True, text=True)
    if check.returncode != 0:
        print(check.stdout + check.stderr, file=sys.stderr)
        raise SystemExit(f"crossings: signoff refuses {config}")
    print(f"crossings: wrote {config}", flush=True)

    # run the benches
    jobs = [(entry["name"], corner["name"]) for entry in plan["bench"] for corner in plan["corner"]
            if (not args.bench or entry["name"] in args.bench) and (not args.corner or corner["name"] in args.corner)]
    started = datetime.datetime.now(datetime.timezone.utc).strftime("%Y-%m-%d %H:%M")
    results = []
    with concurrent.futures.ThreadPoolExecutor(max_workers=args.jobs) as pool:
        futures = [pool.submit(run_one, config, out, bench, corner) for bench, corner in jobs]
        for index, future in enumerate(concurrent.futures.as_completed(futures), 1):
            result = future.result()
            results.append(result)
            status = "failed" if result["failed"] else "ok"
            print(f"crossings: [{index}/{len(jobs)}] {result['bench']} at {result['corner']}: {status}, "
                  f"{result['seconds']:.0f} s", flush=True)

    # write the table
    command = "python3 benches/crossings.py" + "".join(f" {arg}" for arg in sys.argv[1:])
    text = report(plan, rows(plan, limits), results, started, command)
    with open(os.path.join(ROOT, args.doc), "w") as handle:
        handle.write(text)
    failed = sum(result["failed"] for result in results)
    print(f"crossings: wrote {args.doc}, {len(results) - failed} runs finished, {failed} failed", flush=True)


if __name__ == "__main__":
    main()
