#!/usr/bin/env python3
"""Characterization of one cell on its extracted netlist, on VACASK (the library's) or ngspice, for the
Liberty view.

  characterize.py arcs CELLDIR
      prints one arc per line, 'PIN_STATE': every input with every state of the other inputs in which
      it flips the output (STATE gives every input's bit in pin order; the pin's own bit is 0).
  characterize.py arc CELLDIR NETLIST CORNER PIN_STATE OUT.json [--mode MODE] [--points SLEW,LOAD ...]
      the arc's NLDM tables over the kit's 7x7 index (or at the given points, ns and pF): cell_rise,
      cell_fall, rise_transition, fall_transition and the internal energy of the output's rise and
      fall. All cells are negative-unate: the input rising makes the output fall. MODE: see MODES.
  characterize.py cell CELLDIR NETLIST CORNER OUT.json ARC.json...
      input capacitance per pin (rise and fall, with their range), leakage per input state, the input's
      shape, and the arcs' tables: the cell's whole measurement for one corner (on VACASK).

Every quantity is measured as the kit's Liberty measures it (README, calibrated by calibrate.py): the
input driven with the pre-driver shape that tech/sg13g2/char.json names; internal energy per output edge
(E_VDD + E_VSS) / 2 less half of what the load took; pin capacitance from the input's charge between its
slew thresholds; leakage of every source. The index, the thresholds (delay 50 %, slew 20-80 %) and the
load index of each drive are read from the kit's Liberty (sg13g2_inv_<drive> gives the load index of drive
<drive>); the corner's supply and temperature from tech/sg13g2/corners/<corner>.spice. One simulator
process measures a whole arc: a 2x2 probe of the table's corners first (wide windows), then every point
with its windows and time steps planned from the probe's interpolated delays and output edges. ngspice
bounds no step by the kit's OSDI transistors' charges, so the bench bounds the step itself (100 steps
over a whole window left the slowest input's delays 6 % off): in modes 'vacask' and 'edge' finely only
around the output's edges (and, on VACASK, over the input's ramps), by the step governor
(scripts/spice/fsg_stepgov.va); in modes 'uniform' and 'fine' by one largest step over the whole point. A
point is kept only when its edges were stepped finely enough (and, when governed, lay inside their
windows); otherwise it is run again planned from that measurement. `make char-bench` holds the VACASK
mode to the fine reference.
"""
import json
import math
import os
import re
import resource
import shutil
import sys
from pathlib import Path
from typing import NamedTuple

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "lib"))
import liberty  # noqa: E402
import vacask  # noqa: E402
from spice import ROOT, deck_setup, num, run_ngspice  # noqa: E402

KIT_LIB = Path(os.environ.get("PDK_ROOT", "")) / "ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib"
STEPS_PER_EDGE = 12  # largest time step = output's 0-100 % edge / this
PROBE_WINDOW = 20e-9
# Input capacitance: each input edge in CAP_STEPS steps (within 0.2 % of a run at a tenth of that step),
# CAP_SETTLE after each edge for the cell to settle.
CAP_STEPS = 30
CAP_SETTLE = 2e-9
# Modes: 'vacask' (the library's: fine steps around the output's edges, on VACASK), 'edge' (the method
# before it, on ngspice, whose cost `make char-bench` compares), 'uniform' (one largest step over a whole
# point, on ngspice: the method before the step governor) and 'fine' (uniform at 1/FINE_FACTOR of its
# step: the accuracy reference).
MODES = ("vacask", "edge", "uniform", "fine")
FINE_FACTOR = 4
# The step governor (modes 'vacask' and 'edge'), compiled by `make` from scripts/spice/fsg_stepgov.va.
GOVERNOR = ROOT / "build/osdi/fsg_stepgov.osdi"
COARSE_PER_EDGE = 3  # largest step away from the output's edges = the faster edge / this
# Fine steps from EARLY output edges (0-100 %) before the edge's estimated 50 % crossing to LATE after it:
# over the benchmark's 12,348 edges, the measured edge began at most 0.66 edges before that estimate and
# ended at most 1.33 after it.
WINDOW_EARLY, WINDOW_LATE = 0.8, 1.4


class Plan(NamedTuple):
    """How a mode plans an arc's points.
    probe_steps: the probe's uniform steps over its two windows of PROBE_WINDOW (its windows, and so how
      long the cell rests before each edge, are every mode's);
    first_margin: the first try steps at 1/(the steps an edge needs * this) of the estimated edge (a
      point that proves too coarse is run again, planned from its measurement);
    delay_steps_sq: a delay that is small against its output's edge (a slow input against a light load)
      needs finer steps: the 50 % crossing moves by about 0.3 E (h/E)^2 with the step h over an edge E,
      so that an edge takes at least sqrt(delay_steps_sq * E / delay) steps (120: 1/4 % of the delay at
      that step; 60: 1/2 %). Governed modes only."""
    probe_steps: int
    first_margin: float
    delay_steps_sq: float


# The edge mode keeps the plan of the method before VACASK (the baseline of `make char-bench`). The VACASK
# mode's plan was chosen on that benchmark's 126 arcs by the Newton iterations it took (which, unlike CPU
# seconds, do not move with the machine's load) with the same largest differences from the reference: with
# a first margin of 1.5 instead of 2 (and VACASK_OPTIONS' residual check off) they fell by 13 %, then with
# the delay rule at 60 and 200 probe steps by another 14.5 % (24 steps an input ramp, 9 % fewer again, put
# a transition at 1.00 %).
PLANS = {"vacask": Plan(200, 1.5, 60), "edge": Plan(400, 2.0, 120), "uniform": Plan(400, 1.5, 0),
         "fine": Plan(400, 1.5, 0)}


def fail(msg):
    sys.exit(f"char: {msg}")


