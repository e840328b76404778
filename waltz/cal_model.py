"""Calibration of the behavioural model by waltz_cal in d_cosim, and the self-check of that logic."""

import math
import os
import re
import subprocess
import sys
from dataclasses import dataclass, field
from pathlib import Path
from typing import Callable

from waltz import model_fit
from waltz.model_fit import PARAM_NAMES, fit_corner, model_line, parked_count

ROOT = Path(__file__).resolve().parent.parent
OSDI = ROOT / "build" / "model" / "waltz_vco.osdi"
COSIM = ROOT / "build" / "cosim" / "waltz_cal_cosim.so"
WRAPPER = ROOT / "model" / "waltz_tank_model.spice"

REFERENCE_NS = 10.0
PRESCALE = 4
TARGET_BITS = 11
LAST_BAND = 15
MID_BAND = 8
TRIALS = 5
CYCLES_SHORT = 30
CYCLES_LONG = 50
# Cycles from start's rising edge to done besides the windows: the edge waits up to one cycle
# for the clock, then passes two synchroniser flops and the edge detect, and HOLD and PICK take
# one each. Bridges and the cosim add under a nanosecond.
START_LATENCY_CYCLES = (4, 5)
BRIDGE_DELAY_NS = 1.0
TIME_LIMIT_NS = 1000.0
FRZ_EDGES = TRIALS + 2

SWEEP_FIRST_HZ = 24.5e9
SWEEP_LAST_HZ = 27.5e9
SWEEP_TARGETS = 40
CAL_VTUNE = 0.75
HOLD_LOW_V = 0.3
HOLD_HIGH_V = 1.2

# Steps follow the reference and div64 (2 ns and longer), never the carrier. Edge times and
# bridge delays sit off the grid of the maximum step, as in the transistor bench: a run of
# maximum steps can end a few ulps short of a breakpoint that is a whole number of steps away.
MAX_STEP_NS = 0.197
EDGE_NS = 0.05013
OFFSET_NS = 1.0513


class BenchError(Exception):
    pass


# Python side of the model's equations

def window_ns(long: bool) -> float:
    return 8 * REFERENCE_NS if long else 4 * REFERENCE_NS


def target_count(frequency_hz: float, long: bool) -> int:
    """Expected count of a window in VCO/4 periods, rounded half up."""
    if not frequency_hz > 0:
        raise ValueError(f"frequency must be positive, got {frequency_hz!r}")
    count = math.floor(frequency_hz * window_ns(long) * 1e-9 / PRESCALE + 0.5)
    if not 0 < count < 2 ** TARGET_BITS:
        raise ValueError(f"{frequency_hz:g} Hz gives count {count}, outside the {TARGET_BITS}-bit target")
    return count


def sweep_frequencies() -> list[float]:
    step = (SWEEP_LAST_HZ - SWEEP_FIRST_HZ) / (SWEEP_TARGETS - 1)
    return [SWEEP_FIRST_HZ + index * step for index in range(SWEEP_TARGETS)]


def model_frequency(params: dict, band: int, vtune: float) -> float:
    """Frequency in Hz of the model in a band, with the trims parked as the logic parks them."""
    if not 0 <= band <= LAST_BAND:
        raise ValueError(f"band must be 0 to {LAST_BAND}, got {band}")
    return model_fit.model_frequency(params, band, vtune)


def landed(frequency_hz: float, f_low_hz: float, f_high_hz: float) -> bool:
    """A band holds a target when the target lies between its frequencies at 0.3 and 1.2 V."""
    return f_low_hz <= frequency_hz <= f_high_hz


def nearest_bands(params: dict, target: int, long: bool) -> set[int]:
    """Bands the search may pick: nearest in count at 0.75 V, with two counts of slack, since each
    of the two windows compared reads its count rounded up or down by the phase it starts at."""
    scale = window_ns(long) * 1e-9 / PRESCALE
    distance = [abs(model_frequency(params, band, CAL_VTUNE) * scale - target)
                for band in range(LAST_BAND + 1)]
    best = min(distance)
    return {band for band, value in enumerate(distance) if value <= best + 2.0}


def check_params(params: dict) -> dict[str, float]:
    missing = [name for name in PARAM_NAMES if name not in params]
    if missing:
        raise BenchError(f"model parameters missing: {', '.join(missing)}")
    checked = {}
    for name in PARAM_NAMES:
        value = params[name]
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
            raise BenchError(f"model parameter {name} is not a finite number: {value!r}")
        checked[name] = float(value)
    return checked


