"""CPU of every ngspice run that a signoff run leaves, by bench, from each log's rusage lines."""

import argparse
import re
import sys
from collections import defaultdict
from pathlib import Path

DECK_SUFFIXES = (".sp", ".cir")
LABELS = {
    "elapsed": "Total elapsed time (seconds)",
    "expansion": "Subckt and Param expansion time",
    "analysis": "Total analysis time (seconds)",
}
FIGURES = {name: re.compile(rf"^{re.escape(label)} = +(\S+)", re.M) for name, label in LABELS.items()}


class LogError(ValueError):
    """An ngspice log that holds no readable rusage figures."""


def read_log(path):
    """Elapsed, expansion and analysis seconds of one ngspice log, from its last rusage report."""
    path = Path(path)
    try:
        text = path.read_text(errors="strict")
    except (OSError, UnicodeDecodeError) as error:
        raise LogError(f"{path}: unreadable ({error})") from error
    figures = {}
    for name, pattern in FIGURES.items():
        found = pattern.findall(text)
        if not found:
            raise LogError(f"{path}: no '{LABELS[name]}' line; the deck must end its control block with 'rusage all'")
        try:
            figures[name] = float(found[-1])
        except ValueError as error:
            raise LogError(f"{path}: unparsed figure '{found[-1]}'") from error
        if not figures[name] >= 0.0:
            raise LogError(f"{path}: negative or undefined {name} time {found[-1]}")
    if figures["expansion"] + figures["analysis"] > figures["elapsed"] * 1.01 + 0.5:
        raise LogError(f"{path}: expansion and analysis exceed the elapsed time")
    return figures


# RUN FOLDERS
# A command bench writes NAME.sp and runs ngspice -o NAME.log beside it, and signoff does the same
# with a plain deck, so every deck in a run folder names its log. Icarus and script logs have no deck.

def ngspice_logs(root):
    """Every (deck, log) pair under root, skipping the run folders of 'signoff sim' (NAME.sim.BENCH)."""
    root = Path(root)
    if not root.is_dir():
        raise FileNotFoundError(f"{root} is not a folder")
    pairs = []
    for deck in sorted(root.rglob("*")):
        if deck.suffix not in DECK_SUFFIXES or not deck.is_file():
            continue
        relative = deck.relative_to(root)
        if any(".sim." in part for part in relative.parts[:-1]):
            continue
        if deck.name in {"cells.spice", "header.spice"}:
            continue
        pairs.append((deck, deck.with_suffix(".log")))
    return pairs


def bench_key(root, deck):
    """The configuration or fault and the bench of a deck, from the path below root.

    signoff keeps a bench's runs in spec/BENCH/RUN/, so the bench is the folder after the last
    'spec' and everything before it names the configuration, or the fault that reran it.
    """
    parts = deck.relative_to(root).parts[:-1]
    if "spec" in parts:
        index = len(parts) - 1 - parts[::-1].index("spec")
        if index + 1 < len(parts):
            return "/".join(parts[:index]) or ".", parts[index + 1]
    return "/".join(parts[:-1]) or ".", parts[-1] if parts else "."


def table(root):
    """{(configuration, bench): {'runs', 'elapsed', 'expansion', 'analysis'}} in seconds."""
    root = Path(root)
    pairs = ngspice_logs(root)
    if not pairs:
        raise LogError(f"{root}: no ngspice deck found")
    rows = defaultdict(lambda: {"runs": 0, "elapsed": 0.0, "expansion": 0.0, "analysis": 0.0})
    for deck, log in pairs:
        if not log.is_file():
            raise LogError(f"{deck}: its log {log.name} was not written")
        figures = read_log(log)
        row = rows[bench_key(root, deck)]
        row["runs"] += 1
        for name, value in figures.items():
            row[name] += value
    return dict(rows)


def format_table(rows):
    """The table in core-minutes, largest first, with a total line."""
    heading = f"{'configuration':<40} {'bench':<20} {'runs':>5} {'elapsed':>8} {'expansion':>9} {'analysis':>8} {'other':>6}"
    lines = [heading, "-" * len(heading)]
    total = {"runs": 0, "elapsed": 0.0, "expansion": 0.0, "analysis": 0.0}
    for (configuration, bench), row in sorted(rows.items(), key=lambda item: (-item[1]["elapsed"], item[0])):
        other = row["elapsed"] - row["expansion"] - row["analysis"]
        lines.append(f"{configuration:<40} {bench:<20} {row['runs']:>5} {row['elapsed'] / 60:>8.1f} "
                     f"{row['expansion'] / 60:>9.1f} {row['analysis'] / 60:>8.1f} {other / 60:>6.1f}")
        for name in total:
            total[name] += row[name]
    other = total["elapsed"] - total["expansion"] - total["analysis"]
    lines += ["-" * len(heading),
              f"{'total':<40} {'':<20} {total['runs']:>5} {total['elapsed'] / 60:>8.1f} "
              f"{total['expansion'] / 60:>9.1f} {total['analysis'] / 60:>8.1f} {other / 60:>6.1f}"]
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Core-minutes of the ngspice runs under a signoff build folder")
    parser.add_argument("root", nargs="?", default="build/signoff")
    arguments = parser.parse_args(argv)
    try:
        rows = table(arguments.root)
    except (LogError, FileNotFoundError) as error:
        print(f"cputime: {error}", file=sys.stderr)
        return 1
    print("ngspice elapsed time in core-minutes (one thread a run); other is loading and parsing")
    print(format_table(rows))
    return 0


if __name__ == "__main__":
    sys.exit(main())
