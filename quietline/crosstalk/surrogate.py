import json
import math
import time
import warnings
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np
from joblib import Parallel, delayed
from scipy.linalg import cho_solve
from scipy.stats import qmc
from sklearn.exceptions import ConvergenceWarning
from sklearn.gaussian_process import GaussianProcessRegressor
from sklearn.gaussian_process.kernels import ConstantKernel, Matern, WhiteKernel
from threadpoolctl import threadpool_limits

from ..library import length_axes, reduction
from ..library.drivers import Conditions
from ..lines import analytic, modes, wires
from ..lines.ladder_decks import PAPER_N, TOPOLOGIES
from ..simulation import kit
from ..simulation.layout import BuildLayout
from ..simulation.outputs import StepOutputs
from . import production, tables

CORNER = "tt_025C_1v80"
SEED = 12
FIRST_POINTS = 4
ROUND_POINTS = 8
SIMULATION_LIMIT = 60
STOP_RATIO = 0.25
# A table whose predictive standard deviation passes its bound at a node is uncertain, and the
# unseen-point check leaves it out.
UNCERTAIN_RATIO = 1.0
# the accuracy bound of delays and slews (5 % or 2 ps) and of glitch peaks (20 mV)
BOUND_SHARE = 0.05
BOUND_SECONDS = 2e-12
BOUND_VOLTS = 0.02
CANDIDATES_AN_AXIS = 33
# table nodes an axis, doubled in intervals until the tables interpolate the fit within
# INTERPOLATION_SHARE of the bound at every midpoint
FIRST_NODES = 9
MOST_NODES = 65
INTERPOLATION_SHARE = 0.25
RANDOM_STATE = 0
OPTIMIZER_RESTARTS = 2
# the regression's inputs beside log eta, in the order that wins a tie of leave-one-out errors
INPUTS = ("length", "elmore")
INPUT_NAMES = {"length": "log eta, log L", "elmore": "log eta, log Elmore delay"}
SUMMARY_FORMAT = 2


class SurrogateError(Exception):
    pass


def bound(name, value):
    if name.startswith("glitch."):
        return BOUND_VOLTS
    return max(BOUND_SHARE * abs(value), BOUND_SECONDS)


def bounds(name, values):
    values = np.asarray(values, float)
    if name.startswith("glitch."):
        return np.full(values.shape, BOUND_VOLTS)
    return np.maximum(BOUND_SHARE * np.abs(values), BOUND_SECONDS)


def unit_points(count, seed=SEED, skip=0):
    sampler = qmc.Sobol(d=2, scramble=True, seed=seed)
    if skip:
        sampler.fast_forward(skip)
    return sampler.random(count)


@dataclass(frozen=True)
class Box:
    """The unit square maps to log eta and log length in um."""

    etas: tuple
    lengths_um: tuple

    def to_unit(self, eta, length_um):
        return np.array([_share(eta, self.etas), _share(length_um, self.lengths_um)])

    def from_unit(self, unit):
        return (_from_share(unit[0], self.etas), _from_share(unit[1], self.lengths_um))

    def candidates(self, count=CANDIDATES_AN_AXIS):
        axis = np.linspace(0.0, 1.0, count)
        return np.array([(u, v) for u in axis for v in axis])


def _share(value, ends):
    low, high = math.log(ends[0]), math.log(ends[1])
    return (math.log(value) - low) / (high - low)


def _from_share(share, ends):
    low, high = math.log(ends[0]), math.log(ends[1])
    # the ends are returned exactly, so a point on the edge of the box is on the grid
    if share <= 0:
        return float(ends[0])
    if share >= 1:
        return float(ends[1])
    return float(math.exp(low + share * (high - low)))


def kernel():
    return (ConstantKernel(1.0, (1e-4, 1e4)) * Matern(length_scale=[0.5, 0.5], length_scale_bounds=(0.1, 30.0), nu=2.5)
            + WhiteKernel(1e-6, (1e-10, 1e-2)))


def in_parallel(function, items, workers):
    """function(*item) for every item, in the order of items. Each job runs its linear algebra on one
    thread, so that the results are the same at every worker count."""
    items = list(items)
    if not items:
        return []
    jobs = (delayed(_one_thread)(function, item) for item in items)
    return Parallel(n_jobs=max(1, min(workers, len(items))), backend="loky")(jobs)


def _one_thread(function, item):
    with threadpool_limits(limits=1), warnings.catch_warnings():
        warnings.simplefilter("ignore", ConvergenceWarning)
        return function(*item)


def fit_model(points, targets):
    model = GaussianProcessRegressor(kernel=kernel(), random_state=RANDOM_STATE,
                                     n_restarts_optimizer=OPTIMIZER_RESTARTS)
    return model.fit(points, targets)


def normalised(values):
    """The shift and scale that take values to mean 0 and standard deviation 1, as normalize_y does."""
    values = np.asarray(values, float)
    return float(np.mean(values)), float(np.std(values)) or 1.0


def leave_one_out(model):
    """Each sample's target less the mean of the same fit without that sample, the kernel kept.

    With K the fitted covariance of the samples and alpha = K^-1 y, that residual is alpha_i over
    the i-th diagonal element of K^-1, so one inverse gives every sample's.
    """
    inverse = cho_solve((model.L_, True), np.eye(len(model.alpha_)))
    return model.alpha_ / np.diag(inverse)


def least_error(errors):
    """The inputs whose leave-one-out error is least. A tie goes to the earlier of INPUTS."""
    if not errors or set(errors) - set(INPUTS):
        raise SurrogateError(f"leave-one-out errors of {sorted(errors)} are not of the inputs {', '.join(INPUTS)}")
    for inputs, error in errors.items():
        if not (isinstance(error, float) and math.isfinite(error) and error >= 0):
            raise SurrogateError(f"the leave-one-out error on {INPUT_NAMES[inputs]} is {error!r}, "
                                 "not a finite number")
    return min((inputs for inputs in INPUTS if inputs in errors), key=lambda inputs: errors[inputs])


def regression_inputs(inputs, unit, elmores, elmore_range):
    """Points of the unit box as the regression's inputs: the share of log eta, and the share of
    log L or of log Elmore delay over its range on the candidate grid."""
    unit = np.asarray(unit, float).reshape(-1, 2)
    if inputs == "length":
        return unit
    if inputs == "elmore":
        low, high = (math.log(value) for value in elmore_range)
        return np.column_stack([unit[:, 0], (np.log(np.asarray(elmores, float)) - low) / (high - low)])
    raise SurrogateError(f"the regression's inputs are one of {', '.join(INPUTS)}, not {inputs!r}")


