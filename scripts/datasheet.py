#!/usr/bin/env python3
"""Results table and plots of the datasheet, from a sign-off run and the long records."""

import argparse
import csv
import math
import os
import sys
import tomllib

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "measure"))

from spice_deck import FIGURE  # noqa: E402

CORNERS = ("tt", "ss_cold", "ff_hot")

# What each bench simulates
VIEWS = {
    "tones": "analog core extracted, sequencer cells; drops on the analog core",
    "capture": "standard cells and LO driver extracted from their layouts",
    "vcm_reset": "extracted layout",
    "bank_caps": "extracted layout",
    "alias": "analog core extracted, mismatch",
    "linearity": "analog core extracted",
    "model": "model against the extracted analog core",
    "model_blocks": "extracted layout",
    "noise": "extracted layout, .noise estimate",
    "stability": "extracted layout",
    "startup": "extracted layout",
    "gm_block": "extracted layout",
    "lo_driver_block": "extracted layout",
    "vcm_block": "extracted layout",
    "sequencer": "RTL in Icarus, no corner",
    "sequencer_cells": "standard cells extracted from the kit's layouts",
    "flow": "routed layout, worst of the slow and fast Liberty corners",
    "bank_alias": "extracted layout",
    "input_ac": "extracted transconductor into the bank's load",
}

BANDS = (470, 620, 770)


def load_config(path):
    """A configuration with the lists of its included file ahead of its own."""
    with open(path, "rb") as handle:
        config = tomllib.load(handle)
    include = config.get("include")
    if include:
        for key, value in load_config(os.path.join(ROOT, include)).items():
            if isinstance(value, list):
                config[key] = value + config.get(key, [])
            else:
                config.setdefault(key, value)
    return config


def load_rows(paths):
    rows = []
    for path in paths:
        rows += load_config(path).get("spec", [])
    return rows


def load_values(path, netlists=None):
    """Each row's (where, value) pairs; `netlists` collects the netlist column's label of each row."""
    values = {}
    with open(path) as handle:
        for record in csv.DictReader(handle):
            try:
                values.setdefault(record["row"], []).append((record["where"], float(record["value"])))
                if netlists is not None:
                    netlists[record["row"]] = record["netlist"]
            except (KeyError, TypeError, ValueError):
                raise SystemExit(f"{path}: garbled line {record}")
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
    return simple_table(header, lines)


def simple_table(header, lines, title=None):
    widths = [max(len(header[k]), *(len(line[k]) for line in lines)) for k in range(len(header))]
    rule = "  ".join("=" * width for width in widths)
    out = [rule, "  ".join(text.ljust(width) for text, width in zip(header, widths)).rstrip(), rule]
    out += ["  ".join(text.ljust(width) for text, width in zip(line, widths)).rstrip() for line in lines]
    out.append(rule)
    if title:
        out = [f".. table:: {title}", ""] + ["   " + line for line in out]
    return out


# Integrator's tables
# Only rows reach values.csv, so figures that no limit would hold (the parallel R and C of rf_in, the
# clock loads, the DC levels) are read from the same run's logs, and a missing one fails.

def log_figures(path, names):
    """The named `name = number` figures of one run's log; a missing or garbled one fails."""
    if not os.path.exists(path):
        raise SystemExit(f"{path}: no such log (did the bench run at this corner?)")
    found = {}
    with open(path) as handle:
        for line in handle:
            match = FIGURE.match(line)
            if not match or match.group(1) not in names:
                continue
            name, text = match.groups()
            try:
                value = float(text)
            except ValueError:
                raise SystemExit(f"{path}: {name} = {text!r} is not a number")
            if not math.isfinite(value):
                raise SystemExit(f"{path}: {name} is not finite")
            if name in found:
                raise SystemExit(f"{path}: {name} is printed twice")
            found[name] = value
    missing = [name for name in names if name not in found]
    if missing:
        raise SystemExit(f"{path}: no {', '.join(missing)}")
    return found


def corner_logs(spec, bench, log, names):
    """The figures of one bench's log at each corner, from its run folders beside values.csv."""
    return {corner: log_figures(os.path.join(spec, bench, corner, log), names) for corner in CORNERS}