def kit_index(drive: int):
    """Slew index (ns), load index of this drive (pF) and thresholds from the kit's Liberty."""
    text = KIT_LIB.read_text()
    template = re.search(r"lu_table_template \(TIMING_DELAY_7x7ds1\) \{(.*?)\}", text, re.S).group(1)
    slews = [float(x) for x in re.search(r'index_1 \("([^"]*)"\)', template).group(1).split(",")]
    cell = re.search(rf"cell \(sg13g2_inv_{drive}\) \{{(.*?)cell \(", text, re.S)
    if not cell:
        fail(f"CHR-0001: the kit has no sg13g2_inv_{drive} to take the load index of drive {drive} from")
    loads = [float(x) for x in re.search(r'index_2 \("([^"]*)"\)', cell.group(1)).group(1).split(",")]
    thresholds = {f"{k}_{edge}": float(re.search(rf"^\s*{k}_{edge} : ([0-9.]+);", text, re.M).group(1)) / 100
                  for k in ("input_threshold_pct", "output_threshold_pct", "slew_lower_threshold_pct",
                            "slew_upper_threshold_pct") for edge in ("rise", "fall")}
    return slews, loads, thresholds


def read_cell(cell_dir: Path):
    name = cell_dir.name
    lines = (cell_dir / f"{name}.truth").read_text().splitlines()
    inputs = lines[0].lstrip("# ").split(" -> ")[0].split()
    truth = dict(line.split() for line in lines[1:])
    drive = int(name.rsplit("_", 1)[1])
    return name, inputs, truth, drive


def sensitizing(inputs, truth):
    n = len(inputs)
    for i, pin in enumerate(inputs):
        for k in range(1 << n):
            if k >> i & 1:
                continue
            low = "".join(str(k >> j & 1) for j in range(n))
            high = low[:i] + "1" + low[i + 1:]
            if truth[low] != truth[high]:
                if truth[low] != "1":
                    fail(f"CHR-0002: {pin} is not negative-unate in state {low}")
                yield pin, low


class Measured(NamedTuple):
    """One point as a bench measures it (s, C, V): the delays and transitions of the output's fall and
    rise; the charges from VDD and into VSS over the input's rising and falling half; the input source's
    charge between the input's slew thresholds on its rise and its fall; the output's 50 % crossings, and
    the swing the output made over each half."""
    cell_fall: float
    fall_transition: float
    cell_rise: float
    rise_transition: float
    q_vdd_fall: float
    q_vdd_rise: float
    q_vss_fall: float
    q_vss_rise: float
    q_in_rise: float
    q_in_fall: float
    t_fall: float
    t_rise: float
    fall_swing: float
    rise_swing: float


def sample_arc(inputs, truth):
    """The arc the checks and the benchmark re-simulate: the input with the most sensitizing states, in
    its last state (so that its `when` must select the right tables)."""
    arcs = list(sensitizing(inputs, truth))
    counts = {p: sum(1 for q, _ in arcs if q == p) for p in inputs}
    pin = max(inputs, key=lambda p: (counts[p], -inputs.index(p)))
    return pin, [s for q, s in arcs if q == pin][-1]


class Stimulus:
    """The input's edge: a shape given as voltage fractions (0 to 1) and their times, scaled so that the
    edge takes SLEW between the slew thresholds. A falling edge is the rising one mirrored."""

    def __init__(self, name, fractions, times, thresholds):
        self.name = name
        lo, hi = thresholds["slew_lower_threshold_pct_rise"], thresholds["slew_upper_threshold_pct_rise"]
        t_lo, t_hi = (float(np.interp(v, fractions, times)) for v in (lo, hi))
        self.fractions = list(fractions)
        self.times = [(t - times[0]) / (t_hi - t_lo) for t in times]  # in units of the slew, from 0
        self.lower = (t_lo - times[0]) / (t_hi - t_lo)
        self.mid_fraction = thresholds["input_threshold_pct_rise"]

    def threshold_times(self, slew):
        """The times, from the edge's start, at which an edge of SLEW crosses its slew thresholds (the
        lower and the upper on a rise, the upper and the lower on a fall)."""
        return slew * self.lower, slew * (self.lower + 1)

    def duration(self, slew):
        """The 0-100 % time of an edge of SLEW."""
        return slew * self.times[-1]

    def mid(self, slew):
        """The time from the edge's start to its crossing of the input threshold."""
        return slew * float(np.interp(self.mid_fraction, self.fractions, self.times))

    def edge(self, t0, slew, vdd, rising=True):
        """PWL points (time, volts) of an edge of SLEW starting at T0."""
        return [(t0 + slew * t, vdd * (v if rising else 1 - v)) for v, t in zip(self.fractions, self.times)]


def stimulus(thresholds):
    """The input's shape: the normalized driver waveform that tech/sg13g2/char.json names (voltage
    fractions and their times, proportional to the slew over its index, so one row gives the shape),
    fitted to THRESHOLDS."""
    spec = json.loads((ROOT / "tech/sg13g2/char.json").read_text())["driver_waveform"]
    source = Path(os.path.expandvars(spec["liberty"]))
    if not source.exists():
        fail(f"CHR-0013: no Liberty {source} to read the driver waveform {spec['name']} from")
    # Only the named group is parsed (it holds no group of its own): the whole file took 0.5 s of CPU, in
    # every process that measures.
    found = re.search(r"normalized_driver_waveform\s*\([^)]*\)\s*\{[^{}]*driver_waveform_name\s*:\s*\""
                      + re.escape(spec["name"]) + r"\"\s*;[^{}]*\}", source.read_text())
    if not found:
        fail(f"CHR-0013: {source} has no normalized_driver_waveform {spec['name']}")
    group = liberty.parse(found.group(0))
    return Stimulus(spec["name"], group.index(2), group.table()[0], thresholds)


