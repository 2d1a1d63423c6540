# ----------------------------------------------------------------------------
# extracted.py    node capacitance of an extracted netlist
# ----------------------------------------------------------------------------

import argparse
import math
import sys
from pathlib import Path

from chukar.units import is_number, parse_si

# the tank nodes of a pair must agree this closely
BALANCE_LIMIT = 0.02


class ExtractedError(ValueError):
    """An extracted netlist that cannot be read, or a node it lacks."""


def subcircuit_lines(text: str, cell: str, where: str = "netlist") -> list[tuple[int, str]]:
    """The numbered lines of one subcircuit, from its .subckt line to its
    .ends; a second definition, a nested one or a missing end is refused."""
    found, body, inside = 0, [], False
    for number, line in enumerate(text.splitlines(), 1):
        words = line.split()
        keyword = words[0].lower() if words else ""
        if keyword == ".subckt":
            if inside:
                raise ExtractedError(f"{where}:{number}: a subcircuit begins inside {cell}")
            if len(words) > 1 and words[1].lower() == cell.lower():
                found += 1
                inside = True
                body.append((number, line))
        elif keyword == ".ends" and inside:
            if len(words) > 1 and words[1].lower() != cell.lower():
                raise ExtractedError(f"{where}:{number}: {line.strip()!r} ends another subcircuit than {cell}")
            inside = False
        elif inside:
            body.append((number, line))
    if found == 0:
        raise ExtractedError(f"{where}: no subcircuit {cell}")
    if found > 1:
        raise ExtractedError(f"{where}: subcircuit {cell} is defined {found} times")
    if inside:
        raise ExtractedError(f"{where}: subcircuit {cell} has no .ends, so the netlist is cut short")
    return body


def node_capacitance_f(text: str, cell: str, nodes, where: str = "netlist") -> dict[str, float]:
    """Sum of every capacitor of the cell's subcircuit with a terminal on
    each node, in farads.

    A capacitor between two named nodes counts on both. Node names compare
    without case, as in SPICE.
    """
    wanted = {node.lower(): node for node in nodes}
    if not wanted:
        raise ExtractedError(f"{where}: no node named")
    totals = {node: 0.0 for node in wanted}
    seen = set()
    capacitors = 0
    for number, line in subcircuit_lines(text, cell, where):
        words = line.split()
        if words and words[0].lower() == ".subckt":
            seen.update(word.lower() for word in words[2:])
            continue
        if not words or words[0].startswith(("*", ".", "+")):
            continue
        name = words[0]
        if name[0] in "Cc":
            if len(words) < 4:
                raise ExtractedError(f"{where}:{number}: capacitor {name} has no value: {line.strip()!r}")
            try:
                value = parse_si(words[3])
            except ValueError:
                raise ExtractedError(f"{where}:{number}: capacitor {name} has no value: {line.strip()!r}") from None
            if not math.isfinite(value) or value < 0:
                raise ExtractedError(f"{where}:{number}: capacitor {name} is negative or not finite: {line.strip()!r}")
            capacitors += 1
            first, second = words[1].lower(), words[2].lower()
            if first != second:
                for node in (first, second):
                    if node in totals:
                        totals[node] += value
            terminals = words[1:3]
        else:
            terminals = words[1:]
        seen.update(word.lower() for word in terminals)

    if not capacitors:
        raise ExtractedError(f"{where}: no capacitor in subcircuit {cell}")
    missing = [wanted[node] for node in wanted if node not in seen]
    if missing:
        raise ExtractedError(f"{where}: no node {', '.join(missing)} in subcircuit {cell}")
    return {wanted[node]: value for node, value in totals.items()}


def read_capacitance_f(path, cell: str, nodes) -> dict[str, float]:
    path = Path(path)
    if not path.is_file():
        raise ExtractedError(f"extracted netlist missing: {path}")
    return node_capacitance_f(path.read_text(), cell, nodes, str(path))


def balance(first_f: float, second_f: float) -> float:
    """The larger of two node capacitances over the smaller."""
    for value in (first_f, second_f):
        if not is_number(value) or value <= 0:
            raise ExtractedError(f"node capacitance {value!r} is not a positive number")
    return max(first_f, second_f) / min(first_f, second_f)


def check_limit(limit: float) -> float:
    if not is_number(limit) or limit < 0:
        raise ExtractedError(f"balance limit {limit!r} is not a number of zero or more")
    return limit


def unbalanced(figures: dict[str, float], pairs, limit: float = BALANCE_LIMIT) -> list[str]:
    """The pairs of nodes whose capacitances differ by more than the limit."""
    check_limit(limit)
    return [
        f"{first}/{second} = {balance(figures[first], figures[second]):.4f}, over 1 + {limit:g}"
        for first, second in pairs
        if balance(figures[first], figures[second]) > 1 + limit
    ]


def main(argv: list[str] | None = None) -> int:
    parser = argparse.ArgumentParser(description="Capacitance on pairs of nodes of an extracted netlist.")
    parser.add_argument("netlist", type=Path)
    parser.add_argument("nodes", nargs="+", help="pairs of nodes, such as OUTP OUTN GP GN")
    parser.add_argument("--cell", help="the subcircuit to read; the netlist's file name by default")
    parser.add_argument("--limit", type=float, default=BALANCE_LIMIT)
    arguments = parser.parse_args(argv)
    if len(arguments.nodes) % 2:
        parser.error("nodes come in pairs")
    pairs = list(zip(arguments.nodes[::2], arguments.nodes[1::2]))
    cell = arguments.cell or arguments.netlist.stem
    try:
        check_limit(arguments.limit)
        figures = read_capacitance_f(arguments.netlist, cell, arguments.nodes)
        for node, value in figures.items():
            print(f"{node:<6} {value * 1e15:9.3f} fF")
        for first, second in pairs:
            print(f"{first}/{second} {balance(figures[first], figures[second]):.4f}")
        misses = unbalanced(figures, pairs, arguments.limit)
    except ExtractedError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    for miss in misses:
        print(f"unbalanced: {miss}", file=sys.stderr)
    return 1 if misses else 0


if __name__ == "__main__":
    sys.exit(main())