def where_text(where):
    """A value's where in words: "ss_cold flo=667000000.0 lead=1.5e-10" gives "ss_cold, 667 MHz, lead 0.15 ns"."""
    words = where.split()
    out = [words[0]]
    for word in words[1:]:
        key, _, value = word.partition("=")
        if key == "flo":
            out.append(f"{float(value) / 1e6:g} MHz")
        elif key == "lead":
            out.append(f"lead {float(value) * 1e9:g} ns")
        elif value:
            out.append(f"{key} {value}")
        elif key == "sample":
            out.append("sample")
        else:
            out[-1] += f" {key}"
    return ", ".join(out)


def at_770(where):
    flo = [word for word in where.split() if word.startswith("flo=")]
    return not flo or float(flo[0][4:]) == 770e6


def figure_entries(rows, values, figure, keep=lambda where: True):
    """Every (where, value) of the rows on one figure, each where once."""
    entries = {}
    for row in rows:
        if row["figure"] == figure:
            for where, value in values.get(row["name"], []):
                if keep(where):
                    entries[where] = value
    return list(entries.items())


def worst_entry(limits, entries):
    if not entries:
        raise SystemExit("no values to pick the worst from")
    value = worst(limits, [number for _, number in entries])
    return next((where, number) for where, number in entries if number == value)


def per_corner(limits, entries, text=lambda value: f"{value:.4g}"):
    """One cell per corner: the worst entry there, with the count where there are several."""
    cells = []
    for corner in CORNERS:
        here = [(where, value) for where, value in entries if where.split()[0] == corner]
        if not here:
            raise SystemExit(f"no value at {corner}")
        value = worst_entry(limits, here)[1]
        cells.append(text(value) + (f" (worst of {len(here)})" if len(here) > 1 else ""))
    return cells


def lead_window(rows):
    leads = []
    for row in rows:
        if row["figure"].startswith("capture."):
            lead = row.get("at", {}).get("lead", [])
            leads += lead if isinstance(lead, list) else [lead]
    if not leads:
        raise SystemExit("no capture row gives the clk8 lead")
    return min(leads), max(leads)


CAPTURE = (
    ("Setup margin of the integrate lines at the capture edge", "capture.setup_margin_ns"),
    ("Hold margin of the integrate lines at the capture edge", "capture.hold_margin_ns"),
    ("Earliest S_int edge after S_lo opens", "capture.sint_after_open_ps"),
    ("Latest S_int edge before S_lo closes", "capture.sint_before_close_ns"),
    ("Capture window beyond the flow's, late side", "capture.window_late_excess_ns"),
    ("Capture window beyond the flow's, early side", "capture.window_early_excess_ns"),
)


def capture_table(rows, values, run):
    first, last = lead_window(rows)
    lines = []
    for label, figure in CAPTURE:
        limits = next(row for row in rows if row["figure"] == figure)
        entries = figure_entries(rows, values, figure)
        where, value = worst_entry(limits, entries)
        rates = sorted({f"{float(word[4:]) / 1e6:g}" for item, _ in entries for word in item.split()
                        if word.startswith("flo=")} | {"770"}, key=float)
        lines.append([label, limit_text(limits), f"{value:.4g} {limits.get('unit', '')}".strip(),
                      where_text(where), f"{len(entries)} ({', '.join(rates)} MHz)"])
    header = ["Figure", "Limit", "Worst", "Where", "Runs"]
    title = (f"Capture of the integrate lines, clk8 leading lo_in by {first * 1e9:g} to {last * 1e9:g} ns "
             f"(capture, the sequencer's cells and the LO driver extracted from their layouts), {run}")
    return simple_table(header, lines, title)


def input_load_table(spec, run):
    logs = corner_logs(spec, "tones", "command.log", ("lo_in_cap_ff", "clk8_cap_ff"))
    lines = [["``lo_in``", "LO", *(f"{logs[corner]['lo_in_cap_ff']:.1f}" for corner in CORNERS)],
             ["``clk8``", "LO/8", *(f"{logs[corner]['clk8_cap_ff']:.1f}" for corner in CORNERS)]]
    title = ("Switched input capacitance in fF, the charge of each rising edge over the swing, at 770 MHz "
             f"(tones, whole circuit, analog core extracted), {run}")
    return simple_table(["Input", "Rate", *CORNERS], lines, title)


