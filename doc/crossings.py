"""Markdown table of the crossing runs from the output that make crossings collects."""

import argparse
import re
import sys
import tomllib

ROW = re.compile(r"^row (\S+), (not measured|measured|met|missed)(?: on the \w+)?: (.*)$")
FIGURE = re.compile(r"^(\S+) (.*?) ?\((.*)\) at (\S+)")
EXIT = re.compile(r"^exit (\d+) of (\S+) at (\S+)$")
CONFIGS = ("signoff/gaspar.limits.toml", "signoff/gaspar.toml")


def rows_of(paths=CONFIGS):
    """Row names in the order of the configuration, and those stated at tt alone."""
    order, typical = [], set()
    for path in paths:
        with open(path, "rb") as handle:
            for row in tomllib.load(handle).get("spec", []):
                order.append(row["name"])
                if row.get("corners") == ["tt"]:
                    typical.add(row["name"])
    return order, typical


def corners_of(path="bench/crossings.toml"):
    with open(path, "rb") as handle:
        return [corner["name"] for corner in tomllib.load(handle)["corner"]]


def parse(lines):
    """Figures by row and corner, limits by row, and the runs that failed.

    Each run's output ends with its exit line, which names its corner.
    """
    cells, limits, failed, block = {}, {}, [], []
    for line in lines:
        line = line.rstrip("\n")
        match = EXIT.match(line)
        if not match:
            block.append(line)
            continue
        code, bench, corner = match.groups()
        for text in block:
            if row := ROW.match(text):
                name, status, rest = row.groups()
                if figure := FIGURE.match(rest):
                    value, unit, limit, _ = figure.groups()
                    limits[name] = (limit, unit)
                    cells.setdefault(name, {})[corner] = (value, status)
                else:
                    cells.setdefault(name, {})[corner] = (rest, status)
        if code != "0" and not any(ROW.match(text) for text in block):
            errors = [text for text in block if "error" in text.lower()]
            failed.append((bench, corner, code, errors[0] if errors else ""))
        block = []
    return cells, limits, failed


def table(cells, limits, failed, corners, order, typical):
    out = ["| row | limit | " + " | ".join(corners) + " |",
           "|---|---|" + "---|" * len(corners)]
    rank = {name: index for index, name in enumerate(order)}
    for name, by_corner in sorted(cells.items(), key=lambda item: rank.get(item[0], len(rank))):
        limit, unit = limits.get(name, ("", ""))
        limit = re.sub(r"at least (\S+), at most (\S+)", r"\1 to \2", limit)
        limit = f"{limit} {unit}".strip() if limit != "no limit" else f"printed, {unit}".rstrip(", ")
        if name in typical:
            limit += ", at tt only"
        row = []
        for corner in corners:
            value, status = by_corner.get(corner, ("", ""))
            if value and status != "not measured":
                value = f"{float(value):.4g}"
            if status == "missed" and name not in typical:
                value = f"**{value} missed**"
            elif status == "not measured":
                value = "not measured"
            row.append(value)
        out.append(f"| {name} | {limit} | " + " | ".join(row) + " |")
    if failed:
        out.append("")
        for bench, corner, code, error in failed:
            out.append(f"- `{bench}` at {corner} did not run (exit {code}): {error}".rstrip(": "))
    return "\n".join(out) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("results", help="build/crossings/results.txt")
    args = parser.parse_args(argv)
    with open(args.results) as handle:
        lines = handle.readlines()
    cells, limits, failed = parse(lines)
    if not cells and not failed:
        sys.exit(f"{args.results}: no figures found")
    order, typical = rows_of()
    sys.stdout.write(table(cells, limits, failed, corners_of(), order, typical))


if __name__ == "__main__":
    main()