class Bench:
    """An ngspice deck around one cell: the stimulus's edges on the arc's input, the side inputs held by
    sources of their own, VSS through a source of its own (its current is half of the internal energy),
    a load. With GOVERNOR, the step governor (scripts/spice/fsg_stepgov.va) is in the deck, and only the
    vectors the measurements read are kept."""

    def __init__(self, name, netlist, corner, work, inputs, pin, state, stimulus, governor=False):
        self.vdd, ports, self.node = deck_setup(name, netlist, corner, work, [GOVERNOR] if governor else [])
        self.node["VSS"] = "vss"
        self.work, self.pin, self.inputs, self.stimulus = work, pin, inputs, stimulus
        self.deck = [f"* {name} at {corner}: arc {pin} in state {state}", ".include corner.spice",
                     ".include cell.spice", ".option klu", f"VDD vdd 0 {self.vdd}", "VSS vss 0 0",
                     f"VIN {self.node[pin]} 0 PWL(0 0 1 0)", f"CLOAD {self.node['Y']} 0 1f"]
        if governor:
            self.deck += [".model stepgov fsg_stepgov", f"Ngov {self.node['Y']} stepgov",
                          f".save v({self.node[pin]}) v({self.node['Y']}) i(VDD) i(VIN) i(VSS)"]
        for i, p in enumerate(inputs):
            if p != pin:
                self.deck.append(f"V{p} {self.node[p]} 0 {self.vdd if state[i] == '1' else 0}")
        self.deck.append(f"XDUT {' '.join(self.node[p] for p in ports)} {name}")
        self.control = []
        self.times = {}  # tag: the input's two edges, the end of its last point and its slew (t1, t2, stop, slew)

    def side(self, state):
        """Holds the side inputs in STATE from the next point on."""
        self.control += [f"alter V{p} dc = {self.vdd if state[i] == '1' else 0}"
                         for i, p in enumerate(self.inputs) if p != self.pin]

    def point(self, tag, slew, load, window, step, thresholds, govern=None, t1=10e-12):
        """Input rises at T1 and falls at t2, each edge followed by WINDOW; the 20-80 % slew is SLEW;
        STEP is the largest time step. GOVERN, if given, sets the step governor's parameters for this
        point (a function of t1 and t2 giving a dict). The falling edge follows the rising one rather
        than a DC state of its own: on the kit's nor4_1, rise delays from a DC start came out 1.2 %
        (median) from the kit's, after the rising edge 0.4 %."""
        vdd, y, a = self.vdd, f"v({self.node['Y']})", f"v({self.node[self.pin]})"
        stim = self.stimulus
        ramp = stim.duration(slew)
        t2 = t1 + ramp + window
        stop = t2 + ramp + window
        pwl = ([(0, 0)] if t1 > 0 else []) + stim.edge(t1, slew, vdd) + stim.edge(t2, slew, vdd, rising=False)
        mid, lo, hi = (vdd * thresholds["input_threshold_pct_rise"], vdd * thresholds["slew_lower_threshold_pct_rise"],
                       vdd * thresholds["slew_upper_threshold_pct_rise"])
        self.times[tag] = (t1, t2, stop, slew)
        if govern:
            self.control += [f"altermod stepgov {k} = {num(v)}" for k, v in sorted(govern(t1, t2).items())]
        self.control += [
            f"alter CLOAD = {num(load)}",
            f"alter @VIN[pwl] = [ {' '.join(f'{num(t)} {num(v)}' for t, v in pwl)} ]",
            f"tran {num(step)} {num(stop)} 0 {num(step)}",
            f"meas tran cf trig {a} val={mid} rise=1 targ {y} val={mid} fall=1",
            f"meas tran tf trig {y} val={hi} fall=1 targ {y} val={lo} fall=1",
            f"meas tran cr trig {a} val={mid} fall=1 targ {y} val={mid} rise=1",
            f"meas tran tr trig {y} val={lo} rise=1 targ {y} val={hi} rise=1",
            f"meas tran yf when {y}={mid} fall=1",
            f"meas tran yr when {y}={mid} rise=1",
            f"wrdata {tag}.wave i(VDD) i(VIN) i(VSS) {y}",
            f'echo "PT {tag} $&cf $&tf $&cr $&tr $&yf $&yr"',
            "destroy all"]

    def run(self, name, outputs=True):
        """Runs the points added since the last run: a Measured per point (without OUTPUTS, a point whose
        output edges were not measured counts as well: the input capacitance needs none). The charges are
        the trapezoidal sums over ngspice's own time points: its `meas integ` follows the alternation of
        the currents through the extracted network's stiff nodes, by up to a fifth of a small fall energy."""
        # CHAR_PROFILE: ngspice's own account of the run at its end (scripts/char/profile.py).
        account = ["rusage all"] if os.environ.get("CHAR_PROFILE") else []
        deck = self.deck + [".control", "set wr_singlescale"] + self.control + account + [".endc", ".end", ""]
        text = run_ngspice(self.work, deck, name)
        self.control = []
        found = {}
        for line in text.splitlines():
            f = line.split()
            if f[:1] == ["PT"] and len(f) >= 2:
                try:
                    values = [float(x) for x in f[2:]]
                except ValueError:
                    values = []
                if len(values) != 6:  # a measurement that failed (window too short) prints no number
                    if outputs:
                        continue
                    values = [math.nan] * 6
                cf, tf, cr, tr, yf, yr = values
                t1, t2, stop, slew = self.times[f[1]]
                wave = np.loadtxt(self.work / f"{f[1]}.wave", ndmin=2)
                lo, hi = self.stimulus.threshold_times(slew)
                qvf, _, qsf = charges(wave, t1, t2)
                qvr, _, qsr = charges(wave, t2, stop)
                qinr = charges(wave, t1 + lo, t1 + hi)[1]
                qinf = charges(wave, t2 + lo, t2 + hi)[1]
                fall = output_at(wave, t2) - output_at(wave, t1)
                rise = output_at(wave, stop) - output_at(wave, t2)
                found[f[1]] = Measured(cf, tf, cr, tr, qvf, qvr, qsf, qsr, qinr, qinf, yf, yr, fall, rise)
        return found


