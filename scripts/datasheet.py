#!/usr/bin/env python3
"""Results table and plots of the datasheet, from a sign-off run and the long records."""

import argparse
import csv
import math
import os
import sys
import tomllib

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CORNERS = ("tt", "ss_cold", "ff_hot")

# What each bench simulates
VIEWS = {
    "tones": "schematic, bank extracted; drops on the analog core",
    "capture": "standard-cell transistors into the LO driver schematic",
    "vcm_reset": "schematic",
    "bank_caps": "extracted layout",
    "alias": "schematic, bank extracted, mismatch",
    "linearity": "schematic, bank extracted",
    "model": "model against schematic with bank extracted",
    "model_blocks": "schematic, bank extracted",
    "noise": "schematic, .noise estimate",
    "stability": "schematic",
    "startup": "schematic",
    "gm_block": "schematic",
    "lo_driver_block": "schematic",
    "vcm_block": "schematic",
    "sequencer": "RTL in Icarus, no corner",
    "sequencer_cells": "standard-cell transistors",
    "flow": "routed layout, worst of the slow and fast Liberty corners",
    "bank_alias": "extracted layout",
}


def load_rows(paths):
    rows = []
    for path in paths:
        with open(path, "rb") as handle:
            config = tomllib.load(handle)
        include = config.get("include")
        if include:
            rows += load_rows([os.path.join(ROOT, include)])
        rows += config.get("spec", [])
    return rows


def load_values(path):
    values = {}
    with open(path) as handle:
        for record in csv.DictReader(handle):
            values.setdefault(record["row"], []).append((record["where"], float(record["value"])))
    return values


def limit_text(row):
    parts = []
    if "min" in row:
        parts.append(f"at least {row['min']:g}")
    if "max" in row:
        parts.append(f"at most {row['max']:g}")
    text = ", ".join(parts)
    return text + " (stretch)" if row.get("stretch") else text


def worst(row, numbers):
    if "min" in row and "max" in row:
        return max(numbers, key=lambda value: max(row["min"] - value, value - row["max"]))
    return min(numbers) if "min" in row else max(numbers)


def corner_cells(row, entries, kind="samples"):
    """One cell per corner: the value, or the worst and range of its mismatch samples or runs."""
    cells = {}
    for corner in CORNERS:
        numbers = [value for where, value in entries if where.split()[0] == corner]
        if not numbers:
            cells[corner] = ""
        elif len(numbers) == 1:
            cells[corner] = f"{numbers[0]:.4g}"
        else:
            cells[corner] = f"{worst(row, numbers):.4g} ({len(numbers)} {kind}, {min(numbers):.4g} to {max(numbers):.4g})"
    return cells


def at_text(key, value):
    """A row's run condition in words, such as "lead 0.15 and 0.25 ns"."""
    values = value if isinstance(value, list) else [value]
    if key == "lead":
        return "lead " + " and ".join(f"{number * 1e9:g}" for number in values) + " ns"
    return f"{key} " + " and ".join(f"{number:g}" for number in values)


def table(rows, values):
    header = ["Row", "Limit", "Unit", "tt", "ss_cold", "ff_hot", "View"]
    lines = []
    for row in rows:
        entries = values.get(row["name"])
        bench = row["figure"].split(".")[0]
        about = row.get("about", row["name"])
        for key, value in row.get("at", {}).items():
            if key != "flo":
                about += ", " + at_text(key, value)
        if entries is None:
            cells = {corner: ("not run" if corner in row.get("corners", CORNERS) else "") for corner in CORNERS}
        else:
            cells = corner_cells(row, entries, "samples" if row.get("samples") else "runs")
        lines.append([f"{row['name']}: {about}", limit_text(row), row.get("unit", ""),
                      cells["tt"], cells["ss_cold"], cells["ff_hot"], VIEWS.get(bench, "schematic")])
    widths = [max(len(header[k]), *(len(line[k]) for line in lines)) for k in range(len(header))]
    rule = "  ".join("=" * width for width in widths)
    out = [rule, "  ".join(text.ljust(width) for text, width in zip(header, widths)), rule]
    out += ["  ".join(text.ljust(width) for text, width in zip(line, widths)).rstrip() for line in lines]
    out.append(rule)
    return out


def read_record(path):
    header, rows = None, []
    with open(path) as handle:
        for line in handle:
            if line.startswith("#") or not line.strip():
                continue
            fields = line.split()
            if header is None:
                header = fields
                continue
            if len(fields) != len(header):
                raise SystemExit(f"{path}: {len(fields)} fields in {line.strip()!r}, header has {len(header)}")
            try:
                rows.append({name: (float(field) if field != "-" else math.nan) for name, field in zip(header, fields)})
            except ValueError:
                raise SystemExit(f"{path}: not a number in {line.strip()!r}")
    if not rows:
        raise SystemExit(f"{path}: no records")
    return rows