# Parsing ngspice's log

MEASURE = re.compile(r"^([a-z][a-z0-9_]*)\s*=\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)(?:\s|$)")


def parse_measures(text: str) -> dict[str, float]:
    """Every 'name = number' line of an ngspice log; a measure that failed leaves no line."""
    values = {}
    for line in text.splitlines():
        match = MEASURE.match(line.strip())
        if match:
            values[match.group(1)] = float(match.group(2))
    return values


# Timelines

@dataclass
class Calibration:
    """One calibration in a run: times in ns from the start of its slot."""
    tag: str
    target: int
    long: bool = True
    length_ns: float = 640.0
    starts: list[tuple[float, float | None]] = field(default_factory=lambda: [(21.0, None)])
    resets: list[tuple[float, float]] = field(default_factory=list)
    probes: dict[str, float] = field(default_factory=dict)
    read_ns: float = 602.0
    frequency_hz: float | None = None

    @property
    def reads(self) -> tuple[float, float, float]:
        """Band read at CAL_VTUNE, then the frequency at 0.3 and at 1.2 V."""
        return self.read_ns, self.read_ns + 12.0, self.read_ns + 24.0


class Pwl:
    def __init__(self, level: float):
        self.points = [(0.0, level)]

    def step(self, time_ns: float, level: float):
        last_time, last_level = self.points[-1]
        if level == last_level:
            return
        if time_ns <= last_time:
            raise BenchError(f"PWL edges out of order at {time_ns} ns")
        self.points += [(time_ns, last_level), (time_ns + EDGE_NS, level)]

    def spice(self) -> str:
        return "pwl(" + " ".join(f"{time:.5f}n {level:.6g}" for time, level in self.points) + ")"


@dataclass
class Supplies:
    vdd: float = 1.5
    vpre: float = 2.5
    vddd: float = 1.2

    @classmethod
    def from_environment(cls):
        return cls(*(float(os.environ[f"SIGNOFF_{name}"]) for name in ("VDD", "VPRE", "VDDD")))


