import argparse
import re
import shutil
import subprocess
import sys
import time
from pathlib import Path

from benches.flow import PORT_LOAD, FlowError, grounded, netlist
from pare.kits import KitError
from pare.liberty import LibertyError, kit_liberty
from pare.spef import SpefError, read_spef, write_spef
from pare.sta import read_liberty_pins, reduce_nets

REPEATS = 5
STA_TIMEOUT = 600    # s
TIMED = re.compile(r"^READ_SPEF_REDUCE_S (\S+)$", re.M)

SCRIPT = """\
read_liberty {{{liberty}}}
read_verilog design.v
link_design {design}
set_cmd_units -capacitance fF
set_load -pin_load {load!r} [all_outputs]
set start [clock microseconds]
read_spef -reduce detailed.spef
puts "READ_SPEF_REDUCE_S [expr {{([clock microseconds] - $start) * 1e-6}}]"
"""


class SpeedError(Exception):
    pass


# OPENSTA

def sta_seconds(output):
    """Seconds of the one timed read_spef -reduce in an OpenSTA log."""
    found = TIMED.findall(output)
    if len(found) != 1:
        raise SpeedError(f"the OpenSTA log holds {len(found)} READ_SPEF_REDUCE_S lines, not one")
    try:
        seconds = float(found[0])
    except ValueError:
        raise SpeedError(f"READ_SPEF_REDUCE_S {found[0]!r} is not a number") from None
    if not seconds > 0.0:
        raise SpeedError(f"READ_SPEF_REDUCE_S {found[0]} is not a positive time")
    return seconds


def opensta_best(folder, repeats):
    sta = shutil.which("sta")
    if not sta:
        raise SpeedError("OpenSTA (sta) is not on PATH")
    times = []
    for _ in range(repeats):
        run = subprocess.run([sta, "-no_init", "-no_splash", "-exit", "-threads", "1", "speed.tcl"], cwd=folder,
                             capture_output=True, text=True, timeout=STA_TIMEOUT)
        output = run.stdout + run.stderr
        if run.returncode != 0 or re.search(r"^(Warning|Error)\b", output, re.M):
            raise SpeedError(f"sta exited with status {run.returncode}:\n{output[-2000:]}")
        times.append(sta_seconds(output))
    return min(times)


# PARE

def pare_best(path, liberty, repeats):
    """Best of the repeats of reading the file and reducing every net, and the count of nets."""
    best = None
    for _ in range(repeats):
        start = time.perf_counter()
        spef = read_spef(path)
        read = time.perf_counter()
        reductions, refusals = reduce_nets(spef, liberty, port_load=PORT_LOAD)
        done = time.perf_counter()
        if refusals:
            raise SpeedError(f"{len(refusals)} nets refused, so the two runs would not reduce the same nets: "
                             f"{refusals[0]}")
        if best is None or done - start < best[0] + best[1]:
            best = (read - start, done - read, len(reductions))
    return best


def ratio(pare_seconds, sta_seconds):
    if not (pare_seconds > 0.0 and sta_seconds > 0.0):
        raise SpeedError(f"times {pare_seconds!r} s and {sta_seconds!r} s are not both positive")
    return pare_seconds / sta_seconds


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m benches.speed")
    parser.add_argument("kit", help="sky130A or ihp-sg13g2, whose shipped Liberty of the corner both runs read")
    parser.add_argument("spef", help="detailed SPEF from the flow, its coupling capacitors grounded for both runs")
    parser.add_argument("--folder", default="build/runs/speed")
    parser.add_argument("--repeats", type=int, default=REPEATS)
    args = parser.parse_args(argv)
    if args.repeats < 1:
        parser.error("--repeats must be at least 1")

    folder = Path(args.folder) / args.kit
    folder.mkdir(parents=True, exist_ok=True)
    spef = grounded(read_spef(args.spef))
    write_spef(spef, folder / "detailed.spef")
    (folder / "design.v").write_text(netlist(spef, spef.design))
    liberty_path = kit_liberty(args.kit)[0].path
    (folder / "speed.tcl").write_text(SCRIPT.format(liberty=liberty_path, design=spef.design,
                                                    load=PORT_LOAD * 1e15))
    liberty = read_liberty_pins(liberty_path, spef)

    read, reduce, nets = pare_best(folder / "detailed.spef", liberty, args.repeats)
    sta = opensta_best(folder, args.repeats)
    print(f"# {args.spef}: {nets} nets, coupling grounded, {Path(liberty_path).name}, best of {args.repeats}, "
          f"one thread each")
    print(f"pare_read_s = {read:.6g}")
    print(f"pare_reduce_s = {reduce:.6g}")
    print(f"opensta_read_spef_reduce_s = {sta:.6g}")
    print(f"ratio = {ratio(read + reduce, sta):.4g}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (SpeedError, FlowError, KitError, LibertyError, SpefError, OSError, subprocess.TimeoutExpired) as error:
        print(f"speed: {error}", file=sys.stderr)
        sys.exit(1)
