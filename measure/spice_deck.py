#!/usr/bin/env python3
"""Running the project's decks in ngspice under signoff: the corner's models and cells, $ROOT, figures."""

import os
import re
import subprocess

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
FIGURE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)\s*$")
INCLUDE = re.compile(r"^\s*\.include\s+(\S+)\s*$", re.IGNORECASE)


class BenchError(Exception):
    pass


def parse_figures(text):
    """Every `name = number` line of an ngspice log; a name given a non-number fails."""
    figures = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if not match:
            continue
        name, value = match.groups()
        try:
            figures[name] = float(value)
        except ValueError:
            raise BenchError(f"{name} = {value!r} is not a number")
    return figures


def inline(path, root):
    """A deck's text with $ROOT filled in and every .include under the project inlined."""
    lines = []
    with open(path) as handle:
        for line in handle:
            line = line.replace("$ROOT", root)
            match = INCLUDE.match(line)
            if match and match.group(1).startswith(root):
                lines.append(inline(match.group(1), root))
            else:
                lines.append(line.rstrip("\n"))
    return "\n".join(lines)


def deck(title, header, netlist, body):
    return f"{title}\n.include {header}\n.include {netlist}\n{body}\n"


def ngspice(directory, name, text, log):
    path = os.path.join(directory, name)
    with open(path, "w") as handle:
        handle.write(text)
    result = subprocess.run(["ngspice", "-b", name], cwd=directory, capture_output=True, text=True,
                            env=dict(os.environ, OMP_NUM_THREADS="1"))
    with open(os.path.join(directory, log), "w") as handle:
        handle.write(result.stdout + result.stderr)
    errors = [line for line in (result.stdout + result.stderr).splitlines()
              if re.search(r"\berror\b", line, re.IGNORECASE) and "no error" not in line.lower()]
    if result.returncode != 0 or errors:
        raise BenchError(f"ngspice {name} failed (see {log}): " + "; ".join(errors[:3]))
    return result.stdout


def run_bench_deck(directory, header, netlist, name, flo):
    """Run benches/NAME.sp at this LO frequency with signoff's models and cells; its log."""
    title, body = inline(os.path.join(ROOT, "benches", name + ".sp"), ROOT).split("\n", 1)
    text = deck(title, header, netlist, f".param flo={flo!r}\n{body}")
    return ngspice(directory, name + ".sp", text, name + ".log")


def signoff_environment():
    """The run folder, the corner's models and the cells that signoff hands a command."""
    try:
        return os.environ["SIGNOFF_DIR"], os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
    except KeyError as missing:
        raise BenchError(f"{missing.args[0]} is not set") from None
