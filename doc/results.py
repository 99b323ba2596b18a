#!/usr/bin/env python3
"""Results table of the README from the last `signoff run` (build/signoff/titlna/spec/values.csv)."""
import csv
import re
import sys
import tomllib
from pathlib import Path

CORNERS = ["tt", "slow_cold", "slow_hot", "fast_hot"]
VALUES = Path("build/signoff/titlna/spec/values.csv")
BEGIN, END = "<!-- results begin -->", "<!-- results end -->"


def rows():
    specs = []
    for path in ("signoff/titlna.limits.toml", "signoff/titlna.toml"):
        specs += tomllib.loads(Path(path).read_text()).get("spec", [])
    return specs


def limit(spec):
    parts = []
    if "min" in spec:
        parts.append(f"≥ {spec['min']:g}")
    if "max" in spec:
        parts.append(f"≤ {spec['max']:g}")
    return " and ".join(parts) + f" {spec.get('unit', '')}".rstrip()


def figures():
    if not VALUES.exists():
        sys.exit(f"results: {VALUES} is missing; run `make signoff` first")
    table = {}
    with VALUES.open() as handle:
        for record in csv.DictReader(handle):
            corner = record["where"].split(" sample ")[0]
            if corner not in CORNERS:
                sys.exit(f"results: unknown corner in {record}")
            table.setdefault(record["row"], {}).setdefault(corner, []).append(
                (float(record["value"]), record["netlist"]))
    return table


def worst(spec, values):
    # the worst mismatch sample, on the side of the row's bound
    return min(values) if "min" in spec else max(values)


def render():
    table = figures()
    lines = ["| row | limit | " + " | ".join(CORNERS) + " | tag |", "|---|---|" + "---|" * len(CORNERS) + "---|"]
    for spec in rows():
        name = spec["name"]
        measured = table.get(name, {})
        cells, tags = [], set()
        for corner in CORNERS:
            if corner not in measured:
                cells.append("–")
                continue
            values = [value for value, _ in measured[corner]]
            tags |= {tag for _, tag in measured[corner]}
            cell = f"{worst(spec, values):.4g}"
            if len(values) > 1:
                cell += f" (worst of {len(values)})"
            cells.append(cell)
        label = name + (" (stretch)" if spec.get("stretch") else "")
        tag = ", ".join(sorted(tags)) or "not measured"
        lines.append(f"| {label} | {limit(spec)} | " + " | ".join(cells) + f" | {tag} |")
    return "\n".join(lines)


def main():
    readme = Path("README.md")
    text = readme.read_text()
    if BEGIN not in text or END not in text:
        sys.exit("results: README.md lacks the results markers")
    block = f"{BEGIN}\n{render()}\n{END}"
    readme.write_text(re.sub(re.escape(BEGIN) + ".*?" + re.escape(END), lambda _: block, text, flags=re.S))


if __name__ == "__main__":
    main()