@dataclass
class Run:
    name: str
    supplies: Supplies
    params: dict
    calibrations: list[Calibration]
    stuck: bool = False
    trace: bool = False

    def slots(self):
        begin = 0.0
        for calibration in self.calibrations:
            yield begin, calibration
            begin += calibration.length_ns

    @property
    def stop_ns(self) -> float:
        return sum(calibration.length_ns for calibration in self.calibrations)

    def deck(self) -> str:
        high = self.supplies.vddd
        reset = Pwl(0.0)
        start = Pwl(0.0)
        long = Pwl(0.0)
        tune = Pwl(CAL_VTUNE)
        bits = [Pwl(0.0) for _ in range(TARGET_BITS)]
        for begin, cal in self.slots():
            edge = begin + OFFSET_NS
            # reset over two reference edges, inputs set under it
            reset.step(edge, 0.0)
            start.step(edge, 0.0)
            tune.step(edge + 0.26, CAL_VTUNE)
            long.step(edge + 4.0, high if cal.long else 0.0)
            for bit in range(TARGET_BITS):
                bits[bit].step(edge + 4.0, high if cal.target >> bit & 1 else 0.0)
            reset.step(edge + 15.0, high)
            for low_at, high_at in cal.resets:
                reset.step(begin + low_at + OFFSET_NS, 0.0)
                reset.step(begin + high_at + OFFSET_NS, high)
            for rise_at, fall_at in cal.starts:
                start.step(begin + rise_at + OFFSET_NS, high)
                if fall_at is not None:
                    start.step(begin + fall_at + OFFSET_NS, 0.0)
            tune.step(begin + cal.read_ns + 3.26, HOLD_LOW_V)
            tune.step(begin + cal.read_ns + 15.26, HOLD_HIGH_V)

        bank_on = [f"bank_on{i}" for i in range(LAST_BAND)]
        bank_off = [f"bank_off{i}" for i in range(LAST_BAND)]
        park = [f"park{k}" for k in range(4)]
        parkb = [f"parkb{k}" for k in range(4)]
        model_frz = "vddd" if self.stuck else "frz"

        # d_cosim port order, top bit first
        logic_in = (["clk_ref", "rst_n", "start", "long"]
                    + [f"target{bit}" for bit in reversed(range(TARGET_BITS))]
                    + ["div64", "res3", "res2", "res1", "res0"])
        logic_out = (["band3", "band2", "band1", "band0"] + list(reversed(bank_on)) + list(reversed(park))
                     + ["frz", "done"] + list(reversed(bank_off)) + list(reversed(parkb)))
        analog_in = dict(zip(logic_in, logic_in)) | {"res3": "div64"}
        analog_out = {name: name if name.startswith(("band", "done")) else f"l{name}" for name in logic_out}

        lines = [
            f"* cal_model {self.name}: waltz_tank_model with waltz_cal in d_cosim",
            f".include {WRAPPER}",
            f".param vdd={self.supplies.vdd} vpre={self.supplies.vpre} vddd={self.supplies.vddd}",
            "vcc vcc 0 {vdd}",
            "vpre vpre 0 {vpre}",
            "vddd vddd 0 {vddd}",
            "ven ensrc 0 {vddd}",
            "ren ensrc en 200",
            "vclk clksrc 0 pulse(0 {vddd} 2n 50.13p 50.13p 4.94913n 10n)",
            "rclk clksrc clk_ref 50",
            f"vrst rstsrc 0 {reset.spice()}",
            "rrst rstsrc rst_n 200",
            f"vstart startsrc 0 {start.spice()}",
            "rstart startsrc start 200",
            f"vlong long 0 {long.spice()}",
            f"vtn tunesrc 0 {tune.spice()}",
            "rtn tunesrc vtune 100",
        ]
        lines += [f"vtarget{bit} target{bit} 0 {bits[bit].spice()}" for bit in range(TARGET_BITS)]

        # One bridge per line: a bridge instance costs ngspice time in the square of its ports.
        lines.append("")
        lines += [f"ain_{name} [{analog_in[name]}] [d_{name}] to_logic" for name in logic_in]
        lines += [
            ".model to_logic adc_bridge in_low={0.4*vddd} in_high={0.6*vddd} rise_delay=20.29p fall_delay=20.29p",
            "acal [" + " ".join(f"d_{name}" for name in logic_in) + "]",
            "+ [" + " ".join(f"d_{name}" for name in logic_out) + "] waltz_cal",
            f".model waltz_cal d_cosim simulation=\"{COSIM}\" delay=100.37p",
        ]
        lines += [f"aout_{name} [d_{name}] [{analog_out[name]}] to_vddd" for name in logic_out]
        lines.append(".model to_vddd dac_bridge out_low=0 out_high={vddd} t_rise=50.17p t_fall=50.17p")

        # the logic's drivers and wiring to the model's pins, as in the transistor bench
        lines += [f"r{name} l{name} {name} 200" for name in bank_on + bank_off + park + parkb + ["frz"]]
        lines += [
            "",
            "xdut vcc vpre vddd en vtune " + " ".join(bank_on + bank_off + park + parkb)
            + f" {model_frz} outp outn div64 res0 res1 res2 0 waltz_tank_model",
            "+ " + model_line(self.params),
            "rlp outp 0 50",
            "rln outn 0 50",
            "",
            ".control",
            f"pre_osdi {OSDI}",
            "set num_threads=1",
            "option method=gear reltol=1e-4",
            "save done frz start rst_n band3 band2 band1 band0 xdut.fout "
            + " ".join(bank_on + bank_off + park + parkb),
            f"tran {MAX_STEP_NS}n {self.stop_ns:.4f}n 0 {MAX_STEP_NS}n",
            f"let half = {0.5 * high}",
            "let band_code = 8*(v(band3) gt half) + 4*(v(band2) gt half) + 2*(v(band1) gt half) + (v(band0) gt half)",
            "let on_code = " + " + ".join(f"{2 ** i}*(v(bank_on{i}) gt half)" for i in range(LAST_BAND)),
            "let off_code = " + " + ".join(f"{2 ** i}*(v(bank_off{i}) gt half)" for i in range(LAST_BAND)),
            "let park_code = " + " + ".join(f"{2 ** k}*(v(park{k}) gt half)" for k in range(4)),
            "let parkb_code = " + " + ".join(f"{2 ** k}*(v(parkb{k}) gt half)" for k in range(4)),
            "let done_level = v(done) gt half",
            "let frz_level = v(frz) gt half",
        ]
        if self.trace:
            # band and frequency for the datasheet's calibration plot
            lines += [
                "set wr_singlescale",
                "set wr_vecnames",
                "let band = band_code",
                "let fout = v(xdut.fout)",
                "wrdata trace.txt band fout",
            ]
        threshold = 0.5 * high
        for begin, cal in self.slots():
            tag = cal.tag
            rise_ns = begin + cal.starts[-1][0] + OFFSET_NS
            lines.append(f"meas tran {tag}_start when v(start)={threshold} rise=1 td={rise_ns - 0.5:.4f}n")
            lines.append(f"meas tran {tag}_done when v(done)={threshold} rise=1 td={rise_ns:.4f}n")
            for edge in range(1, FRZ_EDGES + 1):
                lines.append(f"meas tran {tag}_frz_fall{edge} when v(frz)={threshold} fall={edge} td={rise_ns:.4f}n")
                lines.append(f"meas tran {tag}_frz_rise{edge} when v(frz)={threshold} rise={edge} td={rise_ns:.4f}n")
            probes = dict(cal.probes)
            probes["final"] = cal.reads[0]
            for probe, at in probes.items():
                for code in ("band_code", "on_code", "off_code", "park_code", "parkb_code",
                             "done_level", "frz_level"):
                    lines.append(f"meas tran {tag}_{probe}_{code} find {code} at={begin + at:.4f}n")
            lines += [
                f"meas tran {tag}_f_low find v(xdut.fout) at={begin + cal.reads[1]:.4f}n",
                f"meas tran {tag}_f_high find v(xdut.fout) at={begin + cal.reads[2]:.4f}n",
                f"meas tran {tag}_f_cal find v(xdut.fout) at={begin + cal.reads[0] - 1:.4f}n",
            ]
        lines += ["rusage traniter trantime", ".endc", ".end", ""]
        return "\n".join(lines)