class Correction:
    """One Gaussian process an output on the regression's inputs, each fitted to its residuals
    shifted to mean 0 and scaled to standard deviation 1."""

    def __init__(self, names, inputs=INPUTS[0]):
        self.names = list(names)
        self.inputs = inputs
        self.models, self.shifts, self.scales, self.data = {}, {}, {}, {}

    def fit(self, points, residuals, workers=1):
        """points is samples by 2 in the regression's inputs, and residuals maps each name to one
        value a sample."""
        return fit_corrections([(self, points, residuals)], workers)[0]

    def predict(self, points):
        """Mean and standard deviation in the units of the residuals that were fitted."""
        points = np.asarray(points, float)
        found = {}
        for name in self.names:
            mean, deviation = self.models[name].predict(points, return_std=True)
            found[name] = (self.shifts[name] + mean * self.scales[name], deviation * self.scales[name])
        return found

    def believed(self, extra):
        """Points added at their own predicted means, kernels kept, lower the standard deviation near
        them and leave the mean where it was."""
        extra = np.asarray(extra, float)
        copy = Correction(self.names, self.inputs)
        for name in self.names:
            model = self.models[name]
            points, targets = self.data[name]
            points = np.vstack([points, extra])
            targets = np.concatenate([targets, model.predict(extra)])
            fixed = GaussianProcessRegressor(kernel=model.kernel_, optimizer=None, random_state=RANDOM_STATE)
            copy.models[name] = fixed.fit(points, targets)
            copy.data[name] = (points, targets)
            copy.shifts[name], copy.scales[name] = self.shifts[name], self.scales[name]
        return copy

    def leave_one_out_error(self):
        """Root mean square of every output's leave-one-out residuals, in the units of the residuals
        that were fitted."""
        squares = [np.mean((leave_one_out(self.models[name]) * self.scales[name]) ** 2) for name in self.names]
        return float(math.sqrt(np.mean(squares)))


def fit_corrections(tasks, workers=1):
    """Fits the corrections of (correction, points, residuals) tasks, one Gaussian process a job."""
    jobs, owners = [], []
    for correction, points, residuals in tasks:
        points = np.asarray(points, float)
        for name in correction.names:
            values = np.asarray(residuals[name], float)
            shift, scale = normalised(values)
            correction.shifts[name], correction.scales[name] = shift, scale
            correction.data[name] = (points, (values - shift) / scale)
            jobs.append(correction.data[name])
            owners.append((correction, name))
    for (correction, name), model in zip(owners, in_parallel(fit_model, jobs, workers)):
        correction.models[name] = model
    return [correction for correction, _, _ in tasks]


def scales(prior):
    """Simulation less prior is fitted in units of the bound at the prior, so that one kernel
    amplitude serves short and long buses alike."""
    return {name: bounds(name, np.atleast_1d(values)) for name, values in prior.items()}


def output_ratios(correction, prior, points, predicted=None):
    """The bound is taken at the predicted value, prior plus correction. predicted is the
    correction's prediction at the points where the caller has it already."""
    found = {}
    scale = scales(prior)
    for name, (mean, deviation) in (predicted or correction.predict(points)).items():
        values = prior[name] + mean * scale[name]
        found[name] = deviation * scale[name] / bounds(name, values)
    return found


def ratios(correction, prior, points):
    return np.max(np.array(list(output_ratios(correction, prior, points).values())), axis=0)


def length_scales(model):
    for part in model.kernel_.get_params().values():
        if isinstance(part, Matern):
            return np.broadcast_to(np.asarray(part.length_scale, float), (2,))
    raise SurrogateError(f"the fitted kernel {model.kernel_} holds no Matern part")


def change_ratios(correction, prior, points, predicted=None):
    """Each output's predicted correction less the correction at its nearest sample, nearest in the
    kernel's own length scales, over the bound at the predicted value. Believed points count as
    samples at their predicted means."""
    points = np.asarray(points, float)
    scale = scales(prior)
    found = {}
    for name, (mean, _) in (predicted or correction.predict(points)).items():
        samples, targets = correction.data[name]
        distances = np.sum(((points[:, None, :] - samples[None, :, :]) / length_scales(correction.models[name])) ** 2,
                           axis=2)
        nearest = correction.shifts[name] + targets[np.argmin(distances, axis=1)] * correction.scales[name]
        values = prior[name] + mean * scale[name]
        found[name] = np.abs(mean - nearest) * scale[name] / bounds(name, values)
    return found


def steep_ratios(correction, prior, points, jumping=()):
    """The largest of each output's deviation ratio and change ratio added in quadrature, over the
    outputs not named in jumping. The deviation alone is blind to where the correction climbs
    steeply between two samples, as the out-phase windows do at the largest eta on the longest
    lines. An output whose window crosses a level more than once jumps between its crossings, and
    keeps its change however close the samples come, so it is left out."""
    predicted = correction.predict(points)
    deviations = output_ratios(correction, prior, points, predicted)
    changes = change_ratios(correction, prior, points, predicted)
    names = [name for name in deviations if name not in jumping]
    if not names:
        raise SurrogateError("every output jumps, so no steep ratio is left")
    return np.max(np.array([np.hypot(deviations[name], changes[name]) for name in names]), axis=0)


def jumping_outputs(monotone):
    """The outputs of every window that crossed a level more than once at some sample, from each
    sample's flags by window."""
    found = []
    for mode in production.TABLE_MODES:
        for edge in production.EDGES:
            if any(not flags[window_name(mode, edge)] for flags in monotone):
                found += [f"arrival.{mode}.{edge}.{end}" for end in production.ARRIVALS]
                found.append(f"slew.{mode}.{edge}")
    return found


def sampled(correction, candidates):
    """The indices of candidates that are samples already. A sample's own deviation is the fit's
    noise, not zero, so its place could be chosen again."""
    samples = correction.data[correction.names[0]][0]
    return [index for index, point in enumerate(np.asarray(candidates, float))
            if np.min(np.max(np.abs(samples - point), axis=1)) <= 1e-12]


def pick(ratio_values, taken=()):
    """Ties go to the first index."""
    ratio_values = np.asarray(ratio_values, float)
    if not np.all(np.isfinite(ratio_values)):
        raise SurrogateError("a ratio is not finite")
    allowed = np.ones(len(ratio_values), bool)
    allowed[list(taken)] = False
    if not allowed.any():
        raise SurrogateError("every candidate is taken")
    masked = np.where(allowed, ratio_values, -np.inf)
    return int(np.argmax(masked))


def choose(correction, prior, candidates, count, jumping=()):
    """candidates are the regression's inputs at the candidate points. The first choice and every
    second one after it take the largest deviation ratio, and the others the largest steep ratio of
    the outputs not named in jumping. No sample is chosen again. Each choice is believed at its
    predicted mean before the next is picked, so that one round's points spread out instead of
    crowding the same peak."""
    chosen = []
    known = sampled(correction, candidates)
    current = correction
    for position in range(count):
        if position % 2:
            index = pick(steep_ratios(current, prior, candidates, jumping), known + chosen)
        else:
            index = pick(ratios(current, prior, candidates), known + chosen)
        chosen.append(index)
        current = correction.believed(candidates[chosen])
    return chosen


def stop(worst_ratio, simulations, limit=SIMULATION_LIMIT):
    if simulations > limit:
        raise SurrogateError(f"{simulations} simulations is past the limit of {limit}")
    return worst_ratio < STOP_RATIO or simulations >= limit


def share_out(active, remaining, each=ROUND_POINTS):
    """The remaining count is never passed, and the first topologies take what does not divide
    evenly."""
    found, left = {}, max(0, min(remaining, each * len(active)))
    for position, topology in enumerate(active):
        count = min(each, math.ceil(left / (len(active) - position)))
        if count > 0:
            found[topology] = count
        left -= count
    return found


@dataclass
class Driver:
    """The Thevenin resistance r_drv is in ohms. The intrinsic delay d0 and the intrinsic 20 % to
    80 % time slew0 are in seconds."""

    r_drv: float
    d0: float
    slew0: float
    source: str

    def on_line(self, resistance, line, receiver_farads):
        return self