def charges(wave, start: float, end: float):
    """The charges of the current columns of WAVE (rows of time, i(VDD), i(VIN), i(VSS), the output) from
    START to END, by the trapezoidal rule over the time points, each end interpolated."""
    t = wave[:, 0]
    inside = (t > start) & (t < end)
    times = np.concatenate(([start], t[inside], [end]))
    return [float(np.trapezoid(np.concatenate(([np.interp(start, t, wave[:, k])], wave[inside, k],
                                                [np.interp(end, t, wave[:, k])])), times)) for k in (1, 2, 3)]


def output_at(wave, t: float):
    """The output's voltage at the time point T of WAVE."""
    return float(wave[np.argmin(np.abs(wave[:, 0] - t)), 4])


def crossing(t, v, level: float, rising: bool):
    """The first time V crosses LEVEL upwards (RISING) or downwards, interpolated linearly between the
    two time points around it, as ngspice's `meas` takes it; None when it never does."""
    above = v >= level if rising else v <= level
    hits = np.flatnonzero(~above[:-1] & above[1:])
    if not len(hits):
        return None
    k = hits[0]
    return float(t[k] + (level - v[k]) * (t[k + 1] - t[k]) / (v[k + 1] - v[k]))


# The charge integrators of the VACASK bench: node, the source whose current it integrates, its capacitance
# (F: so that a charge of the bench's size is a voltage of about a volt); in the order of charges()'s columns.
INTEGRATORS = (("qvdd", "vdd", 1e-12), ("qin", "vin", 1e-15), ("qvss", "vss", 1e-12))
# Each integrator's resistance to ground, which gives its node an operating point: it takes V/R, a
# current that the charge adds back (about 1e-5 of a bench's charge, over its longest window).
INTEGRATOR_OHMS = 1e9
# VACASK's own step control off (its truncation ratio out of reach), so that the step governor alone sets
# the steps, as it does on ngspice: with it on, fsg_a211oi_1's arc B1 0100 at tt took 2.2 times the
# Newton iterations (67,365 against 31,201) for no accuracy that the benchmark's bounds need. Its bypass
# of converged devices off: on, the run of its 49 points took 17 % more (31,307 against 26,811), and
# other arcs' steps became too small. Its check of each equation's residual off, as ngspice makes none
# (ngspice converges on the unknowns alone): with it, Newton took more iterations for no difference
# that the benchmark's bounds see.
VACASK_OPTIONS = "nr_bypass=0 tran_lteratio=1e6 nr_residualcheck=0"


