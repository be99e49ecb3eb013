import argparse
import contextlib
import io
import random
import re
import sys
import tempfile
from collections import Counter
from pathlib import Path

from pare.cli import main as pare_main

ROOT = Path(__file__).resolve().parent.parent
SOURCES = ("tests/cases/ihp_001.spef", "tests/fixtures/flow/gcd_sky130hd_excerpt.spef")
SEED = 20261221
COPIES = 240
DRIVER_RESISTANCE = "1000"
OPERATIONS = ("delete", "repeat", "swap", "insert", "token", "cut")
OUTCOMES = ("crash", "error", "message", "refused", "accepted")


# GARBLING

def garble(lines, operation, rng):
    """Copy of the lines with one garbling step, and the line (1-based) and text that it touched."""
    lines = list(lines)
    if len(lines) < 2:
        raise ValueError(f"{len(lines)} lines are too few to garble")
    i = rng.randrange(len(lines))
    if operation == "delete":
        touched = lines.pop(i)
    elif operation == "repeat":
        touched = lines[i]
        lines.insert(i, touched)
    elif operation == "swap":
        j = rng.choice([k for k in range(len(lines)) if lines[k] != lines[i]] or [i])
        lines[i], lines[j] = lines[j], lines[i]
        touched = f"{lines[j]} <-> {lines[i]}"
    elif operation == "insert":
        touched = lines[rng.randrange(len(lines))]
        lines.insert(i, touched)
    elif operation == "token":
        filled = [k for k, line in enumerate(lines) if line.split()]
        i = rng.choice(filled)
        tokens = lines[i].split()
        spare = [token for line in lines for token in line.split()]
        position = rng.randrange(len(tokens))
        tokens[position] = rng.choice(spare)
        touched = f"{lines[i]} -> {' '.join(tokens)}"
        lines[i] = " ".join(tokens)
    elif operation == "cut":
        i = rng.randrange(1, len(lines))
        touched = lines[i - 1]
        lines = lines[:i]
    else:
        raise ValueError(f"garbling step {operation!r} is not one of {', '.join(OPERATIONS)}")
    return lines, i + 1, touched


def copies(sources, count, seed):
    """(source, step, line, touched, text) of each garbled copy, the sources taken in turn."""
    rng = random.Random(seed)
    texts = [Path(source).read_text().split("\n") for source in sources]
    made = []
    for n in range(count):
        k = n % len(sources)
        operation = rng.choice(OPERATIONS)
        lines, line, touched = garble(texts[k], operation, rng)
        made.append((str(sources[k]), operation, line, touched, "\n".join(lines)))
    return made


# OUTCOMES

FILE_LINE = re.compile(r"^pare: .+:\d+: ")


def outcome(status, out, err):
    """crash, error (names a file and line), message (any other error), refused (nets named) or accepted."""
    if status == 0:
        return "accepted"
    if FILE_LINE.match(err):
        return "error"
    if "refused" in out and not err:
        return "refused"
    return "message"


def run_copy(text, folder):
    path = Path(folder) / "garbled.spef"
    path.write_text(text)
    out, err = io.StringIO(), io.StringIO()
    try:
        with contextlib.redirect_stdout(out), contextlib.redirect_stderr(err):
            status = pare_main(["elmore", str(path), "--driver-resistance", DRIVER_RESISTANCE])
    except Exception as error:
        return "crash", f"{type(error).__name__}: {error}"
    found = outcome(status, out.getvalue(), err.getvalue())
    last = (err.getvalue() or out.getvalue()).strip().splitlines()
    return found, last[-1] if last else ""


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m benches.garble")
    parser.add_argument("sources", nargs="*", default=[str(ROOT / source) for source in SOURCES])
    parser.add_argument("--copies", type=int, default=COPIES)
    parser.add_argument("--seed", type=int, default=SEED)
    args = parser.parse_args(argv)

    counts = Counter()
    by_step = Counter()
    with tempfile.TemporaryDirectory() as folder:
        for source, operation, line, touched, text in copies(args.sources, args.copies, args.seed):
            found, last = run_copy(text, folder)
            counts[found] += 1
            by_step[(operation, found)] += 1
            if found in ("accepted", "crash", "message"):
                print(f"{found}: {Path(source).name} {operation} at line {line}: {touched!r}: {last}")

    print(f"# {args.copies} copies of {', '.join(Path(source).name for source in args.sources)}, seed {args.seed}")
    for operation in OPERATIONS:
        print(f"# {operation}: " + ", ".join(f"{found} {by_step[(operation, found)]}" for found in OUTCOMES))
    for found in OUTCOMES:
        print(f"{found} = {counts[found]}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