class ReducedDriver:
    """A kept reduced driver, read at each line's effective capacitance. d0 is the time from the
    input's threshold crossing to the ramp's own, and r_drv is R_d."""

    source = "reduced driver at the line's effective capacitance"

    def __init__(self, kept, conditions, slew0):
        self.kept, self.conditions, self.slew0 = kept, conditions, slew0
        # the candidate grid is read again every round
        self.found = {}

    def on_line(self, resistance, line, receiver_farads):
        """The driver on a line of resistance and capacitance, ohms and farads, ending on the receiver."""
        key = (resistance, line, receiver_farads)
        if key not in self.found:
            try:
                ramp, _ = self.kept.on_line(resistance, line, receiver_farads, self.conditions)
            except reduction.ReductionError as error:
                raise SurrogateError(f"{error}; the prior reads R_d at the line's effective capacitance") from None
            middle = ramp.start + self.conditions.output_threshold * ramp.length
            self.found[key] = Driver(ramp.resistance * self.kept.ohms, middle * self.kept.time_unit, self.slew0,
                                     self.source)
        return self.found[key]


@dataclass
class CellPrior:
    kit: str
    cell: str
    drivers: dict
    receiver_farads: float
    receiver_delay: dict
    vdd: float
    derate: float
    time_unit: float
    cap_unit: float
    model: object

    def line(self, topology, eta, length_um):
        """The line's resistance in ohms and ground capacitance in farads, and the driver of each edge
        read with the line's coupling grounded."""
        wire = self.model.bus_wire(topology, eta)
        resistance = wire.ohm_per_um * length_um
        ground = wire.ground_f_per_um * length_um
        coupling = eta * ground
        neighbours = 2 if topology != "two" else 1
        drivers = {edge: self.drivers[edge].on_line(resistance, ground + neighbours * coupling, self.receiver_farads)
                   for edge in production.EDGES}
        return resistance, ground, drivers

    def line_moments(self, topology, eta, line, edge, drive):
        """m0 and m1 in seconds and seconds squared of the victim's near end and far end, for drive
        in-phase, quiet or out-phase, on a line as line() gives it."""
        resistance, ground, drivers = line
        rc = resistance * ground
        rt, ct = drivers[edge].r_drv / resistance, self.receiver_farads / ground
        e1, e2 = modes.steps(drive)
        n, infinite = PAPER_N[topology], topology == "ring"
        found = []
        for moments in (analytic.near_end_moments, analytic.same_direction_moments):
            m0, m1 = moments(n, eta, rt, ct, e1, e2, infinite=infinite)
            found.append((m0 * rc, m1 * rc * rc))
        return tuple(found)

    def moments(self, topology, eta, length_um, edge, drive):
        return self.line_moments(topology, eta, self.line(topology, eta, length_um), edge, drive)

    def elmore(self, topology, eta, length_um, line=None):
        """The Elmore delay in seconds of the driven line's far end with its coupling grounded, which
        is the quiet drive's m0, averaged over the drivers of both edges."""
        line = line or self.line(topology, eta, length_um)
        return sum(self.line_moments(topology, eta, line, edge, modes.QUIET)[1][0]
                   for edge in production.EDGES) / len(production.EDGES)

    def outputs(self, topology, eta, length_um):
        """Arrivals and slews in seconds, glitch peaks in volts."""
        line = self.line(topology, eta, length_um)
        resistance, ground, drivers = line
        n, infinite = PAPER_N[topology], topology == "ring"
        ct = self.receiver_farads / ground

        # arrivals and slews by mode
        found = {}
        for edge in production.EDGES:
            driver = drivers[edge]
            for mode in production.TABLE_MODES:
                drive = modes.QUIET if mode in modes.QUIET_LEVELS else mode
                near, far = self.line_moments(topology, eta, line, edge, drive)
                far_fit = analytic.pade(*far)
                name = f"arrival.{mode}.{edge}"
                found[f"{name}.near"] = driver.d0 + single_pole_t50(*near)
                found[f"{name}.far"] = driver.d0 + far_fit.t50
                far_slew = math.hypot(far_fit.slope, driver.slew0)
                found[f"{name}.receiver"] = found[f"{name}.far"] + self.receiver_part(edge, far_slew)
                found[f"slew.{mode}.{edge}"] = far_slew / self.derate

        # glitch peaks
        for level, edge in (("low", modes.FALL), ("high", modes.RISE)):
            rt = drivers[edge].r_drv / resistance
            peak = analytic.same_direction_peak(n, eta, rt, ct, infinite=infinite)
            found[f"glitch.{level}"] = abs(peak.value) * self.vdd
        return found

    def receiver_part(self, edge, far_slew):
        """A straight line through the receiver's own table is smooth, and defined past the table's
        last transition."""
        intercept, slope = self.receiver_delay[edge]
        return intercept + slope * far_slew / self.derate


def single_pole_t50(m0, m1):
    """The 50 % time of the single pole with pure delay that matches m0 and m1, in their own unit.
    An ideal driver's near end has no moments and switches with its input."""
    if m0 == 0 and m1 == 0:
        return 0.0
    return analytic.pade(m0, m1).t50


def receiver_line(table, load, time_unit):
    """Intercept in seconds, and a slope per unit of Liberty slew."""
    slews = np.asarray(table.index_1, float)
    delays = np.array([table(slew, load) for slew in slews])
    slope, intercept = np.polyfit(slews, delays, 1)
    return float(intercept) * time_unit, float(slope)


def cell_prior(build, kit_name, cell, corner=CORNER, transition=production.REFERENCE_TRANSITION, kept=None):
    """Where the playback left an edge's reduced driver out, the prior takes the load slope of the
    project's own delay table of that arc."""
    library = kit.library(kit_name, corner)
    conditions = Conditions.from_header(library.header)
    view = library.cell(cell)
    result = production.cell_result(build, kit_name, view.name, corner)
    receiver_view = library.cell(production.RECEIVER)
    receiver_result = production.cell_result(build, kit_name, receiver_view.name, corner)
    arcs = production.slowest_arcs(result, transition)
    kept = kept if kept is not None else reduction.load(build)
    scale = conditions.time_unit / conditions.cap_unit

    # driver of each edge
    found = {}
    for edge, arc in arcs.items():
        smallest = arc.delay.index_2[0]
        slew0 = arc.transition(transition, smallest) * conditions.time_unit * conditions.derate
        key = (kit_name, view.name, edge)
        if key in kept.drivers:
            found[edge] = ReducedDriver(kept.drivers[key], conditions, slew0)
        else:
            r_drv = arc.delay.load_slope() * scale
            d0 = (arc.delay(transition, smallest) - math.log(2) * arc.delay.load_slope() * smallest) \
                * conditions.time_unit
            found[edge] = Driver(r_drv, d0, slew0, "load slope of the project's delay table "
                                                   "(the reduced driver misses its playback)")

    # receiver delay and load
    receiver_arcs = production.slowest_arcs(receiver_result, transition)
    # a rising far end makes the inverting receiver's output fall
    receiver_load = production.RECEIVER_LOAD / conditions.cap_unit
    receiver_delay = {modes.RISE: receiver_line(receiver_arcs[modes.FALL].delay, receiver_load, conditions.time_unit),
                      modes.FALL: receiver_line(receiver_arcs[modes.RISE].delay, receiver_load, conditions.time_unit)}
    receiver_farads = production.pin_farads(receiver_result, receiver_view.inputs[0], conditions.cap_unit)
    prior = CellPrior(kit_name, view.name, found, receiver_farads, receiver_delay,
                      conditions.vdd, conditions.derate, conditions.time_unit, conditions.cap_unit,
                      wires.load(build))
    return prior, arcs