class VacaskBench:
    """The same bench as Bench, run by VACASK (scripts/lib/vacask.py): one process per run, one transient
    analysis per point, the step governor as its OSDI device, and the measurements that ngspice's `meas`
    makes taken from each analysis's results here (crossings interpolated linearly between time points,
    as ngspice does)."""

    def __init__(self, name, netlist, corner, work, inputs, pin, state, stimulus, governor=False):
        self.vdd, temp, ports, self.node = vacask.deck_setup(name, netlist, corner, work, [GOVERNOR] if governor else [])
        self.node["VSS"] = "vss"
        self.work, self.pin, self.inputs, self.stimulus = work, pin, inputs, stimulus
        self.deck = [f"{name} at {corner}: arc {pin} in state {state}", 'include "corner.inc"', 'include "cell.inc"',
                     f"vdd (vdd 0) vsource dc={self.vdd}", "vss (vss 0) vsource dc=0",
                     f"vin ({self.node[pin]} 0) vsource type=\"pwl\" wave=[0, 0, 1, 0] break=\"none\"",
                     f"cload ({self.node['Y']} 0) c c=1e-15"]
        # Each source's charge, integrated by VACASK itself: a copy of its current into a capacitor. The
        # trapezoidal sum over the time points (as the ngspice bench takes it) left the energies up to 17 %
        # off the reference: VACASK's steps after a breakpoint are not trapezoidal, so that sum does not
        # add up to the charges that its capacitors took; its own integration does.
        self.deck += ["model cccs cccs"] + [f'f{q} (0 {q}) cccs ctlinst="{src}"\nc{q} ({q} 0) c c={scale}\n'
                                            f"r{q} ({q} 0) r r={INTEGRATOR_OHMS}" for q, src, scale in INTEGRATORS]
        if governor:
            self.deck += ["model stepgov fsg_stepgov", f"ngov ({self.node['Y']}) stepgov"]
        for i, p in enumerate(inputs):
            if p != pin:
                self.deck.append(f"v{p.lower()} ({self.node[p]} 0) vsource dc={self.vdd if state[i] == '1' else 0}")
        self.deck.append(f"xdut ({' '.join(self.node[p] for p in ports)}) {name}")
        self.control = [f"options temp={temp} {VACASK_OPTIONS}",
                        f"save v({self.node['Y']}) " + " ".join(f"v({q})" for q, _, _ in INTEGRATORS)]
        self.times = {}  # tag: the input's two edges, the end of its last point and its slew (t1, t2, stop, slew)
        self.pending = {}  # tag: the thresholds of a point added since the last run
        self.start = None  # the stored operating point the next point starts from, once solved

    def side(self, state):
        self.control += [f'alter instance("v{p.lower()}") dc={self.vdd if state[i] == "1" else 0}'
                         for i, p in enumerate(self.inputs) if p != self.pin]
        self.start = None

    def point(self, tag, slew, load, window, step, thresholds, govern=None, t1=10e-12):
        """As Bench.point: the input rises at T1 and falls at t2, each edge followed by WINDOW; STEP is the
        largest time step, GOVERN the governor's parameters."""
        stim = self.stimulus
        ramp = stim.duration(slew)
        t2 = t1 + ramp + window
        stop = t2 + ramp + window
        pwl = ([(0, 0)] if t1 > 0 else []) + stim.edge(t1, slew, self.vdd) + stim.edge(t2, slew, self.vdd, rising=False)
        self.times[tag] = (t1, t2, stop, slew)
        # An analysis's name must be an identifier, which a point's tag (its slew and load) may not be.
        analysis = f"p{len(self.pending)}"
        self.pending[tag] = (analysis, thresholds)
        # Every point starts from the same operating point, solved once (the input low, the side inputs as
        # they are), not from one solved after the point before: a solution started from another point's
        # end differed in the fourth digit, so that a point measured alone did not give the value it had
        # in its table. Newton goes on for 8 iterations past the tolerances there: within them, the
        # solution still moved by 2e-5 V with what else the run held; 8 more left it the same to 1e-15.
        if self.start is None:
            self.start = f"dc{len(self.pending)}"
            self.control += ["options nr_conviter=8", f'analysis {self.start} op store="{self.start}" write=0',
                             "options nr_conviter=1"]
        if govern:
            self.control.append('alter model("stepgov") ' + " ".join(f"{k}={num(v)}" for k, v in sorted(govern(t1, t2).items())))
        self.control += [f'alter instance("cload") c={num(load)}',
                         f'alter instance("vin") wave=[{", ".join(f"{num(t)}, {num(v)}" for t, v in pwl)}]',
                         f"analysis {analysis} tran stop={num(stop)} step={num(step)} maxstep={num(step)} "
                         f'icmode="uic" ic="{self.start}"']

    def run(self, name, outputs=True):
        """Runs the points added since the last run: a Measured per point, as Bench.run."""
        # CHAR_PROFILE: VACASK's own account of the run at its end, as ngspice's in Bench.run.
        account = ["print stats"] if os.environ.get("CHAR_PROFILE") else []
        vacask.run_vacask(self.work, self.deck + ["", "control"] + self.control + account + ["endc"], name)
        self.control = self.control[:2]  # the temperature and what to save hold for every run
        self.start = None
        found = {}
        for tag, (analysis, th) in self.pending.items():
            t1, t2, stop, slew = self.times[tag]
            data = vacask.read_raw(self.work / f"{analysis}.raw")
            t, y = data["time"], data[self.node["Y"]]
            mid = self.vdd * th["input_threshold_pct_rise"]
            lo, hi = self.vdd * th["slew_lower_threshold_pct_rise"], self.vdd * th["slew_upper_threshold_pct_rise"]
            # The input's crossings are those of its definition: its corners are no time points here.
            a_r = t1 + slew * float(np.interp(th["input_threshold_pct_rise"], self.stimulus.fractions, self.stimulus.times))
            a_f = t2 + slew * float(np.interp(1 - th["input_threshold_pct_rise"], self.stimulus.fractions, self.stimulus.times))
            times = [a_r, crossing(t, y, mid, False), crossing(t, y, hi, False),
                     crossing(t, y, lo, False), a_f, crossing(t, y, mid, True),
                     crossing(t, y, lo, True), crossing(t, y, hi, True)]
            if any(x is None for x in times):
                if outputs:
                    continue
                cf = tf = cr = tr = yf = yr = math.nan
            else:
                a_rise, yf, y_hi_f, y_lo_f, a_fall, yr, y_lo_r, y_hi_r = times
                cf, tf, cr, tr = yf - a_rise, y_lo_f - y_hi_f, yr - a_fall, y_hi_r - y_lo_r
            # The integrators' voltages where charges() reads the sources' currents, the output after them.
            wave = np.column_stack([t] + [data[q] for q, _, _ in INTEGRATORS] + [y])

            def charge(start, end):
                """What each integrator took from START to END (in INTEGRATORS' order): its capacitor's
                charge, and what its resistance took (the trapezoidal sum of its smooth voltage over R)."""
                ends = [np.interp([start, end], t, wave[:, k]) for k in (1, 2, 3)]
                return [scale * (v1 - v0) + leak / INTEGRATOR_OHMS
                        for (_, _, scale), (v0, v1), leak in zip(INTEGRATORS, ends, charges(wave, start, end))]
            lo_t, hi_t = self.stimulus.threshold_times(slew)
            (qvf, _, qsf), (qvr, _, qsr) = charge(t1, t2), charge(t2, stop)
            qinr, qinf = charge(t1 + lo_t, t1 + hi_t)[1], charge(t2 + lo_t, t2 + hi_t)[1]
            fall = output_at(wave, t2) - output_at(wave, t1)
            rise = output_at(wave, stop) - output_at(wave, t2)
            found[tag] = Measured(cf, tf, cr, tr, qvf, qvr, qsf, qsr, qinr, qinf, yf, yr, fall, rise)
        self.pending = {}
        return found