def simulate(run: Run, workdir: Path) -> dict[str, float]:
    deck = workdir / f"cal_model_{run.name}.sp"
    log = workdir / f"cal_model_{run.name}.log"
    deck.write_text(run.deck())
    with log.open("w") as output:
        result = subprocess.run(["ngspice", "-b", deck.name], cwd=workdir, stdout=output,
                                stderr=subprocess.STDOUT, stdin=subprocess.DEVNULL)
    text = log.read_text(errors="replace")
    if result.returncode != 0:
        raise BenchError(f"ngspice exited with {result.returncode} on {deck.name}; see {log}")
    # a measure that finds no crossing reports an error too, and is handled by its reader
    for line in text.splitlines():
        if re.search(r"error|interrupted|timestep too small|singular", line, re.IGNORECASE) \
                and not line.startswith("Error: measure") and "failed!" not in line:
            raise BenchError(f"ngspice reported '{line.strip()}' on {deck.name}; see {log}")
    return parse_measures(text)


# Reading a calibration back

@dataclass
class State:
    band: int
    on_code: int
    off_code: int
    park_code: int
    parkb_code: int
    done: bool
    frz: bool

    def lines_agree(self) -> bool:
        on = 2 ** self.band - 1
        park = 2 ** parked_count(self.band) - 1
        return (self.on_code == on and self.off_code == 2 ** LAST_BAND - 1 - on
                and self.park_code == park and self.parkb_code == 15 - park)


@dataclass
class Outcome:
    tag: str
    start_ns: float
    done_ns: float | None
    first_window_ns: float | None
    windows_before_done: int | None
    states: dict[str, State]
    f_cal_hz: float
    f_low_hz: float
    f_high_hz: float

    @property
    def final(self) -> State:
        return self.states["final"]

    @property
    def time_ns(self) -> float | None:
        return None if self.done_ns is None else self.done_ns - self.start_ns


def required(values: dict, name: str) -> float:
    if name not in values:
        raise BenchError(f"measure {name} did not run")
    return values[name]


