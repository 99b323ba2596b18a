#!/usr/bin/env python3
"""Results table of the README from the last `signoff run` of every configuration in signoff/."""
import csv
import re
import statistics
import sys
import tomllib
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from titlna.measure import MeasurementError  # noqa: E402
from titlna.measure.corners import worst  # noqa: E402

CORNERS = ["tt", "slow_cold", "slow_hot", "fast_hot", "fast_cold"]
CONFIGS = Path("signoff")
RUNS = Path("build/signoff")
BEGIN, END = "<!-- results begin -->", "<!-- results end -->"


def configurations():
    found = sorted(path for path in CONFIGS.glob("*.toml") if not path.name.endswith(".limits.toml"))
    if not found:
        sys.exit(f"results: no configuration in {CONFIGS}")
    return found


def rows(config):
    settings = tomllib.loads(config.read_text())
    specs = []
    if "include" in settings:
        specs += tomllib.loads(Path(settings["include"]).read_text()).get("spec", [])
    return specs + settings.get("spec", [])


def limit(spec):
    parts = []
    if "min" in spec:
        parts.append(f"≥ {spec['min']:g}")
    if "max" in spec:
        parts.append(f"≤ {spec['max']:g}")
    if not parts:
        return f"printed, {spec.get('unit', '')}".rstrip(", ")
    return " and ".join(parts) + f" {spec.get('unit', '')}".rstrip()


def figures(config):
    values = RUNS / config.stem / "spec" / "values.csv"
    if not values.exists():
        sys.exit(f"results: {values} is missing; run `make signoff` first")
    table = {}
    with values.open() as handle:
        for record in csv.DictReader(handle):
            corner = record["where"].split(" ")[0].rstrip(",")
            if corner not in CORNERS:
                sys.exit(f"results: unknown corner in {values}: {record}")
            table.setdefault(record["row"], {}).setdefault(corner, {})[record["where"]] = (
                float(record["value"]), record["netlist"])
    return table


def extracted_cells(run):
    """Cells that the run simulated from an extraction, by the header signoff writes in each netlist."""
    folder = RUNS / run / "netlists"
    if not folder.is_dir():
        sys.exit(f"results: {folder} is missing; run `make signoff` first")
    return sorted(path.stem for path in folder.glob("*.spice")
                  if not path.stem.endswith(".schematic") and "extracted" in path.read_text().split("\n", 1)[0])


def tag_of(netlist, extracted):
    # values.csv names the weakest netlist of a run: schematic where some block stays schematic beside an
    # extracted one, configured where every listed cell comes from its own layout key
    if netlist == "layout":
        return "extracted"
    if netlist == "schematic" and extracted:
        return f"{', '.join(extracted)} extracted, rest schematic"
    if netlist == "configured" and extracted:
        return f"{', '.join(extracted)} extracted"
    return netlist


def worst_of(spec, values):
    """The sample nearest the row's bound; a row with both bounds takes the side with less margin."""
    if "min" not in spec and "max" not in spec:
        raise MeasurementError("a printed row has no bound to be worst against")
    if "min" in spec and "max" in spec:
        low, high = worst(values, "min"), worst(values, "max")
        return low if low[1] - spec["min"] < spec["max"] - high[1] else high
    return worst(values, "min" if "min" in spec else "max")


def render():
    lines = ["| configuration | row | limit | " + " | ".join(CORNERS) + " | tag |",
             "|---|---|---|" + "---|" * len(CORNERS) + "---|"]
    for config in configurations():
        table = figures(config)
        extracted = extracted_cells(config.stem)
        for spec in rows(config):
            name = spec["name"]
            measured = table.get(name, {})
            cells, tags = [], set()
            for corner in CORNERS:
                if corner not in measured:
                    cells.append("–")
                    continue
                samples = measured[corner]
                tags |= {tag_of(tag, extracted) for _, tag in samples.values()}
                found = [value for value, _ in samples.values()]
                if spec.get("statistic") == "sigma":
                    # signoff records a sigma row as the one statistic, or as its samples
                    cell = (f"{statistics.stdev(found):.4g} (sigma of {len(found)})" if len(found) > 1
                            else f"{found[0]:.4g} (sigma of the samples)")
                elif "min" not in spec and "max" not in spec:
                    cell = f"{min(found):.4g} to {max(found):.4g}" if len(found) > 1 else f"{found[0]:.4g}"
                    if len(samples) > 1:
                        cell += f" ({len(samples)} samples)"
                else:
                    try:
                        _, value = worst_of(spec, {where: value for where, (value, _) in samples.items()})
                    except MeasurementError as error:
                        sys.exit(f"results: {config.stem} row {name} at {corner}: {error}")
                    cell = f"{value:.4g}"
                    if len(samples) > 1:
                        cell += f" (worst of {len(samples)})"
                cells.append(cell)
            label = name + (" (stretch)" if spec.get("stretch") else "")
            tag = ", ".join(sorted(tags)) or "not measured"
            lines.append(f"| {config.stem} | {label} | {limit(spec)} | " + " | ".join(cells) + f" | {tag} |")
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