def measure_arc(cell_dir, netlist, corner, pin, state, work, points=None, probe_points=False, mode="vacask"):
    """The arc's tables over the index; POINTS, if given, are (slew ns, load pF) pairs measured instead
    (keyed 'slew_load'), with the windows and steps the full table would give them, or, with
    PROBE_POINTS, probed at the points themselves (quicker for a point or two; not equal to the table's
    values in the last digits). MODE 'vacask' and 'edge' take fine steps only around the output's edges
    (the step governor), on VACASK and on ngspice; 'uniform' one largest step over each whole point, and
    'fine' the same at a quarter of its step (the accuracy reference of `make char-bench`)."""
    if mode not in MODES:
        fail(f"CHR-0009: unknown characterization mode {mode!r} (known: {', '.join(MODES)})")
    name, inputs, truth, drive = read_cell(cell_dir)
    slews, loads, th = kit_index(drive)
    if points is None:
        grid = [(f"{i}_{j}", slews[i], loads[j]) for i in range(len(slews)) for j in range(len(loads))]
    else:
        grid = [(f"{s}_{c}", s, c) for s, c in points]
    shutil.rmtree(work, ignore_errors=True)  # no run of an earlier measurement left beside this one's
    governed = mode in ("vacask", "edge")
    plan_of = PLANS[mode]
    steps = STEPS_PER_EDGE * (FINE_FACTOR if mode == "fine" else 1)
    stim = stimulus(th)
    bench = bench_class(mode)(name, netlist, corner, work, inputs, pin, state, stim, governor=governed)
    # Probe: the table's four corners with a wide window give each edge's delay and transition. Every
    # mode probes over the same windows: a point's windows follow from it, and an edge's delay depends on
    # how long the cell rested before it (a stack's inner nodes settle slowly), so the modes must rest
    # alike. Its steps are the mode's plan's.
    corners = {"lo_lo": (slews[0], loads[0]), "lo_hi": (slews[0], loads[-1]),
               "hi_lo": (slews[-1], loads[0]), "hi_hi": (slews[-1], loads[-1])}
    if probe_points:
        corners = {tag: (sl, ld) for tag, sl, ld in grid}
    # (In its own process, the governor keeps its defaults, which bound nothing.)
    for tag, (sl, ld) in corners.items():
        ramps = ramp_window(stim.duration(sl * 1e-9), INERT_WINDOWS) if mode == "vacask" else None
        bench.point(tag, sl * 1e-9, ld * 1e-12, PROBE_WINDOW, 2 * PROBE_WINDOW / plan_of.probe_steps, th, govern=ramps)
    probe = bench.run("probe.cir")
    if len(probe) != len(corners):
        fail(f"CHR-0003: {name} {pin} {state}: the probe measured {len(probe)} of {len(corners)} points; "
             f"see {work}/probe.cir.log")
    swing = th["slew_upper_threshold_pct_rise"] - th["slew_lower_threshold_pct_rise"]

    def estimate(slew, load):  # bilinear in slew and load over the probe's cell_fall, fall_transition, ...
        s = (slew - slews[0]) / (slews[-1] - slews[0])
        c = (load - loads[0]) / (loads[-1] - loads[0])
        w = {"lo_lo": (1 - s) * (1 - c), "lo_hi": (1 - s) * c, "hi_lo": s * (1 - c), "hi_hi": s * c}
        # The delays and transitions, interpolated; nothing else is estimated.
        return Measured(*(sum(w[k] * probe[k][i] for k in w) for i in range(4)), *[0.0] * (len(Measured._fields) - 4))

    def edge(m):  # the faster output edge, 0-100 %
        return min(m.fall_transition, m.rise_transition) / swing

    def window(m):  # each input edge is followed by twice the slower output's delay and edge
        return 2.0 * max(m.cell_fall + m.fall_transition / swing, m.cell_rise + m.rise_transition / swing)

    def edge_steps(delay, edge_0_100):
        """The steps an output edge needs (its delay and its 0-100 % edge in s)."""
        return max(steps, math.sqrt(plan_of.delay_steps_sq * edge_0_100 / max(abs(delay), 1e-15)))

    def governor(m, ramp, mid, margin):
        """Fine steps (1/margin of what each output edge needs) around its estimated 50 % crossing
        (WINDOW_EARLY edges before it to WINDOW_LATE after, and from the end of its input's ramp at the
        latest: the stack's inner nodes move before the output does), coarse steps of 1/COARSE_PER_EDGE
        of the faster edge elsewhere."""
        fall, rise = m.fall_transition / swing, m.rise_transition / swing

        def govern0(t1, t2):
            t_fall, t_rise = t1 + mid + m.cell_fall, t2 + mid + m.cell_rise
            return {"h1": fall / edge_steps(m.cell_fall, fall) / margin,
                    "h2": rise / edge_steps(m.cell_rise, rise) / margin,
                    "hcoarse": min(fall, rise) / COARSE_PER_EDGE,
                    "t1a": min(max(t_fall - WINDOW_EARLY * fall, t1), t1 + ramp), "t1b": t_fall + WINDOW_LATE * fall,
                    "t2a": min(max(t_rise - WINDOW_EARLY * rise, t2), t2 + ramp), "t2b": t_rise + WINDOW_LATE * rise}

        def govern(t1, t2):
            return {**govern0(t1, t2), **(ramp_window(ramp)(t1, t2) if mode == "vacask" else {})}
        return govern

    def fine_enough(plan, tag, found):
        """Uniform: the step at most 1/steps of the faster edge measured. Edge: each measured edge
        (0-100 %) inside its fine window, stepped as finely as edge_steps says it needs."""
        if not governed:
            return plan["step"] <= edge(found) / steps
        t1, t2, _, _ = bench.times[tag]
        g = plan["govern"](t1, t2)
        fall, rise = found.fall_transition / swing, found.rise_transition / swing
        # An edge starts no earlier than its input's.
        return (g["t1a"] <= max(found.t_fall - fall / 2, t1) and found.t_fall + fall / 2 <= g["t1b"]
                and g["h1"] <= fall / edge_steps(found.cell_fall, fall)
                and g["t2a"] <= max(found.t_rise - rise / 2, t2) and found.t_rise + rise / 2 <= g["t2b"]
                and g["h2"] <= rise / edge_steps(found.cell_rise, rise))

    def make_plan(m, sl, margin):
        if governed:  # the governor bounds the step; ngspice's own largest step is the coarse one
            return {"window": window(m), "step": edge(m) / COARSE_PER_EDGE,
                    "govern": governor(m, stim.duration(sl * 1e-9), stim.mid(sl * 1e-9), margin)}
        return {"window": window(m), "step": edge(m) / steps / margin}

    # Each point starts from the probe's estimate; a missing measurement (window too short) triples
    # the window, a too coarse step (or an edge outside its fine window) is planned again from the
    # measurement.
    result, plan = {}, {}
    for tag, sl, ld in grid:
        plan[tag] = make_plan(probe[tag] if probe_points else estimate(sl, ld), sl, plan_of.first_margin)
    for attempt in range(4):
        todo = [g for g in grid if g[0] not in result]
        if not todo:
            break
        for tag, sl, ld in todo:
            p = plan[tag]
            bench.point(tag, sl * 1e-9, ld * 1e-12, stim.duration(sl * 1e-9) + p["window"] + 20e-12, p["step"], th,
                        govern=p.get("govern"), t1=0 if governed else 10e-12)
        found = bench.run(f"points{attempt}.cir")
        for tag, sl, _ in todo:
            if tag not in found:
                plan[tag]["window"] *= 3
            elif not fine_enough(plan[tag], tag, found[tag]):
                plan[tag] = make_plan(found[tag], sl, 1.2)
            else:
                result[tag] = found[tag]
    missing = [g[0] for g in grid if g[0] not in result]
    if missing:
        fail(f"CHR-0004: {name} {pin} {state}: no measurement, or none at a fine enough step, at {missing}; "
             f"see {work}/points*.cir.log")
    vdd = bench.vdd
    table = {}
    for tag, _, ld in grid:
        m, c = result[tag], ld * 1e-12
        # Internal energy per output edge as the kit books it: half of what VDD delivered and VSS took
        # (i(VDD) is negative while the supply delivers; i(VSS) positive while the cell sinks into it),
        # less half of what the load took over the swing the output made (C VDD^2 / 2 for a whole swing).
        e_fall = vdd * (m.q_vss_fall - m.q_vdd_fall) / 2 - c * vdd * abs(m.fall_swing) / 2
        e_rise = vdd * (m.q_vss_rise - m.q_vdd_rise) / 2 - c * vdd * abs(m.rise_swing) / 2
        table[tag] = {"cell_fall": m.cell_fall * 1e9, "fall_transition": m.fall_transition * 1e9,
                      "cell_rise": m.cell_rise * 1e9, "rise_transition": m.rise_transition * 1e9,
                      "fall_energy": e_fall * 1e12, "rise_energy": e_rise * 1e12}
    return {"cell": name, "corner": corner, "pin": pin, "state": state, "slews": slews, "loads": loads,
            "points": table}