def rf_input_table(spec, rows, values, run):
    names = tuple(f"{quantity}_{band}_{unit}" for band in BANDS
                  for quantity, unit in (("rp", "ohm"), ("cp", "ff"), ("s11_bare", "db"), ("s11", "db")))
    logs = corner_logs(spec, "input_ac", "run.log", names)
    lines = []
    for corner in CORNERS:
        for band in BANDS:
            log = logs[corner]
            lines.append([corner, f"{band}", f"{log[f'rp_{band}_ohm']:.0f}", f"{log[f'cp_{band}_ff']:.0f}",
                          f"{log[f's11_bare_{band}_db']:.2f}", f"{log[f's11_{band}_db']:.1f}"])
    match = next((row for row in rows if row["figure"] == "input_ac.s11_db"), None)
    if match:
        checked = dict(values.get(match["name"], []))
        for corner in CORNERS:
            worst_band = max(logs[corner][f"s11_{band}_db"] for band in BANDS)
            if corner not in checked or abs(checked[corner] - worst_band) > 1e-3:
                raise SystemExit(f"input_ac: the log at {corner} does not match row {match['name']} of values.csv")
    header = ["Corner", "MHz", "Parallel R (ohm)", "Parallel C (fF)", "S11 bare (dB)", "S11 terminated (dB)"]
    title = f"Input of rf_in (input_ac, extracted transconductor into the bank's load), {run}"
    return simple_table(header, lines, title)


def corner_table(spec, config, rows, values, run):
    logs = corner_logs(spec, "tones", "command.log", ("out_dc_v", "vcm_v"))
    supplies = {corner["name"]: corner["vdd"] for corner in config.get("corner", [])}
    lines = [["Supply", "V", *(f"{supplies[corner]:g}" for corner in CORNERS)],
             ["DC level of ``out``", "V", *(f"{logs[corner]['out_dc_v']:.4f}" for corner in CORNERS)],
             ["``vcm``", "V", *(f"{logs[corner]['vcm_v']:.4f}" for corner in CORNERS)]]
    for label, figure, unit in (("Offset of ``out`` from ``vcm``", "tones.out_offset_mv", "mV"),
                                ("Supply power", "tones.power_mw", "mW"),
                                ("Conversion gain", "tones.gain_db", "dB"),
                                ("Alias rejection", "alias.rejection_db", "dB")):
        limits = next((row for row in rows if row["figure"] == figure), None)
        if limits is None:
            raise SystemExit(f"no row on {figure}")
        lines.append([label, unit, *per_corner(limits, figure_entries(rows, values, figure, at_770))])
    title = (f"Operation at each corner, 770 MHz (tones, whole circuit, and alias, analog core; every "
             f"analog block extracted), {run}")
    return simple_table(["Figure", "Unit", *CORNERS], lines, title)


def views_table(mixer, blocks, netlists, run):
    """Each block's view in the mixer's benches, from the layout keys and the netlist column.

    `blocks` are the drawn blocks' own configurations, each holding its cells and its rows."""
    library = mixer["library"]
    drawn = {cell["name"]: cell for cell in mixer.get("cell", []) if "layout" in cell}
    own = {cell: [row["name"] for row in config.get("spec", [])]
           for config in blocks for cell in config["library"]["cells"]}
    lines = []
    for block in library["cells"]:
        if block in drawn:
            parasitics = drawn[block].get("parasitics", library.get("parasitics", "c"))
            view = "drawn, extracted with " + ("capacitance only" if parasitics == "c" else "resistance and capacitance")
            source = drawn[block]["layout"]
        else:
            view = "schematic"
            source = library["schematic"].format(cell=block)
        text = ""
        if block in own:
            labels = {netlists.get(name) for name in own[block]}
            if None in labels:
                raise SystemExit(f"values.csv has no row of {block}'s own configuration")
            if block in drawn and labels != {"layout"}:
                raise SystemExit(f"{block} is drawn, but its own rows ran on {', '.join(sorted(labels))}")
            names = [name.split(":")[-1] for name in own[block]]
            text = f"{', '.join(names)} on the {' and '.join(sorted(labels))}"
        lines.append([f"``{block}``", view, source, text])
    return simple_table(["Block", "View", "Source", "Rows on the block alone"], lines, f"Views, {run}")