@dataclass
class TopologyState:
    """The candidate grid's unit points, prior outputs and Elmore delays are set once before the
    first round, and the Elmore delays' range on it scales that input of the regression."""

    box: Box
    candidates: np.ndarray | None = None
    candidate_priors: dict | None = None
    candidate_elmores: np.ndarray | None = None
    elmore_range: tuple = ()
    unit: list = field(default_factory=list)
    points: list = field(default_factory=list)
    values: list = field(default_factory=list)
    priors: list = field(default_factory=list)
    elmores: list = field(default_factory=list)
    monotone: list = field(default_factory=list)
    skews: list = field(default_factory=list)
    correction: Correction | None = None
    inputs: str = ""
    errors: dict = field(default_factory=dict)
    worst: float = math.inf
    worst_output: str = ""
    rounds: int = 0
    breaks: list = field(default_factory=list)

    @property
    def done(self):
        return self.worst < STOP_RATIO

    def regression(self, inputs, unit, elmores):
        return regression_inputs(inputs, unit, elmores, self.elmore_range)

    def candidate_inputs(self):
        return self.regression(self.inputs, self.candidates, self.candidate_elmores)

    def residuals(self):
        """Simulation less prior of every sample, in bounds at the prior."""
        return {name: [(values[name] - priors[name]) / bound(name, priors[name])
                       for values, priors in zip(self.values, self.priors)]
                for name in production.OUTPUTS}


@dataclass
class CellState:
    kit: str
    cell: str
    prior: CellPrior
    arcs: dict
    topologies: dict
    pair: str = ""
    rounds: int = 0
    decks: int = 0

    @property
    def simulations(self):
        return sum(len(state.points) for state in self.topologies.values())

    @property
    def finished(self):
        return stop(max(state.worst for state in self.topologies.values()), self.simulations)


def boxes(build, cell, corner=CORNER):
    """Both twins of a pair share these boxes."""
    model = wires.load(build)
    length = length_axes.pair_bounds(model, build, corner, [cell])[cell][1]
    return {topology: Box(tuple(model.eta_range(wires.TOPOLOGY_WIRE[topology])), (wires.SHORTEST_UM, length))
            for topology in TOPOLOGIES}


def priors_at(prior, topology, places):
    """The prior's outputs, each an array over the (eta, length_um) places, and the Elmore delay at
    each place."""
    rows, elmores = [], []
    for eta, length_um in places:
        line = prior.line(topology, eta, length_um)
        rows.append(prior.outputs(topology, eta, length_um))
        elmores.append(prior.elmore(topology, eta, length_um, line))
    return {name: np.array([row[name] for row in rows]) for name in production.OUTPUTS}, np.array(elmores)


def prepare(cells, workers=1):
    """The candidate grid of every cell and topology, with its prior, in parallel over topologies."""
    states = [(cell_state, topology, state) for cell_state in cells
              for topology, state in cell_state.topologies.items()]
    jobs = []
    for cell_state, topology, state in states:
        state.candidates = state.box.candidates()
        jobs.append((cell_state.prior, topology, [state.box.from_unit(point) for point in state.candidates]))
    for (cell_state, topology, state), (priors, elmores) in zip(states, in_parallel(priors_at, jobs, workers)):
        state.candidate_priors, state.candidate_elmores = priors, elmores
        state.elmore_range = (float(np.min(elmores)), float(np.max(elmores)))


def refit(touched, workers=1):
    """Both inputs of the regression are fitted to every touched topology's samples, all outputs in
    one parallel batch, and each topology keeps the inputs of the lesser leave-one-out error."""
    # fits on both inputs
    tasks, owners = [], []
    for state in touched:
        residuals = state.residuals()
        for inputs in INPUTS:
            tasks.append((Correction(production.OUTPUTS, inputs), state.regression(inputs, state.unit, state.elmores),
                          residuals))
            owners.append(state)
    fitted = {}
    for state, correction in zip(owners, fit_corrections(tasks, workers)):
        fitted.setdefault(id(state), (state, {}))[1][correction.inputs] = correction

    # inputs chosen and the worst ratio on the grid
    for state, corrections in fitted.values():
        state.errors = {inputs: correction.leave_one_out_error() for inputs, correction in corrections.items()}
        state.inputs = least_error(state.errors)
        state.correction = corrections[state.inputs]
        found = output_ratios(state.correction, state.candidate_priors, state.candidate_inputs())
        state.worst_output = max(found, key=lambda name: float(np.max(found[name])))
        state.worst = float(np.max(found[state.worst_output]))


def round_points(cells, first, workers=1):
    """Unit points of the round by (position of the cell, topology), for every cell that has not
    finished. The later rounds' choices run in parallel over topologies."""
    # first round
    if first:
        start = [tuple(point) for point in unit_points(FIRST_POINTS)]
        return {(position, topology): list(start) for position, cell_state in enumerate(cells)
                for topology in cell_state.topologies}

    # later rounds
    keys, jobs = [], []
    for position, cell_state in enumerate(cells):
        if cell_state.finished:
            continue
        active = [topology for topology, state in cell_state.topologies.items() if not state.done]
        for topology, count in share_out(active, SIMULATION_LIMIT - cell_state.simulations).items():
            state = cell_state.topologies[topology]
            keys.append((position, topology))
            jobs.append((state.correction, state.candidate_priors, state.candidate_inputs(), count,
                         jumping_outputs(state.monotone)))
    found = {}
    for (position, topology), chosen in zip(keys, in_parallel(choose, jobs, workers)):
        state = cells[position].topologies[topology]
        found[(position, topology)] = [tuple(state.candidates[index]) for index in chosen]
    return found


def round_decks(unit, first):
    """The first round puts its first point on a deck of its own, which is re-run at half the step.
    The split never depends on the worker count, so that every machine builds the same decks and
    reads the same cache."""
    if first and len(unit) > 1:
        return [unit[:1], unit[1:]]
    return [unit]


# ngspice time of a deck grows about with its count of lines
LINES = {"two": 2, "three": 3, "ring": 4}


def deck_cost(request):
    """A rough weight of a deck's ngspice time. A deck re-run at half the step costs about three runs."""
    return LINES[request.topology] * len(request.points) * (3 if request.rerun else 1)


def window_name(mode, edge):
    return f"{mode}_{edge}"


def add_sample(state, prior, topology, point_unit, point, figures):
    state.unit.append(tuple(point_unit))
    state.points.append((point.eta, point.length_um))
    state.values.append(production.outputs(figures))
    state.priors.append(prior.outputs(topology, point.eta, point.length_um))
    state.elmores.append(prior.elmore(topology, point.eta, point.length_um))
    windows = {window_name(mode, edge): figures[window_name(mode, edge)]
               for mode in production.TABLE_MODES for edge in production.EDGES}
    state.monotone.append({name: bool(window["monotone"]) for name, window in windows.items()})
    state.skews.append({name: window["skew"] for name, window in windows.items() if window["skew"] is not None})
    for entry in production.order_breaks(figures):
        state.breaks.append({"eta": point.eta, "length_um": point.length_um, **entry})