# On VACASK the input is given without breakpoints at its corners (each breakpoint restarts its
# integration at first order: with them, the output's transitions at the fastest inputs came out 1.2 %
# off the reference at the same steps); the step governor then resolves each input ramp in RAMP_STEPS.
RAMP_STEPS = 32
INERT_WINDOWS = {"h1": 1, "h2": 1, "hcoarse": 1, "t1a": -1, "t1b": -1, "t2a": -1, "t2b": -1}


def ramp_window(ramp, rest=None):
    """The governor's parameters that resolve the input's two ramps of RAMP seconds each (with REST, the
    other windows' parameters)."""
    def govern(t1, t2):
        return {**(rest or {}), "hr": ramp / RAMP_STEPS, "r1a": t1, "r1b": t1 + ramp, "r2a": t2, "r2b": t2 + ramp}
    return govern


def bench_class(mode):
    if mode not in MODES:
        fail(f"CHR-0009: unknown characterization mode {mode!r} (known: {', '.join(MODES)})")
    return VacaskBench if mode == "vacask" else Bench


def measure_caps(cell_dir, netlist, corner, work, mode="vacask"):
    """The capacitance of each pin in every state of the other inputs in which it flips the output (its
    arcs'): the input source's charge between the input's slew thresholds at the fastest slew and the
    smallest load, over VDD times the thresholds' span, on the input's rise and on its fall; per pin the
    mean over the states and their range. (Over every state, the inputs deep in a stack came out up to
    22 % under the kit's values; over their arcs' states, as the kit's, within 9 %.)"""
    name, inputs, truth, drive = read_cell(cell_dir)
    slews, loads, th = kit_index(drive)
    stim = stimulus(th)
    span = th["slew_upper_threshold_pct_rise"] - th["slew_lower_threshold_pct_rise"]
    n = len(inputs)
    caps = {}
    for pin in inputs:
        bench = bench_class(mode)(name, netlist, corner, work / pin, inputs, pin, "0" * n, stim, governor=True)
        slew = slews[0] * 1e-9
        ramp = stim.duration(slew)
        # Fine steps over each input edge, coarse ones while the cell settles between them.
        fine = {"h1": ramp / CAP_STEPS, "h2": ramp / CAP_STEPS, "hcoarse": CAP_SETTLE / 50}
        states = [s for p, s in sensitizing(inputs, truth) if p == pin]
        for state in states:
            bench.side(state)
            bench.point(state, slew, loads[0] * 1e-12, CAP_SETTLE, CAP_SETTLE / 50, th, t1=0,
                        govern=lambda t1, t2: {**fine, "t1a": t1, "t1b": t1 + ramp, "t2a": t2, "t2b": t2 + ramp})
        found = bench.run("cap.cir", outputs=False)
        if len(found) != len(states):
            fail(f"CHR-0005: {name}: input charge of {pin} measured in {len(found)} of {len(states)} states; "
                 f"see {bench.work}/cap.cir.log")
        # i(VIN) is negative while the source delivers charge: on the input's rise.
        rise = [-m.q_in_rise / (span * bench.vdd) * 1e12 for m in found.values()]
        fall = [m.q_in_fall / (span * bench.vdd) * 1e12 for m in found.values()]
        caps[pin] = {"rise_capacitance": sum(rise) / len(rise), "fall_capacitance": sum(fall) / len(fall),
                     "rise_capacitance_range": [min(rise), max(rise)], "fall_capacitance_range": [min(fall), max(fall)]}
    return caps


def pin_capacitance(cap):
    """A pin's Liberty `capacitance`: the mean of its rise and fall capacitance (measure_caps)."""
    return (cap["rise_capacitance"] + cap["fall_capacitance"]) / 2


def measure_cell(cell_dir, netlist, corner, work, mode="vacask"):
    """Input capacitance (measure_caps) and leakage, measured as the kit measures them: leakage of every
    input state as the power of every source, the inputs held high included (their gate leakage). On
    VACASK in mode 'vacask', else on ngspice."""
    name, inputs, _, drive = read_cell(cell_dir)
    th = kit_index(drive)[2]
    stim = stimulus(th)
    caps = measure_caps(cell_dir, netlist, corner, work, mode)
    leak_of = leakage_vacask if mode == "vacask" else leakage_ngspice
    vdd, leak = leak_of(name, netlist, corner, work / "leak", inputs)
    return {"cell": name, "corner": corner, "vdd": vdd, "drive": drive, "inputs": inputs,
            "thresholds": th, "driver_waveform": {"name": stim.name, "voltages": stim.fractions, "times": stim.times},
            "pins": caps, "leakage_pw": leak}


