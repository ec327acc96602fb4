#!/usr/bin/env python3
"""Results table of a sign-off run, as Markdown for the README and the datasheet."""

import argparse
import csv
import sys
import tomllib
from collections import defaultdict
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CORNERS = ["tt", "ss_cold", "ff_hot"]
# The generator's three leaves, named as one where all three are drawn
GENERATOR = {"expcore", "expctl", "expdiv"}
VIEWS = {"schematic": "schematic", "layout": "extracted layout", "model": "model"}
# Rows whose figure is not a simulation of the netlist that signoff names
OWN_VIEWS = {"model_agreement": "model against {schematic}",
             "thd_model": "model",
             "model_k_balance": "model fit to {schematic}",
             "sar_bench": "RTL",
             "sar_reset": "RTL and synthesised netlist",
             "sar_route": "routed SAR",
             "sar_setup": "routed SAR",
             "sar_hold": "routed SAR",
             "sar_area": "routed SAR"}


def specs(config):
    """Every row of a configuration and the files that it includes, and its drawn cells."""
    data = tomllib.loads((ROOT / config).read_text())
    rows, drawn = {}, []
    if "include" in data:
        rows, drawn = specs(data["include"])
    for spec in data.get("spec", []):
        rows[spec["name"]] = spec
    drawn += [cell["name"] for cell in data.get("cell", []) if cell.get("layout")]
    return rows, drawn


def limit(spec):
    unit = f" {spec['unit']}" if spec.get("unit") else ""
    low, high = spec.get("min"), spec.get("max")
    if low is not None and high is not None:
        text = f"{low} to {high}{unit}"
    elif low is not None:
        text = f"at least {low}{unit}"
    elif high is not None:
        text = f"at most {high}{unit}"
    else:
        text = "printed"
    return text + (" (stretch)" if spec.get("stretch") else "")


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("config")
    parser.add_argument("values")
    parser.add_argument("--characteristics", action="store_true",
                        help="minimum, typical and maximum over the corners and seeds, for the datasheet")
    args = parser.parse_args()
    rows, drawn = specs(args.config)
    # A configuration of kind models reports schematic while some of its leaves are drawn
    if drawn:
        leaves = "generator" if set(drawn) == GENERATOR else ", ".join(drawn)
        VIEWS["schematic"] = f"schematic, {leaves} extracted"
    found = defaultdict(list)
    views = defaultdict(set)
    with open(args.values, newline="") as handle:
        for record in csv.DictReader(handle):
            corner = record["where"].split()[0]
            found[record["row"], corner].append(float(record["value"]))
            views[record["row"]].add(VIEWS.get(record["netlist"], record["netlist"]))
    for name, view in OWN_VIEWS.items():
        if name in views:
            views[name] = {view.format(schematic=VIEWS["schematic"])}

    if args.characteristics:
        return characteristics(rows, found, views)

    print("| Row | Limit | " + " | ".join(CORNERS) + " | View |")
    print("|---|---|" + "---|" * len(CORNERS) + "---|")
    for name, spec in rows.items():
        cells = []
        for corner in CORNERS:
            values = found.get((name, corner))
            if not values:
                cells.append("")
            elif len(values) == 1:
                cells.append(f"{values[0]:.4g}")
            else:
                cells.append(f"{min(values):.4g} to {max(values):.4g} ({len(values)} seeds)")
        if not any(cells):
            cells = ["not run"] + [""] * (len(CORNERS) - 1)
        print(f"| {name} | {limit(spec)} | " + " | ".join(cells) + f" | {', '.join(sorted(views[name]))} |")
    return 0


def characteristics(rows, found, views):
    """One line a row: the lowest and highest value over every corner and seed, and tt's."""
    print("| Row | Limit | Min | Typ | Max | Corners | View |")
    print("|---|---|---|---|---|---|---|")
    for name, spec in rows.items():
        runs = {corner: found[name, corner] for corner in CORNERS if found.get((name, corner))}
        if not runs:
            print(f"| {name} | {limit(spec)} | not run |  |  |  |  |")
            continue
        values = [value for corner in runs for value in runs[corner]]
        typical = runs.get("tt", [])
        typ = f"{typical[0]:.4g}" if len(typical) == 1 else "" if not typical else f"{min(typical):.4g} to {max(typical):.4g}"
        seeds = max(len(corner_values) for corner_values in runs.values())
        where = ", ".join(runs) + (f" ({seeds} seeds)" if seeds > 1 else "")
        print(f"| {name} | {limit(spec)} | {min(values):.4g} | {typ} | {max(values):.4g} | {where} | "
              f"{', '.join(sorted(views[name]))} |")
    return 0


if __name__ == "__main__":
    sys.exit(main())