def pyplot():
    import matplotlib

    matplotlib.use("Agg")
    import matplotlib.pyplot

    return matplotlib.pyplot


def plot_filter(path, png):
    plt = pyplot()
    rows = read_record(path)
    plt.figure(figsize=(6.4, 3.6), dpi=100)
    plt.plot([row["offset_mhz"] for row in rows], [row["model_rel_db"] for row in rows], label="model")
    points = [row for row in rows if not math.isnan(row["transistors_rel_db"])]
    plt.plot([row["offset_mhz"] for row in points], [row["transistors_rel_db"] for row in points], "o",
             label="transistors")
    plt.xlabel("Offset of the tone from the LO (MHz)")
    plt.ylabel("Response against the wanted tone (dB)")
    plt.ylim(-70, 15)
    plt.grid(alpha=0.3)
    plt.legend()
    plt.title("Filter response, tt, 770 MHz", fontsize=10)
    plt.tight_layout()
    plt.savefig(png)
    plt.close()


def plot_blocker(path, png):
    plt = pyplot()
    rows = read_record(path)
    by_level = [row for row in rows if row["blocker_bins"] == 34]
    by_offset = [row for row in rows if row["blocker_dbm"] == -30]
    figure, (left, right) = plt.subplots(1, 2, figsize=(6.4, 3.0), dpi=100)
    left.plot([row["blocker_dbm"] for row in by_level], [row["drop_db"] for row in by_level], "o-")
    left.set_xlabel("Blocker at fs/8 + LO/128 (dBm)")
    left.set_ylabel("Gain drop (dB)")
    right.plot([row["blocker_mhz"] for row in by_offset], [row["drop_db"] for row in by_offset], "o-")
    right.set_xlabel("Blocker offset, -30 dBm (MHz)")
    right.set_ylim(-0.1, 1.2)
    for axis in (left, right):
        axis.axhline(1.0, color="grey", linestyle="--", linewidth=0.8)
        axis.grid(alpha=0.3)
    figure.suptitle("Gain drop of a -45 dBm wanted tone, tt, 770 MHz", fontsize=10)
    figure.tight_layout()
    figure.savefig(png)
    plt.close(figure)


def plot_corners(values, png):
    plt = pyplot()
    gains = dict(values.get("function", []))
    model = dict(values.get("model_agreement", []))
    corners = [corner for corner in CORNERS if corner in gains]
    plt.figure(figsize=(4.8, 3.0), dpi=100)
    plt.bar(corners, [gains[corner] for corner in corners], width=0.5, label="transistors")
    if model:
        plt.plot(corners, [gains[corner] + model.get(corner, math.nan) for corner in corners], "ko",
                 label="model")
    plt.axhline(6, color="grey", linestyle="--", linewidth=0.8, label="limit")
    plt.ylabel("Conversion gain (dB)")
    plt.title("Gain at 770 MHz over the corners", fontsize=10)
    plt.legend(loc="lower right")
    plt.tight_layout()
    plt.savefig(png)
    plt.close()


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--values", required=True, help="spec/values.csv of a signoff run of signoff/mixer.toml")
    parser.add_argument("--bank-values", required=True, help="spec/values.csv of signoff/bank.toml")
    parser.add_argument("--run", required=True, help="the run that made the values, named in the table")
    args = parser.parse_args(argv)
    if not args.run.strip():
        parser.error("--run must name the run that made the values")

    values = load_values(args.values)
    values.update(load_values(args.bank_values))
    rows = load_rows([os.path.join(ROOT, "signoff", "mixer.toml"), os.path.join(ROOT, "signoff", "bank.toml")])
    lines = [".. Generated by scripts/datasheet.py; do not edit.", "",
             f"Figures of {args.run}.", ""] + table(rows, values)
    with open(os.path.join(ROOT, "doc", "datasheet_results.rst"), "w") as handle:
        handle.write("\n".join(lines) + "\n")

    records = os.path.join(ROOT, "records")
    plot_filter(os.path.join(records, "filter_response.txt"), os.path.join(ROOT, "doc", "filter_response.png"))
    plot_blocker(os.path.join(records, "blocker_sweep.txt"), os.path.join(ROOT, "doc", "blocker_sweep.png"))
    plot_corners(values, os.path.join(ROOT, "doc", "gain_corners.png"))
    return 0


if __name__ == "__main__":
    sys.exit(main())