def states_of(inputs):
    """Every input state, each input's bit in pin order."""
    n = len(inputs)
    return ["".join(str(k >> i & 1) for i in range(n)) for k in range(1 << n)]


def leakage_vacask(name, netlist, corner, work, inputs):
    """Leakage per input state (pW) on VACASK: an operating point per state; the power of every source
    (VSS is at 0 V)."""
    vdd, temp, ports, node = vacask.deck_setup(name, netlist, corner, work)
    deck = [f"{name} at {corner}: leakage per input state", 'include "corner.inc"', 'include "cell.inc"',
            f"vdd (vdd 0) vsource dc={vdd}"] + [f"v{p.lower()} ({node[p]} 0) vsource dc=0" for p in inputs]
    deck += [f"xdut ({' '.join(node[p] for p in ports)}) {name}", "", "control", f"options temp={temp}"]
    for bits in states_of(inputs):
        deck += [f'alter instance("v{p.lower()}") dc={vdd if b == "1" else 0}' for p, b in zip(inputs, bits)]
        deck.append(f"analysis l_{bits} op")
    vacask.run_vacask(work, deck + ["endc"], "leak.sim")
    leak = {}
    for bits in states_of(inputs):
        data = vacask.read_raw(work / f"l_{bits}.raw")
        sources = ["vdd"] + [f"v{p.lower()}" for p, b in zip(inputs, bits) if b == "1"]
        leak[bits] = -vdd * sum(float(data[f"{v}:flow(br)"][0]) for v in sources) * 1e12
    return vdd, leak


def leakage_ngspice(name, netlist, corner, work, inputs):
    """Leakage per input state (pW) on ngspice, as leakage_vacask."""
    n = len(inputs)
    vdd, ports, node = deck_setup(name, netlist, corner, work)
    deck = [f"* {name} at {corner}: leakage per input state", ".include corner.spice", ".include cell.spice",
            f"VDD vdd 0 {vdd}"] + [f"V{p} {node[p]} 0 0" for p in inputs]
    deck.append(f"XDUT {' '.join(node[p] for p in ports)} {name}")
    deck.append(".control")
    for bits in states_of(inputs):
        deck += [f"alter V{p} dc = {vdd if b == '1' else 0}" for p, b in zip(inputs, bits)]
        currents = " ".join(["$&i(VDD)"] + [f"$&i(V{p})" for p, b in zip(inputs, bits) if b == "1"])
        deck += ["op", f'echo "LEAK {bits} {currents}"']
    deck += [".endc", ".end", ""]
    text = run_ngspice(work, deck, "leak.cir")
    leak = {m.group(1): -vdd * sum(float(x) for x in m.group(2).split()) * 1e12
            for m in re.finditer(r"^LEAK (\S+) (.*)$", text, re.M)}
    if len(leak) != 1 << n:
        fail(f"CHR-0006: {name}: leakage of {len(leak)} of {1 << n} states; see {work}/leak.cir.log")
    return vdd, leak


def write_json(path: Path, data):
    tmp = path.with_suffix(".tmp")
    tmp.write_text(json.dumps(data, indent=1, sort_keys=True) + "\n")
    os.replace(tmp, path)


def write_cpu_seconds(out: Path):
    """OUT.cpu: the CPU seconds of this job and its ngspice runs (what a core spends, whatever else the
    machine was doing), for the characterization time report."""
    s = resource.getrusage(resource.RUSAGE_SELF)
    c = resource.getrusage(resource.RUSAGE_CHILDREN)
    out.with_suffix(".cpu").write_text(f"{s.ru_utime + s.ru_stime + c.ru_utime + c.ru_stime:.2f}\n")


def main():
    if len(sys.argv) < 3:
        sys.exit(__doc__)
    mode, cell_dir = sys.argv[1], Path(sys.argv[2])
    if mode == "arcs":
        _, inputs, truth, _ = read_cell(cell_dir)
        for pin, state in sensitizing(inputs, truth):
            print(f"{pin}_{state}")
        return
    netlist, corner = Path(sys.argv[3]), sys.argv[4]
    if not netlist.exists():
        fail(f"CHR-0007: no extracted netlist {netlist}")
    if mode == "arc":
        pin, state = sys.argv[5].split("_")
        out = Path(sys.argv[6])
        points, char_mode = None, "vacask"
        if "--mode" in sys.argv:
            char_mode = sys.argv[sys.argv.index("--mode") + 1]
            del sys.argv[sys.argv.index("--mode"):sys.argv.index("--mode") + 2]
        if "--points" in sys.argv:
            points = [tuple(float(x) for x in p.split(",")) for p in sys.argv[sys.argv.index("--points") + 1:]]
        work = out.with_suffix(".work")
        write_json(out, measure_arc(cell_dir, netlist, corner, pin, state, work, points, mode=char_mode))
        write_cpu_seconds(out)
    elif mode == "cell":
        out, arcs = Path(sys.argv[5]), [Path(a) for a in sys.argv[6:]]
        data = measure_cell(cell_dir, netlist, corner, out.with_suffix(".work"))
        data["arcs"] = [json.loads(a.read_text()) for a in arcs]
        for a in data["arcs"]:
            if a["cell"] != data["cell"] or a["corner"] != corner:
                fail(f"CHR-0008: arc file of {a['cell']} at {a['corner']} given for {data['cell']} at {corner}")
        write_json(out, data)
        write_cpu_seconds(out)
    else:
        sys.exit(__doc__)


if __name__ == "__main__":
    main()
