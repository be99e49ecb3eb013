from dataclasses import dataclass

from pare.drivers import CharacteriseError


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
    receiver_delay: float  # s, sink to the receiver's output, from its table at the sink's slew
    receiver_slew: float  # s, at the receiver's output

    @property
    def delay(self):
        return self.sink_delay + self.receiver_delay


def output_edge(sense, input_edge):
    if sense not in ("positive_unate", "negative_unate"):
        raise PathError(f"a receiver arc of sense {sense} has no single output edge")
    return input_edge if sense == "positive_unate" else ("fall" if input_edge == "rise" else "rise")


def stage_paths(stage, receivers, charges, senses, setup):
    """Driver-wire-receiver paths of a stage: each sink's delay and slew from the stage model, and the
    receiver's arc delay from PARE's own table of that arc at the sink's slew as a ramp into the 2 fF
    receiver load.

    receivers gives the Arc at each sink and charges its PinCharge on the stage's output edge.
    """
    paths = {}
    for sink, crossing in stage.sinks.items():
        arc = receivers[sink]
        where = f"net {stage.net}, sink {sink}"
        try:
            levels = charges[sink].receiver_crossings(crossing.slew, where)
        except CharacteriseError as error:
            raise PathError(str(error)) from None
        delay = levels[setup.level_index(setup.delay_threshold)]
        slew = (levels[setup.level_index(setup.slew_upper)] - levels[setup.level_index(setup.slew_lower)]) \
            / setup.slew_derate
        paths[sink] = Path(sink, arc, stage.output_edge, output_edge(senses[arc], stage.output_edge),
                           crossing.delay, crossing.slew, float(delay), float(slew))
    return paths
