IN_PHASE = "in_phase"
OUT_PHASE = "out_phase"
QUIET = "quiet"
MODES = (IN_PHASE, QUIET, OUT_PHASE)

RISE = "rise"
FALL = "fall"


class ModeError(Exception):
    pass


def opposite(edge):
    if edge not in (RISE, FALL):
        raise ModeError(f"{edge!r} is not an edge")
    return FALL if edge == RISE else RISE


def aggressor_edge(mode, victim_edge):
    """The aggressors' edge in a mode, relative to the victim's; None where they are held."""
    edges = {IN_PHASE: victim_edge, OUT_PHASE: opposite(victim_edge), QUIET: None}
    if mode not in edges:
        raise ModeError(f"unknown mode {mode!r}; the modes are {', '.join(MODES)}")
    return edges[mode]


def step(edge):
    """The signed step of an edge for a line that starts at the other rail: +1, -1, or 0 when held."""
    return {RISE: 1, FALL: -1, None: 0}[edge]


def steps(mode):
    """Normalised steps (E1, E2) of the victim and the aggressors for a rising victim."""
    return step(RISE), step(aggressor_edge(mode, RISE))