def run_round(pool, build, cells, first, log=print):
    """Every unfinished cell of every pair and kit runs its round through the pool together. A
    failed deck raises, and nothing is predicted in its place. Returns False when no cell has a point
    left to run."""
    chosen = round_points(cells, first, pool.workers)
    if not chosen:
        return False

    # decks of the round
    requests, places = [], []
    for position in dict.fromkeys(position for position, _ in chosen):
        cells[position].rounds += 1
    for (position, topology), unit in chosen.items():
        cell_state = cells[position]
        state = cell_state.topologies[topology]
        state.rounds += 1
        for part_index, part in enumerate(round_decks(unit, first)):
            requests.append(production.DeckRequest(
                cell_state.kit, cell_state.cell, topology, [state.box.from_unit(point) for point in part],
                label=f"round{cell_state.rounds}.part{part_index + 1}", rerun=first and part_index == 0))
            places.append((cell_state, topology, part))
            cell_state.decks += 1

    # The costliest decks go first, so that no long deck starts last while the other workers wait.
    order = sorted(range(len(requests)), key=lambda index: -deck_cost(requests[index]))
    requests, places = [requests[index] for index in order], [places[index] for index in order]

    # runs and their samples
    built = production.build_decks(pool, requests, build)
    results = pool.run([deck for deck, _ in built])
    touched = {}
    for (cell_state, topology, part), (_, plan), values in zip(places, built, results):
        state = cell_state.topologies[topology]
        for point_unit, point, figures in zip(part, plan.points, production.deck_figures(values, plan)):
            add_sample(state, cell_state.prior, topology, point_unit, point, figures)
        touched[id(state)] = state

    # refits and progress
    start = time.monotonic()
    refit(list(touched.values()), pool.workers)
    log(f"surrogate: fits of {len(touched)} topologies on both inputs, {time.monotonic() - start:.0f} s")
    for cell_state in cells:
        worst = ", ".join(f"{topology} {state.worst:.2f} ({state.worst_output}, {state.inputs})"
                          for topology, state in cell_state.topologies.items())
        log(f"surrogate {cell_state.cell}: round {cell_state.rounds}, {cell_state.simulations} simulations, "
            f"worst ratio {worst}")
    return True


def sample(pool, build, cells, log=print):
    """cells are the CellStates of every pair and kit, sampled in rounds side by side."""
    prepare(cells, pool.workers)
    run_round(pool, build, cells, first=True, log=log)
    while any(not cell_state.finished for cell_state in cells):
        if not run_round(pool, build, cells, first=False, log=log):
            break
    return cells


def values_at(etas, lengths, correction, prior, topology, box, elmore_range):
    """Each output as an array of etas by lengths, and each output's largest predictive standard
    deviation over its bound at these points."""
    places = [(eta, length) for eta in etas for length in lengths]
    unit = np.array([box.to_unit(eta, length) for eta, length in places])
    priors, elmores = priors_at(prior, topology, places)
    scale = scales(priors)
    predicted = correction.predict(regression_inputs(correction.inputs, unit, elmores, elmore_range))
    values, deviations = {}, {}
    for name in production.OUTPUTS:
        mean, deviation = predicted[name]
        value = priors[name] + mean * scale[name]
        values[name] = value.reshape(len(etas), len(lengths))
        deviations[name] = float(np.max(deviation * scale[name] / bounds(name, value)))
    return values, deviations


def interpolation_worst(etas, lengths, nodes, correction, prior, topology, box, elmore_range):
    """The largest miss of bilinear interpolation against the fit at the midpoints of the nodes, in
    bounds. A midpoint lies half way between its nodes in log on both axes, where the lookup is the
    mean of the four corners."""
    middle_etas = np.sqrt(etas[:-1] * etas[1:])
    middle_lengths = np.sqrt(lengths[:-1] * lengths[1:])
    middle, _ = values_at(middle_etas, middle_lengths, correction, prior, topology, box, elmore_range)
    worst = 0.0
    for name in production.OUTPUTS:
        table = nodes[name]
        read = (table[:-1, :-1] + table[:-1, 1:] + table[1:, :-1] + table[1:, 1:]) / 4
        worst = max(worst, float(np.max(np.abs(read - middle[name]) / bounds(name, middle[name]))))
    return worst


def table_values(prior, topology, box, correction, elmore_range):
    """Nodes doubled in intervals until interpolation holds, with the values there, each output's
    largest deviation ratio at the nodes and the interpolation's worst share."""
    count = FIRST_NODES
    while True:
        etas = tables.grid_nodes(box.etas[0], box.etas[1], count)
        lengths = tables.grid_nodes(box.lengths_um[0], box.lengths_um[1], count)
        nodes, deviations = values_at(etas, lengths, correction, prior, topology, box, elmore_range)
        worst = interpolation_worst(etas, lengths, nodes, correction, prior, topology, box, elmore_range)
        if worst <= INTERPOLATION_SHARE or count >= MOST_NODES:
            return etas, lengths, nodes, deviations, worst
        count = 2 * count - 1


QUANTITY_UNITS = {"arrival": 1e-9, "slew": 1e-9, "glitch": 1.0}


def table_files(cell_state, topology, etas, lengths, values, run_name, steps, transition):
    state = cell_state.topologies[topology]
    arcs = {edge: arc.describe() for edge, arc in cell_state.arcs.items()}
    found = []
    for quantity, scale in QUANTITY_UNITS.items():
        held = {name.split(".", 1)[1]: values[name] / scale for name in production.OUTPUTS
                if name.startswith(quantity + ".")}
        found.append(tables.TableFile(
            kit=cell_state.kit, cell=cell_state.cell, topology=topology, quantity=quantity,
            unit=tables.UNITS[quantity], etas=etas, lengths_um=lengths, transition=transition, arcs=arcs,
            steps=steps, corner=CORNER, run=run_name, simulations=len(state.points), tables=held))
    return found


def summary_path(build):
    return BuildLayout(build).surrogate_summary


def flagged_windows(state):
    """The count of samples whose window of each mode and edge is not monotone."""
    return {name: sum(not flags[name] for flags in state.monotone)
            for name in (window_name(mode, edge) for mode in production.TABLE_MODES for edge in production.EDGES)}


def skew_ranges(state):
    """The least and greatest coupled near-end skew in seconds of each mode with switching
    aggressors, over both edges and every sample, or None where no window gives one."""
    found = {}
    for mode in (modes.IN_PHASE, modes.OUT_PHASE):
        skews = [skews[window_name(mode, edge)] for skews in state.skews for edge in production.EDGES
                 if window_name(mode, edge) in skews]
        found[mode] = [min(skews), max(skews)] if skews else None
    return found


def topology_summary(state, etas, lengths, deviations, worst):
    return {"simulations": len(state.points), "rounds": state.rounds, "ratio": state.worst,
            "worst_output": state.worst_output, "inputs": state.inputs, "leave_one_out": state.errors,
            "nodes": [len(etas), len(lengths)], "interpolation_share": worst, "node_ratios": deviations,
            "named_point": named_point(state.box), "non_monotone": flagged_windows(state),
            "skew": skew_ranges(state), "points": [list(point) for point in state.points],
            "values": state.values, "order_breaks": state.breaks}