def integration(spec, mixer, blocks, rows, values, netlists, run):
    lines = [".. Generated by scripts/datasheet.py; do not edit.", ""]
    for part in (capture_table(rows, values, run), input_load_table(spec, run),
                 rf_input_table(spec, rows, values, run), corner_table(spec, mixer, rows, values, run),
                 views_table(mixer, blocks, netlists, run)):
        lines += part + [""]
    return lines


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


def unchecked_points(rows, path):
    """Model points of the filter record that no transistor point checks."""
    if any("unchecked" not in row for row in rows):
        raise SystemExit(f"{path}: no unchecked column")
    if any(row["unchecked"] not in (0, 1) for row in rows):
        raise SystemExit(f"{path}: unchecked is not 0 or 1")
    return [row for row in rows if row["unchecked"] == 1]


def plot_filter(path, png):
    plt = pyplot()
    rows = read_record(path)
    plt.figure(figsize=(6.4, 3.6), dpi=100)
    plt.plot([row["offset_mhz"] for row in rows], [row["model_rel_db"] for row in rows], label="model")
    points = [row for row in rows if not math.isnan(row["transistors_rel_db"])]
    plt.plot([row["offset_mhz"] for row in points], [row["transistors_rel_db"] for row in points], "o",
             label="transistors")
    unchecked = unchecked_points(rows, path)
    plt.plot([row["offset_mhz"] for row in unchecked], [row["model_rel_db"] for row in unchecked], "x",
             color="grey", markersize=4, label="model alone, > 45 dB down")
    plt.axhline(-51, color="grey", linestyle=":", linewidth=0.8)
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
    parser.add_argument("--block", action="append", required=True, metavar="NAME=VALUES",
                        help="a drawn block's own configuration signoff/NAME.toml and the spec/values.csv of its run")
    parser.add_argument("--run", required=True, help="the run that made the values, named in the table")
    args = parser.parse_args(argv)
    if not args.run.strip():
        parser.error("--run must name the run that made the values")

    netlists = {}
    values = load_values(args.values, netlists)
    mixer = load_config(os.path.join(ROOT, "signoff", "mixer.toml"))
    rows = list(mixer.get("spec", []))
    blocks = []
    for item in args.block:
        name, _, path = item.partition("=")
        if not path:
            parser.error(f"--block {item}: give NAME=VALUES")
        config = load_config(os.path.join(ROOT, "signoff", f"{name}.toml"))
        # A block's own rows may share a name with a mixer row, so they are kept under the configuration's
        own_netlists = {}
        for row, pairs in load_values(path, own_netlists).items():
            values[f"{name}:{row}"] = pairs
            netlists[f"{name}:{row}"] = own_netlists[row]
        config["spec"] = [dict(row, name=f"{name}:{row['name']}") for row in config.get("spec", [])]
        rows += config["spec"]
        blocks.append(config)
    lines = [".. Generated by scripts/datasheet.py; do not edit.", "",
             f"Figures of {args.run}.", ""] + table(rows, values)
    spec = os.path.dirname(os.path.abspath(args.values))
    sheet = integration(spec, mixer, blocks, rows, values, netlists, args.run)
    with open(os.path.join(ROOT, "doc", "datasheet_results.rst"), "w") as handle:
        handle.write("\n".join(lines) + "\n")
    with open(os.path.join(ROOT, "doc", "datasheet_integration.rst"), "w") as handle:
        handle.write("\n".join(sheet) + "\n")

    records = os.path.join(ROOT, "records")
    plot_filter(os.path.join(records, "filter_response.txt"), os.path.join(ROOT, "doc", "filter_response.png"))
    plot_blocker(os.path.join(records, "blocker_sweep.txt"), os.path.join(ROOT, "doc", "blocker_sweep.png"))
    plot_corners(values, os.path.join(ROOT, "doc", "gain_corners.png"))
    return 0


if __name__ == "__main__":
    sys.exit(main())