def read_outcome(values: dict, cal: Calibration, slot_begin_ns: float) -> Outcome:
    tag = cal.tag
    states = {}
    for probe in list(cal.probes) + ["final"]:
        def code(name):
            return int(round(required(values, f"{tag}_{probe}_{name}")))
        states[probe] = State(code("band_code"), code("on_code"), code("off_code"), code("park_code"),
                              code("parkb_code"), bool(code("done_level")), bool(code("frz_level")))
    start_ns = required(values, f"{tag}_start") * 1e9
    done_ns = values.get(f"{tag}_done")
    done_ns = None if done_ns is None or done_ns * 1e9 > slot_begin_ns + cal.read_ns else done_ns * 1e9
    falls = [values[name] * 1e9 for name in (f"{tag}_frz_fall{edge}" for edge in range(1, FRZ_EDGES + 1))
             if name in values]
    rises = [values[name] * 1e9 for name in (f"{tag}_frz_rise{edge}" for edge in range(1, FRZ_EDGES + 1))
             if name in values]
    window = None
    windows = None
    if falls:
        opened = falls[0]
        shut = [time for time in rises if time > opened]
        if shut:
            window = shut[0] - opened
        if done_ns is not None:
            windows = sum(opened < time < done_ns for time in rises)
    return Outcome(tag, start_ns, done_ns, window, windows, states,
                   required(values, f"{tag}_f_cal") * 1e9,
                   required(values, f"{tag}_f_low") * 1e9, required(values, f"{tag}_f_high") * 1e9)


def time_allowed_ns(long: bool) -> tuple[float, float]:
    cycles = CYCLES_LONG if long else CYCLES_SHORT
    low, high = START_LATENCY_CYCLES
    return (cycles + low) * REFERENCE_NS, (cycles + high) * REFERENCE_NS + BRIDGE_DELAY_NS


# Self-check cases

def completion_faults(outcome: Outcome, cal: Calibration, expected: set[int]) -> list[str]:
    """What the architecture asks of every finished calibration."""
    faults = []
    final = outcome.final
    low, high = time_allowed_ns(cal.long)
    if outcome.done_ns is None:
        return [f"{cal.tag}: done not raised by the band read at {cal.read_ns:.0f} ns"]
    if not low <= outcome.time_ns <= high:
        faults.append(f"{cal.tag}: done {outcome.time_ns:.1f} ns after start, allowed {low:.0f} to {high:.0f}")
    if outcome.time_ns > TIME_LIMIT_NS:
        faults.append(f"{cal.tag}: calibration longer than {TIME_LIMIT_NS:.0f} ns")
    if outcome.first_window_ns is None or abs(outcome.first_window_ns - window_ns(cal.long)) > 0.5:
        faults.append(f"{cal.tag}: first window {outcome.first_window_ns} ns, expected {window_ns(cal.long):.0f}")
    if outcome.windows_before_done != TRIALS:
        faults.append(f"{cal.tag}: {outcome.windows_before_done} windows before done, expected {TRIALS}")
    if not final.done:
        faults.append(f"{cal.tag}: done low at the read")
    if final.frz:
        faults.append(f"{cal.tag}: prescaler still frozen after done")
    if final.band not in expected:
        faults.append(f"{cal.tag}: band {final.band}, expected {sorted(expected)}")
    if not final.lines_agree():
        faults.append(f"{cal.tag}: lines disagree with band {final.band}: {final}")
    return faults


def equation_faults(outcome: Outcome, cal: Calibration, params: dict) -> list[str]:
    """The model's own frequency in the picked band against the equation, at 0.75, 0.3 and 1.2 V."""
    faults = []
    band = outcome.final.band
    for vtune, simulated in ((CAL_VTUNE, outcome.f_cal_hz), (HOLD_LOW_V, outcome.f_low_hz),
                             (HOLD_HIGH_V, outcome.f_high_hz)):
        expected = model_frequency(params, band, vtune)
        if abs(simulated / expected - 1) > 1e-4:
            faults.append(f"{cal.tag}: model reads {simulated / 1e9:.5f} GHz in band {band} at {vtune} V, "
                          f"its equation {expected / 1e9:.5f}")
    return faults


