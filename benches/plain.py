import os
import pickle
import re
import sys
from pathlib import Path

from benches.drivers import direct_deck
from pare.drivers import Arc
from pare.liberty import kit_liberty
from pare.ngspice import NgspiceError, Session, crossing

# each cell rising into the last load of the kit's own table, at the kit's first slew
POINTS = [(Arc("sky130_fd_sc_hd__inv_1", "A", "Y"), 0.1197910e-12),
          (Arc("sky130_fd_sc_hd__nor2_2", "A", "Y", (("B", 0),)), 0.0625710e-12)]
SLEW = 0.01e-9
TABLE = re.compile(r'rise_transition \("[^"]+"\) \{\s*index_1\s*\("([^"]+)"\);\s*index_2\s*\("([^"]+)"\);\s*'
                   r'values\s*\(\s*"([^"]+)"')


def kit_rise_transition(liberty_text, cell, pin, load):
    """The kit's rise_transition of a cell's arc from pin at its first slew and a load on its grid."""
    start = liberty_text.index(f'cell ("{cell}")')
    end = liberty_text.find('\n    cell (', start + 1)
    body = liberty_text[start:end]
    timing = body.index(f'related_pin : "{pin}"')
    match = TABLE.search(body, body.rfind("timing", 0, timing))
    slews = [float(value) * 1e-9 for value in match.group(1).split(",")]
    loads = [float(value) * 1e-12 for value in match.group(2).split(",")]
    row = [float(value) * 1e-9 for value in match.group(3).split(",")]
    if abs(slews[0] - SLEW) > 1e-15 or min(abs(value - load) for value in loads) > 1e-18:
        raise SystemExit(f"plain: {cell} has no table point at {SLEW * 1e9:g} ns and {load * 1e15:g} fF")
    return row[min(range(len(loads)), key=lambda k: abs(loads[k] - load))]


def pull_up(netlist_text, cell):
    """Widths in um of the pfets of a cell's netlist."""
    body = netlist_text[netlist_text.index(f".subckt {cell} "):]
    body = body[:body.index(".ends")]
    return [float(re.search(r"\bw=([\d.]+)", line).group(1)) for line in body.splitlines()
            if line.startswith("X") and "pfet" in line]


def main():
    if os.environ.get("SIGNOFF_CORNER") != "ss_n40C_1v28":
        raise SystemExit("plain: runs at ss_n40C_1v28 only")
    path = Path("build/drivers/sky130A.pickle")
    if not path.is_file():
        raise SystemExit(f"plain: {path} is missing; run pare characterise --kit sky130A first")
    with open(path, "rb") as stream:
        setup = pickle.load(stream)["plan"].setup
    corner, _ = kit_liberty("sky130A")
    liberty_text = Path(corner.path).read_text()
    netlist_text = Path(os.environ["SIGNOFF_NETLIST"]).read_text()
    session = Session(setup.init)

    for arc, load in POINTS:
        ramp = setup.ramp(SLEW)
        stop = 60e-9
        deck = direct_deck(arc, setup, netlist_text, start=setup.vdd, ramp=float(ramp), end=0.0, load=float(load),
                           step=float(stop / 30000), stop=float(stop))
        wave = session.run(arc.name, deck, ["out"])
        low, high = (crossing(wave["time"], wave["out"], share * setup.vdd, arc.name, arc.output)
                     for share in (setup.slew_lower, setup.slew_upper))
        slew = (high - low) / setup.slew_derate
        kit = kit_rise_transition(liberty_text, arc.cell, arc.pin, load)
        short = arc.cell.split("__")[-1]
        print(f"# {arc.name} rising into {load * 1e15:.4g} fF at a {SLEW * 1e9:g} ns input: ngspice "
              f"{slew * 1e9:.4f} ns, kit table {kit * 1e9:.4f} ns; pfet widths {pull_up(netlist_text, arc.cell)} um")
        print(f"{short}_rise_slew_ns = {slew * 1e9:.6g}")
        print(f"{short}_kit_rise_slew_ns = {kit * 1e9:.6g}")
        print(f"{short}_ratio = {slew / kit:.6g}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except NgspiceError as error:
        raise SystemExit(f"plain: {error}")
