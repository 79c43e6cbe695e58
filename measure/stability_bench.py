#!/usr/bin/env python3
"""Stability bench: the loops of the transconductor and the vcm reference, from benches/stability.sp."""

import os
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "measure"))

import coherent_fft  # noqa: E402
from spice_deck import BenchError, deck, inline, ngspice, parse_figures, signoff_environment  # noqa: E402

MOSFET_MODELS = ("__nfet_", "__pfet_")


def logical_lines(text):
    """A netlist's lines with every + continuation joined to the line that it continues."""
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


def gate_break(text, cell, net, name, port, channel):
    """A copy of subcircuit `cell` named `name`, in which the gates on `net` of the MOSFETs whose
    drain and source are the two nets of `channel` sit on a new port.

    The copy's ports are the cell's, then `net` and `port`, so that a bench can put a break source
    between the net and those gates. Other gates on `net` (a gate capacitor, say) stay on it as its
    load. A cell with no such device is not the one the bench was written for.
    """
    lines = logical_lines(text)
    starts = [k for k, line in enumerate(lines)
              if line.split()[:1] and line.split()[0].lower() == ".subckt" and line.split()[1:2] == [cell]]
    if len(starts) != 1:
        raise BenchError(f"{len(starts)} definitions of {cell} in the netlist")
    start = starts[0]
    end = next((k for k in range(start + 1, len(lines)) if lines[k].lower().split()[:1] == [".ends"]), None)
    if end is None:
        raise BenchError(f"{cell} has no .ends")

    header = lines[start].split()
    if net in header[2:] or port in header[2:]:
        raise BenchError(f"{cell} already has a port {net} or {port}")
    body = []
    moved = 0
    for line in lines[start + 1:end]:
        fields = line.split()
        is_mosfet = (len(fields) >= 6 and fields[0][:1].upper() == "X"
                     and any(kind in fields[5] for kind in MOSFET_MODELS))
        if is_mosfet and fields[2] == net and sorted((fields[1], fields[3])) == sorted(channel):
            fields[2] = port
            line = " ".join(fields)
            moved += 1
        body.append(line)
    if moved == 0:
        raise BenchError(f"no MOSFET of {cell} has its gate on {net} and its channel on "
                         f"{channel[0]} and {channel[1]}")
    return "\n".join([" ".join([".subckt", name] + header[2:] + [net, port])] + body + [f".ends {name}", ""])


def main(argv=None):
    try:
        directory, header, netlist = signoff_environment()
        with open(netlist) as handle:
            cells = handle.read()

        # The reference's follower, where both of its loops pass
        broken = gate_break(cells, "mixer_gm", "ref_g", "mixer_gm_reference_break", "ref_gate",
                            ("ref_p", "ref_s"))
        with open(os.path.join(directory, "mixer_gm_reference_break.spice"), "w") as handle:
            handle.write(broken)

        title, body = inline(os.path.join(ROOT, "benches", "stability.sp"), ROOT).split("\n", 1)
        text = deck(title, header, netlist, ".include mixer_gm_reference_break.spice\n" + body)
        figures = parse_figures(ngspice(directory, "stability.sp", text, "stability.log"))
        if "phase_margin_deg" not in figures:
            raise BenchError("stability.sp printed no phase_margin_deg")
    except (BenchError, OSError) as error:
        print(f"stability_bench: {error}", file=sys.stderr)
        return 1
    return coherent_fft.print_figures("stability_bench", figures)


if __name__ == "__main__":
    sys.exit(main())