def case_runs(params: dict, supplies: Supplies) -> list[tuple[str, Run, Callable]]:
    """Each case as its name, its run, and a check that returns its faults."""
    nominal_long = target_count(26.0e9, True)
    nominal_short = target_count(26.0e9, False)
    above = target_count(1.02 * model_frequency(params, 0, HOLD_HIGH_V), True)
    below = target_count(0.98 * model_frequency(params, LAST_BAND, HOLD_LOW_V), True)
    cases = []

    def single(name, cal, expected, stuck=False, extra=None):
        def check(values):
            outcome = read_outcome(values, cal, 0.0)
            faults = completion_faults(outcome, cal, expected) + equation_faults(outcome, cal, params)
            if extra:
                faults += extra(outcome)
            return faults
        cases.append((name, Run(name, supplies, params, [cal], stuck=stuck), check))

    # With the count outputs held still no trial passes.
    single("stuck_prescaler", Calibration("stuck", nominal_long), {0}, stuck=True)
    single("above_band0", Calibration("above", above), {0})
    single("below_band15", Calibration("below", below), {LAST_BAND})
    single("long_window", Calibration("long", nominal_long), nearest_bands(params, nominal_long, True))
    single("short_window", Calibration("short", nominal_short, long=False, read_ns=402.0, length_ns=440.0),
           nearest_bands(params, nominal_short, False))

    # Reset in the second window. The logic must then idle at the middle band, frozen, until
    # start rises again.
    def after_reset(outcome):
        state = outcome.states["idle"]
        faults = []
        if state.done or not state.frz or state.band != MID_BAND or not state.lines_agree():
            faults.append(f"reset: after reset {state}, expected band {MID_BAND}, frozen, done low")
        return faults
    single("reset_mid_calibration",
           Calibration("reset", nominal_long, length_ns=900.0, read_ns=862.0,
                       starts=[(21.0, 201.0), (301.0, None)], resets=[(201.0, 216.0)],
                       probes={"idle": 290.0}),
           nearest_bands(params, nominal_long, True), extra=after_reset)

    # A second rise late in the second window restarts the search from its own edge.
    def not_early(outcome):
        state = outcome.states["before"]
        return [] if not state.done else ["start_twice: done rose before the restarted search ended"]
    single("start_twice",
           Calibration("twice", nominal_long, length_ns=840.0, read_ns=802.0,
                       starts=[(21.0, 121.0), (231.0, None)], probes={"before": 700.0}),
           nearest_bands(params, nominal_long, True), extra=not_early)
    return cases


def sweep_run(params: dict, supplies: Supplies) -> Run:
    calibrations = [Calibration(f"t{index:02d}", target_count(frequency, True), frequency_hz=frequency)
                    for index, frequency in enumerate(sweep_frequencies())]
    return Run("sweep", supplies, params, calibrations, trace=True)


def run_bench(params: dict, supplies: Supplies, workdir: Path) -> dict[str, float]:
    """Sweep and self-check; prints the log lines and failing cases and returns the figures."""
    for needed in (OSDI, COSIM):
        if not needed.exists():
            raise BenchError(f"{needed} is missing: run make build first")
    params = check_params(params)

    # sweep of the 40 targets, 80 ns counts
    run = sweep_run(params, supplies)
    values = simulate(run, workdir)
    landed_count = 0
    times = []
    margins = []
    sweep_faults = []
    for begin, cal in run.slots():
        frequency = cal.frequency_hz
        outcome = read_outcome(values, cal, begin)
        if outcome.done_ns is None:
            raise BenchError(f"target {cal.target} ({frequency / 1e9:.3f} GHz): done not raised by the band read")
        times.append(outcome.time_ns)
        hit = landed(frequency, outcome.f_low_hz, outcome.f_high_hz)
        landed_count += hit
        margins.append(min(frequency - outcome.f_low_hz, outcome.f_high_hz - frequency) / 1e6)
        print(f"# {cal.tag} {frequency / 1e9:.4f} GHz, target {cal.target}: band {outcome.final.band}, "
              f"{outcome.f_low_hz / 1e9:.4f} to {outcome.f_high_hz / 1e9:.4f} GHz, "
              f"done {outcome.time_ns:.1f} ns after start{'' if hit else ', not landed'}")
        sweep_faults += completion_faults(outcome, cal, nearest_bands(params, cal.target, True))
        sweep_faults += equation_faults(outcome, cal, params)

    # self-check
    failed = []
    if sweep_faults:
        failed.append(("sweep", sweep_faults))
    for name, case, check in case_runs(params, supplies):
        try:
            faults = check(simulate(case, workdir))
        except BenchError as error:
            faults = [f"could not run: {error}"]
        if faults:
            failed.append((name, faults))
    for name, faults in failed:
        for fault in faults:
            print(f"# {name}: {fault}")
        print(name)

    return {
        "landed": landed_count,
        "time_max_ns": max(times),
        "hold_margin_min_mhz": min(margins),
        "failures": len(failed),
    }


def main() -> int:
    workdir = Path(os.environ["SIGNOFF_DIR"])
    figures = run_bench(fit_corner(workdir), Supplies.from_environment(), workdir)
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except BenchError as error:
        print(f"cal_model: {error}", file=sys.stderr)
        sys.exit(1)