def build_tables(pool, build="build", cells=("buf_8",), kit_names=("hdll", "hd"), run_name="of this build",
                 log=print):
    """Every pair and kit is sampled in the same rounds, and the tables of every cell and topology
    are built in parallel. The table files are returned unwritten and unstamped."""
    steps = production.ladder_steps(build)
    transition = production.REFERENCE_TRANSITION
    summary = {"format": SUMMARY_FORMAT, "run": run_name, "cells": {}}

    # cells of every pair and kit
    states = []
    for cell in cells:
        pair_boxes = boxes(build, cell)
        for kit_name in kit_names:
            full = kit.full_name(kit_name, cell)
            prior, arcs = cell_prior(build, kit_name, full)
            states.append(CellState(kit_name, full, prior, arcs,
                                    {topology: TopologyState(box) for topology, box in pair_boxes.items()}, pair=cell))
    sample(pool, build, states, log=log)

    # tables of every cell and topology
    places = [(cell_state, topology) for cell_state in states for topology in cell_state.topologies]
    jobs = [(cell_state.prior, topology, cell_state.topologies[topology].box,
             cell_state.topologies[topology].correction, cell_state.topologies[topology].elmore_range)
            for cell_state, topology in places]
    made, start = [], time.monotonic()
    for (cell_state, topology), (etas, lengths, values, deviations, worst) in zip(
            places, in_parallel(table_values, jobs, pool.workers)):
        made += table_files(cell_state, topology, etas, lengths, values, run_name, steps, transition)
        entry = summary["cells"].setdefault(cell_state.cell, {
            "kit": cell_state.kit, "pair": cell_state.pair, "simulations": cell_state.simulations,
            "rounds": cell_state.rounds, "decks": cell_state.decks,
            "arcs": {edge: arc.describe() for edge, arc in cell_state.arcs.items()},
            "prior": {edge: driver.source for edge, driver in cell_state.prior.drivers.items()},
            "topologies": {}})
        entry["topologies"][topology] = topology_summary(cell_state.topologies[topology], etas, lengths, deviations,
                                                         worst)
    log(f"surrogate: tables of {len(places)} topologies, {time.monotonic() - start:.0f} s")
    for cell_state in states:
        log(f"surrogate {cell_state.cell}: {cell_state.simulations} simulations in {cell_state.rounds} rounds, "
            f"final ratio " + ", ".join(f"{topology} {state.worst:.3f} on {INPUT_NAMES[state.inputs]}"
                                        for topology, state in cell_state.topologies.items()))
    return summary, made


def run(pool, build="build", cells=("buf_8",), kit_names=("hdll", "hd"), run_name="of this build", log=print):
    """A second simulation that misses fails the step and leaves its files under their staged name."""
    start = time.monotonic()
    target = BuildLayout(build).surrogate
    with StepOutputs(target) as outputs:
        # stamped tables
        folder = outputs.folder(target)
        summary, made = build_tables(pool, build, cells, kit_names, run_name, log)
        summary["fit"] = tables.fit_stamp(made)
        for table_file in made:
            table_file.fit = summary["fit"]
            tables.write_table_file(fit_tables(folder, table_file.kit, table_file.cell), table_file)
        seconds = time.monotonic() - start
        summary["seconds"] = round(seconds, 1)

        # second simulation of every cell
        summary["second"], failed = {}, []
        for cell, (where, read, simulated, judged, misses) in second_simulations(pool, build, summary,
                                                                                 folder).items():
            shares = {name: abs(read[name] - simulated[name]) / bound(name, simulated[name]) for name in judged}
            worst = max(shares, key=shares.get)
            summary["second"][cell] = {"kit": summary["cells"][cell]["kit"], "eta": where[0], "length_um": where[1],
                                       "output": worst, "share": shares[worst], "table": read[worst],
                                       "simulation": simulated[worst], "judged": len(judged),
                                       "within_bound": sum(share <= 1 for share in shares.values()),
                                       "uncertain": [name for name in production.OUTPUTS if name not in judged],
                                       "misses": len(misses)}
            failed += [f"{cell} {name}: table {table_value:.4g} lies no nearer to the simulation {value:.4g} than to "
                       f"{label} {other:.4g}" for name, table_value, value, label, other in misses]

        # summary and report
        text = report(summary, folder, seconds, run_name)
        (folder / "summary.json").write_text(json.dumps(summary, indent=1) + "\n")
        (folder / "report.md").write_text(text)
        if failed:
            raise SurrogateError("the second simulation disagrees with the written tables:\n  " + "\n  ".join(failed)
                                 + f"\n  report in {folder / 'report.md'}")
    return summary


# the second simulation reads a middle node of this topology's tables
SECOND_TOPOLOGY = "three"


def fit_tables(folder, kit_name, cell):
    return Path(folder) / "tables" / kit_name / cell


def fit_folder(build, kit_name, cell):
    """Every table of the fit is kept here whole. The unseen-point check publishes the tables that
    pass into build/tables/KIT/CELL/."""
    return BuildLayout(build).fit_tables(kit_name, cell)


def summary_text(path):
    """The parsed summary, refused when missing, garbled or naming no fit."""
    try:
        data = json.loads(path.read_text())
    except FileNotFoundError:
        raise SurrogateError(f"{path} is missing; run the surrogate and the unseen-point check first") from None
    except (OSError, UnicodeDecodeError, ValueError) as error:
        raise SurrogateError(f"{path} cannot be read: {error}") from None
    fit = data.get("fit") if isinstance(data, dict) else None
    if not isinstance(fit, str) or not fit:
        raise SurrogateError(f"{path} names no fit; run the surrogate again")
    return data


def current_fit(build):
    """Every published table must carry this id."""
    return summary_text(summary_path(build))["fit"]


def _real(value):
    return isinstance(value, (int, float)) and not isinstance(value, bool) and math.isfinite(value)


def _count(value):
    return isinstance(value, int) and not isinstance(value, bool) and value >= 0


def summary_problem(data):
    """The first thing in a summary that the format does not allow, or None."""
    if data.get("format") != SUMMARY_FORMAT or isinstance(data.get("format"), bool):
        return f"its format is {data.get('format')!r}, not {SUMMARY_FORMAT}"
    cells = data.get("cells")
    if not isinstance(cells, dict) or not cells:
        return "it lists no cells"
    for cell, entry in cells.items():
        if not isinstance(entry, dict) or not isinstance(entry.get("kit"), str):
            return f"{cell} names no kit"
        found = entry.get("topologies")
        if not isinstance(found, dict) or set(found) != set(TOPOLOGIES):
            return f"{cell} does not hold the topologies {', '.join(TOPOLOGIES)}"
        for topology, item in found.items():
            where = f"{cell} {topology}"
            if not isinstance(item, dict):
                return f"{where} is not a map"
            if not _count(item.get("simulations")) or not _real(item.get("ratio")):
                return f"{where} gives no count of simulations or final ratio"
            if item.get("inputs") not in INPUTS:
                return f"{where} names the inputs {item.get('inputs')!r}, not one of {', '.join(INPUTS)}"
            errors = item.get("leave_one_out")
            if not isinstance(errors, dict) or set(errors) != set(INPUTS) or not all(map(_real, errors.values())):
                return f"{where} gives no leave-one-out error of each inputs"
            points = item.get("points")
            if (not isinstance(points, list) or len(points) != item["simulations"]
                    or not all(isinstance(point, list) and len(point) == 2 and all(map(_real, point))
                               for point in points)):
                return f"{where} lists no point of each simulation"
            ratios = item.get("node_ratios")
            if not isinstance(ratios, dict) or set(ratios) != set(production.OUTPUTS) \
                    or not all(map(_real, ratios.values())):
                return f"{where} gives no node ratio of each output"
    return None


