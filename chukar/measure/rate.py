# ----------------------------------------------------------------------------
# rate.py    simulation rate and solver agreement of the DCO
# ----------------------------------------------------------------------------

import argparse
import math
import os
import re
import resource
import tempfile
import time
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

from chukar import spice
from chukar.measure import core_cells
from chukar.measure.core_cells import StartupResult, StartupRun
from chukar.sizing.design import sized_design
from chukar.units import is_number

RATE_RUN    = StartupRun("tt", 0, 0, False)
RATE_STOP_S = 10e-9

COMPARED_RUN = StartupRun("tt", 0, 0, False)

FREQUENCY_BOUND = 1e-3
AMPLITUDE_BOUND = 1e-2

# figures of ngspice's 'rusage all'; its times are user CPU seconds of its
# own process
TIMING_LABELS = {
    "analysis_s": "Total analysis time (seconds)",
    "transient_s": "Transient analysis time",
    "points": "Accepted timepoints",
}


class RateError(RuntimeError):
    """A timing or comparison that cannot give its figure."""


# ----------------------------------------------------------------------------
# Timing figures
# ----------------------------------------------------------------------------


SOLVER_LINES = {"klu": "Using KLU as Direct Linear Solver", "sparse": "Using SPARSE 1.3 as Direct Linear Solver"}


def solver_used(text: str) -> str:
    """The one solver that an ngspice log names."""
    found = {solver for solver, line in SOLVER_LINES.items() if line in text}
    if len(found) != 1:
        raise RateError(f"the log names {len(found)} solvers, not one")
    return found.pop()


def timing_figures(text: str) -> dict[str, float]:
    """The figures of TIMING_LABELS from an ngspice log, each printed once as
    a finite number of zero or more."""
    found = {}
    for key, label in TIMING_LABELS.items():
        pattern = re.compile(rf"^\s*{re.escape(label)}\s*=\s*(\S*)\s*$", re.MULTILINE)
        tokens = pattern.findall(text)
        if not tokens:
            raise RateError(f"ngspice printed no '{label}'")
        if len(tokens) > 1:
            raise RateError(f"ngspice printed '{label}' {len(tokens)} times")
        try:
            value = float(tokens[0])
        except ValueError:
            raise RateError(f"'{label} = {tokens[0]}' is not a number") from None
        if not math.isfinite(value) or value < 0:
            raise RateError(f"'{label} = {tokens[0]}' is no time or count")
        found[key] = value
    return found


@dataclass(frozen=True)
class Timing:
    """One run's wall time, its process's CPU time and ngspice's own CPU
    figures of the operating point and transient together and of the
    transient alone."""

    simulated_s: float
    wall_s: float
    cpu_s: float
    analysis_s: float
    transient_s: float
    points: int

    def __post_init__(self):
        for key in ("simulated_s", "wall_s", "cpu_s", "analysis_s", "transient_s"):
            value = getattr(self, key)
            if not is_number(value) or value < 0:
                raise RateError(f"{key} = {value!r} is no time")
        if self.simulated_s == 0 or self.transient_s == 0 or self.wall_s == 0:
            raise RateError("a rate needs simulated, transient and wall time above zero")
        if self.transient_s > self.analysis_s:
            raise RateError(f"transient {self.transient_s:g} s is longer than the whole analysis {self.analysis_s:g} s")
        if self.analysis_s > self.cpu_s:
            raise RateError(f"analysis {self.analysis_s:g} s is longer than the process's CPU time {self.cpu_s:g} s")

    @property
    def rate_s_per_ns(self) -> float:
        return self.transient_s / (self.simulated_s * 1e9)

    @property
    def operating_point_s(self) -> float:
        return self.analysis_s - self.transient_s

    @property
    def load_s(self) -> float:
        """Start, model and netlist load, parsing and output."""
        return self.cpu_s - self.analysis_s

    @property
    def core_share(self) -> float:
        """The part of the wall time in which the run held a core."""
        return self.cpu_s / self.wall_s


def with_rusage(deck: str) -> str:
    """The deck with 'rusage all' right after its one transient."""
    lines = deck.splitlines()
    found = [index for index, line in enumerate(lines) if line.split()[:1] == ["tran"]]
    if len(found) != 1:
        raise RateError(f"the deck holds {len(found)} tran lines, not one")
    return "\n".join(lines[: found[0] + 1] + ["rusage all"] + lines[found[0] + 1 :]) + "\n"


def children_cpu_s() -> float:
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def timed_run(deck: str, folder: Path, simulated_s: float) -> Timing:
    """Run one deck alone and take its timing. The CPU time is that of the
    finished child processes, so nothing else may run meanwhile."""
    folder = Path(folder)
    cpu_before, started = children_cpu_s(), time.monotonic()
    spice.run(with_rusage(deck), folder)
    wall_s, cpu_s = time.monotonic() - started, children_cpu_s() - cpu_before
    text = (folder / spice.LOG_NAME).read_text()
    if solver_used(text) != "klu":
        raise RateError(f"the timed run in {folder} did not use KLU")
    figures = timing_figures(text)
    return Timing(simulated_s, wall_s, cpu_s, figures["analysis_s"], figures["transient_s"], int(figures["points"]))


