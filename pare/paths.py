from dataclasses import dataclass

from pare.drivers import CharacteriseError

# the 20/80 slew of a ramp with the sink waveform's slope between two of its levels
EQUIVALENT_SLEWS = {"20-80": (0.2, 0.8), "50-80": (0.5, 0.8), "50-90": (0.5, 0.9), "60-90": (0.6, 0.9)}
EQUIVALENT = "50-90"      # chosen on the fit nets of both kits, as the README's Paths section gives


class PathError(ValueError):
    pass


@dataclass(frozen=True)
class Path:
    sink: str
    receiver: object      # Arc of the receiver cell
    input_edge: str       # at the receiver's input, the driver's output edge
    output_edge: str      # at the receiver's output
    sink_delay: float     # s, driver input to sink
    sink_slew: float      # s
    receiver_delay: float  # s, sink to the receiver's output, from its table at the equivalent slew
    receiver_slew: float  # s, at the receiver's output
    equivalent_slew: float = 0.0   # s, at which the receiver's table is read

    @property
    def delay(self):
        return self.sink_delay + self.receiver_delay


def output_edge(sense, input_edge):
    if sense not in ("positive_unate", "negative_unate"):
        raise PathError(f"a receiver arc of sense {sense} has no single output edge")
    return input_edge if sense == "positive_unate" else ("fall" if input_edge == "rise" else "rise")


def equivalent_slew(crossing, name, setup, where):
    """The slew, between the slew thresholds and over the derate, of a ramp whose slope is the sink
    waveform's between the two levels of the named candidate."""
    if name not in EQUIVALENT_SLEWS:
        raise PathError(f"{where}: no equivalent slew {name!r}; the candidates are {', '.join(EQUIVALENT_SLEWS)}")
    low, high = EQUIVALENT_SLEWS[name]
    missing = [level for level in (low, high) if level not in crossing.levels]
    if missing:
        raise PathError(f"{where}: the sink waveform has no crossing of {' or '.join(f'{m:g}' for m in missing)} "
                        f"of the swing")
    span = crossing.levels[high] - crossing.levels[low]
    if not span > 0:
        raise PathError(f"{where}: the sink waveform does not rise from {low:g} to {high:g} of the swing")
    return span / (high - low) * (setup.slew_upper - setup.slew_lower) / setup.slew_derate


def stage_paths(stage, receivers, charges, senses, setup, equivalent=EQUIVALENT):
    """Driver-wire-receiver paths of a stage: each sink's delay and slew from the stage model, and the
    receiver's arc delay from PARE's own table of that arc into the 2 fF receiver load, read at the
    equivalent slew of the sink's waveform.

    receivers gives the Arc at each sink and charges its PinCharge on the stage's output edge.
    """
    paths = {}
    for sink, crossing in stage.sinks.items():
        arc = receivers[sink]
        where = f"net {stage.net}, sink {sink}"
        slew = equivalent_slew(crossing, equivalent, setup, where)
        try:
            levels = charges[sink].receiver_crossings(slew, where)
        except CharacteriseError as error:
            raise PathError(str(error)) from None
        delay = levels[setup.level_index(setup.delay_threshold)]
        out_slew = (levels[setup.level_index(setup.slew_upper)] - levels[setup.level_index(setup.slew_lower)]) \
            / setup.slew_derate
        paths[sink] = Path(sink, arc, stage.output_edge, output_edge(senses[arc], stage.output_edge),
                           crossing.delay, crossing.slew, float(delay), float(out_slew), float(slew))
    return paths