def read_summary(build):
    """The summary of the present fit, refused when missing, garbled or of another format."""
    path = summary_path(build)
    data = summary_text(path)
    problem = summary_problem(data)
    if problem:
        raise SurrogateError(f"{path} cannot be read: {problem}; run the surrogate again")
    return data


def published_file(build, kit_name, cell, topology, quantity, fit=None):
    """A file that another fit made is refused."""
    path = tables.table_folder(build, kit_name, cell) / tables.file_name(topology, quantity)
    table_file = tables.read_table_file(path)
    fit = fit or current_fit(build)
    if table_file.fit != fit:
        raise SurrogateError(f"{path} belongs to fit {table_file.fit}, but {summary_path(build)} holds fit {fit}; "
                             f"run python -m quietline verify to publish the tables of the present fit")
    return table_file


def read_values(build, kit_name, cell, topology, folder=None):
    """Tables in seconds and volts, from the fit's own files in folder or by default from the
    published files of the present fit. A table left out is not returned."""
    fit = None if folder else current_fit(build)
    found = {}
    for quantity, scale in QUANTITY_UNITS.items():
        if folder:
            table_file = tables.read_table_file(Path(folder) / tables.file_name(topology, quantity))
        else:
            table_file = published_file(build, kit_name, cell, topology, quantity, fit)
        for name in table_file.tables:
            table = table_file.table(name)
            found[f"{quantity}.{name}"] = tables.CrosstalkTable(f"{quantity}.{name}", table.etas, table.lengths_um,
                                                       table.values * scale)
    return found


def confusions(name, simulated):
    """What a wrong table could hold in place of an output. Those within two bounds of the output's
    own value cannot be told from it by a table that is off by its bound, and are left out."""
    own = simulated[name]
    quantity, *rest = name.split(".")
    others = []
    if quantity == "glitch":
        others.append(f"glitch.{'high' if rest[0] == 'low' else 'low'}")
    else:
        mode, edge, *part = rest
        others += [".".join([quantity, other, edge, *part]) for other in production.TABLE_MODES if other != mode]
        others.append(".".join([quantity, mode, modes.opposite(edge), *part]))
    found = [(f"twice {name}", 2 * own), (f"half {name}", own / 2)] + [(other, simulated[other]) for other in others]
    return [(label, value) for label, value in found if abs(value - own) > 2 * bound(name, own)]


def uncertain(ratio):
    return ratio > UNCERTAIN_RATIO


def certain_outputs(summary, cell, topology):
    """The outputs whose tables are certain at every node of the topology, from the fit's own node
    ratios. The held-out points take no part."""
    ratios = summary["cells"][cell].get("topologies", {}).get(topology, {}).get("node_ratios")
    if not isinstance(ratios, dict) or set(ratios) != set(production.OUTPUTS):
        raise SurrogateError(f"{cell} {topology} gives no node ratio of each output for the second simulation")
    found = [name for name in production.OUTPUTS if not uncertain(ratios[name])]
    if not found:
        raise SurrogateError(f"every table of {cell} {topology} is uncertain, so the second simulation has no output "
                             "to judge")
    return found


def second_misses(read, simulated, judged=production.OUTPUTS):
    """An output misses when its table value lies no nearer to its own simulation than to one of
    its confusions."""
    misses = []
    for name in judged:
        if name not in simulated or name not in read:
            raise SurrogateError(f"the second simulation or the tables give no {name}")
        table_value, value = read[name], simulated[name]
        for label, other in confusions(name, simulated):
            if not abs(table_value - value) < abs(table_value - other):
                misses.append((name, table_value, value, label, other))
                break
    return misses


