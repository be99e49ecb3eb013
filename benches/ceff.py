import sys

import numpy as np

from pare.drivers import LEVELS, Arc, EdgeTable
from pare.characterise import driver_loads
from pare.ngspice import NgspiceError, Session, crossing
from pare.reduce import reduce_tree
from pare.stage import effective_capacitances, one_pole
from pare.tree import RCTree

DRIVER = 1e3              # ohm, the ideal ramp's series resistance
LINE_R = 10e3             # ohm, the whole line
LINE_C = 200e-15          # F, the whole line
SECTIONS = 200
# s, 20/80 of the input ramp: at 300 ps the charge to the pin's 50% is near a third of the line, as the
# row is meant to have it; at 100 ps the pin crosses 50% while the line is charged to a depth the pi
# model can't hold, which is printed beside it
SLEW = 300e-12
FAST = 100e-12
SLEWS = (80e-12, 400e-12)     # s, the table's slews, which bracket both
STEP_SHARE = 1e-3         # of the input ramp, the deck's time step

DECK = """* shielded hand load, ideal ramp through {driver!r} ohm into a {sections}-section line
VIN in 0 pwl(0 0 {ramp!r} 1)
RD in n0 {driver!r}
{line}
.tran {step!r} {stop!r} 0 {step!r}
.end
"""


def ramp(slew):
    return slew / 0.6


def linear_driver_table():
    """Edge table of the ideal ramp through DRIVER into lumped loads, from the closed-form one-pole
    response, on loads no more than 1.5 apart from 0.5 fF to twice the line."""
    loads = driver_loads([0.5e-15, 2 * LINE_C])
    slews = np.array(SLEWS)
    crossings = np.zeros((len(slews), len(loads), len(LEVELS)))
    for s, slew in enumerate(slews):
        corners, values = np.array([0.0, ramp(slew)]), np.array([0.0, 1.0])
        for c, load in enumerate(loads):
            tau = DRIVER * load
            times = np.linspace(0.0, ramp(slew) + 30.0 * tau, 200001)
            response = one_pole(corners, values, times, tau)
            crossings[s, c] = np.interp(LEVELS, response, times) - ramp(slew) / 2
    return EdgeTable(Arc("ideal ramp", "in", "out"), "rise", "rise", slews, loads, crossings, np.zeros(crossings.shape[:2]))


def line_tree():
    """The line as an RC tree from its driver pin, each section's capacitance at its far end."""
    names = ["<source>", "line:0"] + [f"line:{k}" for k in range(1, SECTIONS + 1)]
    parent = np.arange(-1, SECTIONS + 1)
    resistance = np.array([0.0, DRIVER] + [LINE_R / SECTIONS] * SECTIONS)
    capacitance = np.array([0.0, 0.0] + [LINE_C / SECTIONS] * SECTIONS)
    return RCTree("shielded_line", names, parent, resistance, capacitance, [""] * len(names), [SECTIONS + 1])


def ngspice_ceff(slew):
    """Charge through the driver resistor up to the pin's 50% crossing, over half the swing, and the pin's
    delay from the input's 50% crossing."""
    line = "\n".join(f"R{k} n{k - 1} n{k} {LINE_R / SECTIONS!r}\nC{k} n{k} 0 {LINE_C / SECTIONS!r}"
                     for k in range(1, SECTIONS + 1))
    stop = ramp(slew) + 10 * DRIVER * LINE_C
    deck = DECK.format(driver=DRIVER, sections=SECTIONS, ramp=ramp(slew), line=line, step=STEP_SHARE * ramp(slew),
                       stop=stop)
    wave = Session().run("shielded_line", deck, ["in", "n0"])
    time = wave["time"]
    half = crossing(time, wave["n0"], 0.5, "shielded_line", "driver pin")
    current = (wave["in"] - wave["n0"]) / DRIVER
    inside = time <= half
    t = np.append(time[inside], half)
    i = np.append(current[inside], np.interp(half, time, current))
    charge = float(np.sum(np.diff(t) * (i[1:] + i[:-1])) / 2.0)
    return charge / 0.5, half - ramp(slew) / 2


def compare(table, pi, slew):
    """PARE's Ceff1 and pin delay against ngspice's at one input slew, in percent."""
    ceff1, ceff2, (corners, values) = effective_capacitances(table, slew, pi, "net shielded_line")
    try:
        reference, half = ngspice_ceff(slew)
    except NgspiceError as error:
        raise SystemExit(f"ceff: {error}") from None
    model_half = float(np.interp(0.5, values, corners))
    print(f"# {slew * 1e12:g} ps input: Ceff1 {ceff1 * 1e15:.3f} fF ({ceff1 / LINE_C:.3f} of the line), ngspice's "
          f"charge to the pin's 50% {reference * 1e15:.3f} fF ({reference / LINE_C:.3f}); Ceff2 {ceff2 * 1e15:.3f} fF; "
          f"pin 50% delay PARE {model_half * 1e12:.3f} ps, ngspice {half * 1e12:.3f} ps")
    return (abs(ceff1 - reference) / reference * 100.0, ceff1 / LINE_C, abs(model_half - half) / half * 100.0)


def main():
    table = linear_driver_table()
    pi = reduce_tree(line_tree()).pi
    print(f"# ideal ramp through {DRIVER / 1e3:g} kohm into {LINE_R / 1e3:g} kohm and {LINE_C * 1e15:g} fF in "
          f"{SECTIONS} sections; pi model {pi.c_near * 1e15:.3f} fF, {pi.r_pi:.1f} ohm, {pi.c_far * 1e15:.3f} fF")
    ceff, share, pin = compare(table, pi, SLEW)
    fast, _, fast_pin = compare(table, pi, FAST)
    print(f"hand_ceff_pct = {ceff:.6g}")
    print(f"hand_ceff_share = {share:.6g}")
    print(f"hand_pin_delay_pct = {pin:.6g}")
    print(f"fast_ceff_pct = {fast:.6g}")
    print(f"fast_pin_delay_pct = {fast_pin:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
