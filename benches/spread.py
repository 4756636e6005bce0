"""Spread of a row over the corners of a sign-off run."""
import argparse
import csv
import math
import pathlib
import sys
import tomllib


def corner_names(config):
    """Corners of a configuration, with those of the files it includes, in their order."""
    path = pathlib.Path(config)
    if not path.is_file():
        raise ValueError(f"missing file {path}")
    with open(path, "rb") as handle:
        data = tomllib.load(handle)
    included = data.get("include", [])
    names = []
    for other in [included] if isinstance(included, str) else included:
        names += corner_names(other)
    names += [corner["name"] for corner in data.get("corner", [])]
    return names


def row_values(table, row):
    """Value of a row at each corner from a run's spec/values.csv."""
    path = pathlib.Path(table)
    if not path.is_file():
        raise ValueError(f"missing file {path}")
    values = {}
    with open(path, newline="") as handle:
        reader = csv.DictReader(handle)
        if not {"row", "where", "value"} <= set(reader.fieldnames or []):
            raise ValueError(f"{path} has no row, where and value columns")
        for line in reader:
            if line["row"] != row:
                continue
            if line["where"] in values:
                raise ValueError(f"row {row} twice at {line['where']} in {path}")
            try:
                value = float(line["value"])
            except (TypeError, ValueError):
                raise ValueError(f"row {row} at {line['where']} reads {line['value']!r} in {path}") from None
            if not math.isfinite(value):
                raise ValueError(f"row {row} at {line['where']} reads {value} in {path}")
            values[line["where"]] = value
    return values


def spread(values, corners):
    """Greatest less least value over the corners, and that in % of their mean; every corner must be there."""
    if not corners:
        raise ValueError("no corners to take the spread over")
    missing = [corner for corner in corners if corner not in values]
    if missing:
        raise ValueError(f"no value at {', '.join(missing)}")
    figures = [values[corner] for corner in corners]
    mean = sum(figures) / len(figures)
    if mean == 0:
        raise ValueError("the mean is zero")
    width = max(figures) - min(figures)
    return width, 100 * width / abs(mean)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("name", help="configuration name, signoff/NAME.toml")
    parser.add_argument("row")
    parser.add_argument("--config", help="configuration file (default signoff/NAME.toml)")
    parser.add_argument("--table", help="values of the run (default build/signoff/NAME/spec/values.csv)")
    args = parser.parse_args(argv)
    config = args.config or f"signoff/{args.name}.toml"
    table = args.table or f"build/signoff/{args.name}/spec/values.csv"
    try:
        corners = corner_names(config)
        values = row_values(table, args.row)
        width, share = spread(values, corners)
    except (ValueError, OSError, tomllib.TOMLDecodeError) as error:
        print(f"spread: {error}", file=sys.stderr)
        return 1
    print(f"{args.row} at each corner of {table}")
    for corner in corners:
        print(f"{args.row}_{corner} = {values[corner]:.6g}")
    print(f"{args.row}_mean = {sum(values[corner] for corner in corners) / len(corners):.6g}")
    print(f"{args.row}_spread = {width:.6g}")
    print(f"{args.row}_spread_pct = {share:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