def second_simulations(pool, build, summary, folder, topology=SECOND_TOPOLOGY):
    """One deck a cell at a middle node of its tables, every cell's through the pool at once. The
    point is a node, so the table value there is the fit's own and not an interpolation. Only the
    certain tables are judged, since the unseen-point check leaves the uncertain ones out of what is
    published. Returns {cell: ((eta, length_um), read, simulated, judged, misses)}."""
    requests, places = [], []
    for cell, entry in summary["cells"].items():
        found = read_values(build, entry["kit"], cell, topology, fit_tables(folder, entry["kit"], cell))
        some = next(iter(found.values()))
        where = (float(some.etas[len(some.etas) // 2]), float(some.lengths_um[len(some.lengths_um) // 2]))
        requests.append(production.DeckRequest(entry["kit"], cell, topology, [where], label="second"))
        places.append((cell, where, found))
    built = production.build_decks(pool, requests, build)
    results = pool.run([deck for deck, _ in built])
    compared = {}
    for (cell, where, found), (_, plan), values in zip(places, built, results):
        simulated = production.outputs(production.deck_figures(values, plan)[0])
        read = {name: table.lookup(*where) for name, table in found.items()}
        judged = certain_outputs(summary, cell, topology)
        compared[cell] = (where, read, simulated, judged, second_misses(read, simulated, judged))
    return compared


def named_point(box):
    """Rounded to three figures, so that the report names a readable point."""
    eta, length_um = box.from_unit((0.5, 0.5))
    return float(f"{eta:.3g}"), float(f"{length_um:.3g}")


def printed(mode):
    return mode.replace("_", "-")


def report(summary, folder, seconds, run_name):
    lines = [
        "# Crosstalk tables of the surrogate",
        "",
        f"Written by `python -m quietline` (quietline/crosstalk/surrogate.py) in the run {run_name}.",
        "",
        "Each cell and topology is sampled with production decks of ten event windows a point, four scrambled "
        f"Sobol points first (seed {SEED}) and then up to eight a topology a round, each chosen where the Gaussian "
        "process of simulation less prior has the largest standard deviation against its bound (5 % or 2 ps, "
        f"20 mV). Sampling stops when that ratio is below {STOP_RATIO} on the whole candidate grid or at "
        f"{SIMULATION_LIMIT} simulations a cell. The ratio is taken over all thirty-four outputs, and the output "
        "that sets it is named. Every pair and kit runs its rounds through the pool together. Tables hold prior "
        "plus correction on nodes spaced evenly in log, and the interpolation share is the largest miss of "
        "bilinear interpolation against the fit at the midpoints of the nodes, as a share of the bound.",
        "",
        f"The surrogate step took {seconds:.0f} s of wall time up to its written tables.",
        "",
        "## Sampling",
        "",
        "| pair | kit | topology | simulations | rounds | final ratio | output at the worst ratio | inputs | nodes | "
        "interpolation share |",
        "|---|---|---|---|---|---|---|---|---|---|",
    ]
    # sampling table
    for cell, entry in summary["cells"].items():
        for topology, item in entry["topologies"].items():
            lines.append(f"| {entry['pair']} | {entry['kit']} | {topology} | {item['simulations']} | "
                         f"{item['rounds']} | {item['ratio']:.2f} | {item['worst_output']} | "
                         f"{INPUT_NAMES[item['inputs']]} | "
                         f"{item['nodes'][0]} by {item['nodes'][1]} | {item['interpolation_share']:.2f} |")

    # inputs of the regression
    lines += ["", "## Inputs of the regression", "",
              "Each cell and topology fits its Gaussian processes on log eta and either log L or the log of the "
              "Elmore delay of line and driver, the far end's m0 with the coupling grounded averaged over both "
              "edges' drivers. Both are fitted to the topology's own samples after every round, and the one whose "
              "leave-one-out residuals, with the kernel kept, have the smaller root mean square over all outputs "
              "is kept. The errors are in bounds at the prior, from the last round.", "",
              f"| pair | kit | topology | {INPUT_NAMES['length']} | {INPUT_NAMES['elmore']} | inputs chosen |",
              "|---|---|---|---|---|---|"]
    for cell, entry in summary["cells"].items():
        for topology, item in entry["topologies"].items():
            errors = item["leave_one_out"]
            lines.append(f"| {entry['pair']} | {entry['kit']} | {topology} | {errors['length']:.2f} | "
                         f"{errors['elmore']:.2f} | {INPUT_NAMES[item['inputs']]} |")

    # drive of each edge
    lines += ["", "## Drive", "",
              "Every line is driven through the pin and side state of the slowest arc of its edge, as the tables "
              "name them. The prior takes its driver resistance from the kept reduced driver of the edge, read at "
              "each line's effective capacitance with its coupling grounded, or from the load slope of the "
              "project's delay table where the playback left the reduced driver out. Its near-end and far-end "
              "arrivals are the single-pole delays of the driven line's moments at both ends.", "",
              "| kit | cell | edge | pin | side state | prior's driver |", "|---|---|---|---|---|---|"]
    for cell, entry in summary["cells"].items():
        for edge, arc in entry["arcs"].items():
            side = ", ".join(f"{pin}={level}" for pin, level in arc["side"].items()) or "none"
            lines.append(f"| {entry['kit']} | {cell} | {edge} | {arc['pin']} | {side} | {entry['prior'][edge]} |")

    # values at named points
    lines += ["", "## Values at named points", "",
              "Far-end arrivals of a rising victim in ps, and the glitch peak on a low victim in mV, read from the "
              "written tables at the middle of each topology's box.", "",
              "| kit | cell | topology | eta | length um | in-phase | quiet-start | quiet-end | out-phase | glitch |",
              "|---|---|---|---|---|---|---|---|---|---|"]
    for cell, entry in summary["cells"].items():
        for topology, item in entry["topologies"].items():
            eta, length_um = item["named_point"]
            read = read_values(None, entry["kit"], cell, topology, fit_tables(folder, entry["kit"], cell))
            arrivals = [read[f"arrival.{mode}.rise.far"].lookup(eta, length_um) * 1e12
                        for mode in production.TABLE_MODES]
            glitch = read["glitch.low"].lookup(eta, length_um) * 1e3
            lines.append(f"| {entry['kit']} | {cell} | {topology} | {eta:g} | {length_um:g} | "
                         + " | ".join(f"{value:.1f}" for value in arrivals) + f" | {glitch:.1f} |")

    # windows flagged as not monotone
    windows = [(mode, edge) for mode in production.TABLE_MODES for edge in production.EDGES]
    lines += ["", "## Windows that are not monotone", "",
              "The share of samples whose window crosses 20 %, 50 % or 80 % more than once at the victim's near or "
              "far end. The arrival tables at all three ends and the slew table of a mode and edge come from the "
              "same window, so each share counts for those four tables.", "",
              "| pair | kit | topology | " + " | ".join(f"{printed(mode)} {edge}" for mode, edge in windows) + " |",
              "|---|---|---|" + "---|" * len(windows)]
    for cell, entry in summary["cells"].items():
        for topology, item in entry["topologies"].items():
            shares = [item["non_monotone"][window_name(mode, edge)] / max(item["simulations"], 1)
                      for mode, edge in windows]
            lines.append(f"| {entry['pair']} | {entry['kit']} | {topology} | "
                         + " | ".join(f"{100 * share:.0f} %" for share in shares) + " |")

    # coupled near-end skew
    lines += ["", "## Coupled near-end skew", "",
              "The victim's last near-end 50 % crossing less the aggressors' in the coupled windows, in ps, from the "
              "least to the greatest over both edges and every sample. It is recorded, not gated.", "",
              "| pair | kit | topology | in-phase | out-phase |", "|---|---|---|---|---|"]
    for cell, entry in summary["cells"].items():
        for topology, item in entry["topologies"].items():
            ranges = [item["skew"][mode] for mode in (modes.IN_PHASE, modes.OUT_PHASE)]
            lines.append(f"| {entry['pair']} | {entry['kit']} | {topology} | "
                         + " | ".join("none" if found is None else f"{found[0] * 1e12:.1f} to {found[1] * 1e12:.1f}"
                                      for found in ranges) + " |")

    # order of the modes
    breaks = [(cell, entry["kit"], topology, entry_break) for cell, entry in summary["cells"].items()
              for topology, item in entry["topologies"].items() for entry_break in item["order_breaks"]]
    samples = sum(item["simulations"] for entry in summary["cells"].values()
                  for item in entry["topologies"].values())
    lines += ["", "## Order of the modes", "",
              f"In-phase, quiet, out-phase is checked on the raw far-end arrivals of every sample at both quiet "
              f"levels. {len(breaks)} of the {2 * 2 * samples} checks of the {samples} samples break it."]
    if breaks:
        lines += ["", "| kit | cell | topology | eta | length um | edge | quiet level | in-phase ps | quiet ps | "
                      "out-phase ps |", "|---|---|---|---|---|---|---|---|---|---|"]
        for cell, kit_name, topology, entry in breaks:
            lines.append(f"| {kit_name} | {cell} | {topology} | {entry['eta']:.3g} | {entry['length_um']:.4g} | "
                         f"{entry['edge']} | {printed(entry['quiet'])} | {entry['in_phase'] * 1e12:.1f} | "
                         f"{entry['quiet_delay'] * 1e12:.1f} | {entry['out_phase'] * 1e12:.1f} |")

    # second simulation
    second = summary.get("second", {})
    if second:
        lines += ["", "## Second simulation", "",
                  f"One production deck at a middle node of each cell's {SECOND_TOPOLOGY}-line tables, compared with "
                  "the values read from the written files. An output fails when its table value lies no nearer to "
                  "its own simulation than to twice or half of it, to the same output of another mode or edge, or "
                  "to the other glitch, leaving out those within two bounds of it. Outputs whose table is uncertain "
                  "at a node of the fit are not judged here, because the unseen-point check leaves those tables "
                  "out. The accuracy itself is the unseen-point check's to judge, and the table gives the largest "
                  "error of the judged outputs as a share of the bound.", "",
                  "| kit | cell | eta | length um | outputs judged | within the bound | largest share | output | "
                  "table | simulation | misses |",
                  "|---|---|---|---|---|---|---|---|---|---|---|"]
        for cell, item in second.items():
            unit = 1e3 if item["output"].startswith("glitch") else 1e12
            label = "mV" if unit == 1e3 else "ps"
            lines.append(f"| {item['kit']} | {cell} | {item['eta']:.3g} | {item['length_um']:.4g} | "
                         f"{item['judged']} of {len(production.OUTPUTS)} | {item['within_bound']} | "
                         f"{item['share']:.2f} | "
                         f"{item['output']} | {item['table'] * unit:.1f} {label} | "
                         f"{item['simulation'] * unit:.1f} {label} | {item['misses']} |")
    return "\n".join(lines) + "\n"