def rate_lines(timing: Timing, loads_before, loads_after) -> list[str]:
    return [
        f"load averages before      {' '.join(f'{load:.2f}' for load in loads_before)}",
        f"load averages after       {' '.join(f'{load:.2f}' for load in loads_after)}",
        f"simulated                 {timing.simulated_s * 1e9:.1f} ns, {timing.points} accepted points",
        f"wall time of the run      {timing.wall_s:.2f} s",
        f"CPU time of the run       {timing.cpu_s:.2f} s ({timing.core_share * 100:.0f} % of the wall time)",
        f"load and output CPU       {timing.load_s:.2f} s",
        f"operating point CPU       {timing.operating_point_s:.2f} s",
        f"transient CPU             {timing.transient_s:.2f} s",
        f"rate                      {timing.rate_s_per_ns:.3f} s/ns",
    ]


# ----------------------------------------------------------------------------
# Solver agreement
# ----------------------------------------------------------------------------


def solver_misses(
    klu: tuple[float, float],
    sparse: tuple[float, float],
    frequency_bound: float = FREQUENCY_BOUND,
    amplitude_bound: float = AMPLITUDE_BOUND,
) -> list[str]:
    """Each of frequency and amplitude (in that order in both pairs) whose
    two figures differ by more than its bound. The difference is taken over
    the smaller figure, so that neither solver is the reference and the
    order of the pairs does not matter."""
    for name, bound in (("frequency", frequency_bound), ("amplitude", amplitude_bound)):
        if not is_number(bound) or bound <= 0:
            raise RateError(f"{name} bound {bound!r} is not a positive number")
    found = []
    for index, (name, bound) in enumerate((("frequency", frequency_bound), ("amplitude", amplitude_bound))):
        value, reference = klu[index], sparse[index]
        if not (is_number(value) and is_number(reference)) or min(value, reference) <= 0:
            found.append(f"{name}: KLU {value!r} against the default solver's {reference!r}, no figure to compare")
            continue
        apart = abs(value - reference) / min(value, reference)
        if apart > bound:
            found.append(f"{name}: KLU {value:.6g} against {reference:.6g}, {apart * 100:.3f} % apart (bound {bound * 100:g} %)")
    return found


def compare_solvers(design, netlists: dict[str, str], out: Path) -> dict[str, StartupResult]:
    """One start-up run with each solver, both at once."""
    with ThreadPoolExecutor(max_workers=len(spice.SOLVERS)) as pool:
        jobs = {
            solver: pool.submit(core_cells.execute_startup, design, COMPARED_RUN, netlists, out / solver, solver)
            for solver in spice.SOLVERS
        }
        results = {solver: job.result() for solver, job in jobs.items()}
    for solver in results:
        if solver_used((out / solver / spice.LOG_NAME).read_text()) != solver:
            raise RateError(f"the {solver} run did not use {solver}")
    return results


def comparison_lines(results: dict[str, StartupResult]) -> tuple[list[str], list[str]]:
    lines = [f"{'solver':8} {'amp V':>8} {'f GHz':>10} {'dF MHz':>7} {'wall s':>8} {'s/ns':>6}"]
    for solver, result in results.items():
        amplitude = "-" if result.amplitude_v is None else f"{result.amplitude_v:.4f}"
        frequency = "-" if result.frequency_hz is None else f"{result.frequency_hz * 1e-9:.6f}"
        apart = "-" if result.disagreement_hz is None else f"{result.disagreement_hz * 1e-6:.3f}"
        lines.append(f"{solver:8} {amplitude:>8} {frequency:>10} {apart:>7} {result.seconds:8.1f} {result.rate_s_per_ns:6.2f}")
    klu, sparse = results["klu"], results["sparse"]
    for label, value, reference in (
        ("frequency", klu.frequency_hz, sparse.frequency_hz),
        ("amplitude", klu.amplitude_v, sparse.amplitude_v),
    ):
        if is_number(value) and is_number(reference) and reference > 0:
            lines.append(f"KLU against the default solver, {label}: {(value - reference) / reference * 100:+.4f} %")
    found = solver_misses((klu.frequency_hz, klu.amplitude_v), (sparse.frequency_hz, sparse.amplitude_v))
    return lines, found


# ----------------------------------------------------------------------------
# Commands
# ----------------------------------------------------------------------------


def main(argv: list[str] | None = None) -> None:
    parser = argparse.ArgumentParser(description="Simulation rate of the extracted DCO, or its start-up with both solvers.")
    parser.add_argument("--extracted", type=Path, default=Path("build/extracted"))
    parser.add_argument("--out", type=Path, default=Path("build/rate"))
    parser.add_argument("--solvers", action="store_true", help="51 ns start-up with KLU and the default solver")
    arguments = parser.parse_args(argv)
    out = arguments.out.resolve()
    netlists = {cell: core_cells.extracted_netlist(arguments.extracted, cell) for cell in core_cells.EXTRACTED_CELLS}

    with tempfile.TemporaryDirectory() as scratch:
        design = sized_design(Path(scratch))

    found = []
    if arguments.solvers:
        lines, found = comparison_lines(compare_solvers(design, netlists, out / "solvers"))
        lines += [f"miss: {line}" for line in found] or ["KLU agrees with the default solver"]
        name = "solvers.txt"
    else:
        # the sizing runs above are finished, so the timed run is alone
        deck = core_cells.startup_deck(design, RATE_RUN, netlists, stop_s=RATE_STOP_S)
        loads_before = os.getloadavg()
        timing = timed_run(deck, out / RATE_RUN.name, RATE_STOP_S)
        lines = rate_lines(timing, loads_before, os.getloadavg())
        name = "rate.txt"

    out.mkdir(parents=True, exist_ok=True)
    (out / name).write_text("\n".join(lines) + "\n")
    print("\n".join(lines))
    if found:
        raise SystemExit(1)


if __name__ == "__main__":
    main()
