#!/usr/bin/env python3
"""Tones bench: the whole circuit for gain and power, the analog core for the large-signal drops."""

import argparse
import os
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "measure"))

import coherent_fft  # noqa: E402
import spice_deck  # noqa: E402


def lo_rate(argv_flo):
    """The LO frequency of this run: the argument, else the row's flo, else 770 MHz."""
    if argv_flo is not None:
        return argv_flo
    text = os.environ.get("SIGNOFF_FLO", "770e6")
    try:
        return float(text)
    except ValueError:
        raise spice_deck.BenchError(f"SIGNOFF_FLO is not a number: {text!r}") from None


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--flo", type=float, default=None)
    args = parser.parse_args(argv)
    try:
        flo = lo_rate(args.flo)
        directory, header, netlist = spice_deck.signoff_environment()

        # The sequencer's cells cost three times the analog core, so only one run carries them
        log = spice_deck.run_bench_deck(directory, header, netlist, "tones_circuit", flo)
        power = spice_deck.parse_figures(log).get("power_mw")
        if power is None:
            raise spice_deck.BenchError("tones_circuit printed no power_mw")
        spice_deck.run_bench_deck(directory, header, netlist, "tones_core", flo)

        figures = coherent_fft.tones(directory)
        figures["power_mw"] = power
    except (spice_deck.BenchError, coherent_fft.ReadoutError, OSError) as error:
        print(f"tones_bench: {error}", file=sys.stderr)
        return 1
    return coherent_fft.print_figures("tones_bench", figures)


if __name__ == "__main__":
    sys.exit(main())
