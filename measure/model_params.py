"""Parameter runs of the real-number model: short block simulations, fitted into its parameter file."""

import concurrent.futures
import math
import os
import re
import sys
from pathlib import Path

import numpy as np

from measure import child

ROOT = Path(__file__).resolve().parents[1]
DECKS = ROOT / "tb" / "model"
NGSPICE = "ngspice"
BOLTZMANN = 1.380649e-23
NOISE_PLAN_V = 150e-6

# converter timing
CLOCK = 12.5e-9
FRAME = 16 * CLOCK
FIRST_FRAME = 50e-9
CONTROL_DELAY = 0.5e-9
EDGE = 0.1e-9

# residue amplifier run
# Six residues against the cubic's four coefficients, so that a bad frame leaves a residual.
WARM_UP_FRAMES = 2
RESIDUES = [16e-3, -16e-3, 28e-3, -28e-3, 40e-3, -40e-3]
PLOTTED_FRAME = WARM_UP_FRAMES + 2
SETTLING_ROWS = 181
WAVEFORM = "amplifier_window.txt"
LONG_RESIDUE = 40e-3
# The run amplifies from falling edge 8 to rising edge 11 (31.25 ns), as the converter
# does. The specification's residue gain row reads the end of the 37.5 ns phase instead.
WINDOW = 2.5 * CLOCK
WINDOW_RATIO = 2

# sampled charge run, times within each opening's frame
# Sampling ends as on rising edge 2 and the coarse plates move as on rising edge 3, so the
# raw plate read 1 ns before they move matches the ramp's read of the converter.
CHARGE_PERIOD = 75e-9
CHARGE_OPENINGS = 12
SAMPLE_FIN = 2.45e6
SINE_START = 20e-9
SAMPLE_END = 25e-9
RAW_READ = 36.5e-9
COARSE_MOVE = 38e-9
HELD_READ = 42e-9
TOP_STEP = 42.5e-9
TOP_READ = 46.5e-9
SPLIT_OPEN = 47e-9
FINE_BEFORE = 51e-9
FINE_STEP = 51.5e-9
FINE_READ = 55.5e-9
COARSE_BITS = range(9, 3, -1)
TOP_STEP_BIT = 3
FINE_STEP_BIT = 2

# memory run: warm-up, the far level, then one level twice, differential V
MEMORY_LEVELS = [0.0, -0.6, 0.3, 0.3]
MEMORY_FAR, MEMORY_AFTER_FAR, MEMORY_AFTER_SELF = 1, 2, 3
MEMORY_HELD = 3 * CLOCK - 1e-9
MEMORY_END = 16 * CLOCK + 0.2e-9
MEMORY_LEAST_STEP = 0.1

# comparator offset run
OFFSET_RANGE = 20e-3
OFFSET_RUNS = 9

SIDES = ("p", "n")
BITS = range(9, -1, -1)
SIDE_NAMES = (["c_b%d" % bit for bit in BITS]
              + ["c_dum", "c_fd", "c_fb", "c_left", "c_fine", "sw_k0", "sw_k1", "sw_k2", "sw_k3",
                 "top_k0", "top_k1", "top_k2", "top_k3"])
GLOBAL_NAMES = ["vref", "vcm", "temp_k", "sw_fin", "amp_gain", "amp_gain3", "amp_offset_v",
                "amp_settle", "cmp_offset_v", "cmp_noise_v", "noise_sample_v", "noise_split_v",
                "noise_amp_v", "noise_reset_v", "memory"]
PARAMETER_NAMES = ["%s_%s" % (name, side) for side in SIDES for name in SIDE_NAMES] + GLOBAL_NAMES

# ngspice's warnings (a singular matrix it stepped past, a fallback of the operating point)
# leave a run usable; these do not
LOG_PROBLEMS = re.compile(r"error|failed!|abort|timestep too small|no such vector|cannot|could not|"
                          r"not found|unknown", re.IGNORECASE)


class ParameterError(Exception):
    pass


# environment and decks

def environment(env=None):
    env = os.environ if env is None else env
    names = ["SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_CORNER", "SIGNOFF_TEMP",
             "SIGNOFF_VREF", "SIGNOFF_VCM"]
    missing = [name for name in names if not env.get(name)]
    if missing:
        raise ParameterError("%s not set: run this through signoff" % ", ".join(missing))
    try:
        return {
            "header": env["SIGNOFF_HEADER"],
            "netlist": env["SIGNOFF_NETLIST"],
            "corner": env["SIGNOFF_CORNER"],
            "seed": env.get("SIGNOFF_SEED", ""),
            "temp_k": float(env["SIGNOFF_TEMP"]) + 273.15,
            "vref": float(env["SIGNOFF_VREF"]),
            "vcm": float(env["SIGNOFF_VCM"]),
        }
    except ValueError as error:
        raise ParameterError("unreadable corner value: %s" % error)


def full_scale(root=ROOT):
    text = (root / "tb" / "converter_supplies.spice").read_text()
    match = re.search(r"^\.param\s+full_scale\s*=\s*([-+0-9.eE]+)\s*$", text, re.M)
    if not match:
        raise ParameterError("no full_scale in tb/converter_supplies.spice")
    return float(match[1])


def fill(template, values):
    """The deck with every @name@ marker replaced; a marker without a value is an error."""
    def replace(match):
        if match[1] not in values:
            raise ParameterError("deck marker @%s@ has no value" % match[1])
        return str(values[match[1]])
    return re.sub(r"@(\w+)@", replace, template)


def seconds(value):
    return "%.6gn" % (value * 1e9)


def pulses(intervals, high="{vdd}"):
    """PWL points of a control that is high over each (start, end), with 100 ps edges."""
    points = ["0 0"]
    for start, end in intervals:
        points += ["%s 0" % seconds(start), "%s %s" % (seconds(start + EDGE), high),
                   "%s %s" % (seconds(end), high), "%s 0" % seconds(end + EDGE)]
    return " ".join(points)


def levels(changes, ramp=20e-9, step=2e-9):
    """PWL points of a source that ramps with the supply to its first value, then steps to
    each later value at its time."""
    points = ["0 0", "%s %.9g" % (seconds(ramp), changes[0][1])]
    for (_, before), (time, after) in zip(changes, changes[1:]):
        points += ["%s %.9g" % (seconds(time), before), "%s %.9g" % (seconds(time + step), after)]
    return " ".join(points)


def amplifier_controls(vcm):
    frames = [0.0] * WARM_UP_FRAMES + RESIDUES
    samp, split, amp, changes = [], [], [], []
    for k, residue in enumerate(frames + [LONG_RESIDUE]):
        start = FIRST_FRAME + k * FRAME + CONTROL_DELAY
        samp.append((start, start + 2 * CLOCK))
        split.append((start, start + 8.5 * CLOCK))
        window = WINDOW * (WINDOW_RATIO if k == len(frames) else 1)
        amp.append((start + 8.5 * CLOCK, start + 8.5 * CLOCK + window))
        changes.append((start - 2 * CLOCK, residue))
    stop = amp[-1][1] + 1e-9
    return {
        "samp": pulses(samp), "split": pulses(split), "amp": pulses(amp),
        "input_p": levels([(time, vcm + value / 2) for time, value in changes]),
        "input_n": levels([(time, vcm - value / 2) for time, value in changes]),
        "stop": seconds(stop), "frames": len(frames), "frames_all": len(frames) + 1,
        "window": seconds(WINDOW - 0.2e-9), "window_ratio": WINDOW_RATIO, "warm_up": WARM_UP_FRAMES,
        "waveform": WAVEFORM,
    }


def sample_amplitude():
    """Peak of the -1 dBFS sine on each side, V."""
    return full_scale() / 4 * 10 ** -0.05


def coarse_code(x, scale):
    """Plate directions of CC5..CC0 that bring a differential sample x back near zero, +1 where
    the p plate goes to VREF, as a binary search with steps of a quarter of scale and down."""
    directions = []
    for bit in COARSE_BITS:
        direction = -1 if x > 0 else 1
        directions.append(direction)
        x += direction * scale / 2 ** (11 - bit)
    return directions


def charge_plan():
    """Per opening: the planned sampling instant, the coarse plate directions, and the
    directions of the CF3 step (split on) and the CF2 step (split off), 0 for none.

    Every other opening steps, up and down in turn, so that a slow drift of the nodes drops
    out of the mean.
    """
    plan = []
    top_steps, fine_steps = [1, -1, 1, -1, 1, -1], [1, -1, -1, 1, 1, -1]
    for k in range(CHARGE_OPENINGS):
        start = FIRST_FRAME + k * CHARGE_PERIOD
        instant = start + SAMPLE_END + EDGE / 2
        x = 2 * sine_input(instant, sample_amplitude(), SAMPLE_FIN)
        stepped = k % 2 == 0 and k // 2 < len(top_steps)
        plan.append({"start": start, "instant": instant, "coarse": coarse_code(x, full_scale()),
                     "top": top_steps[k // 2] if stepped else 0,
                     "fine": fine_steps[k // 2] if stepped else 0})
    return plan


def plate_levels(moves):
    """PWL points of a bottom plate that starts on VCM and goes to each (time, direction), 0
    for VCM, with 100 ps edges."""
    if not moves:
        return "0 {vcm}"
    names = {1: "{vref}", 0: "{vcm}", -1: "0"}
    points, now = ["0 {vcm}"], 0
    for time, direction in moves:
        points += ["%s %s" % (seconds(time), names[now]), "%s %s" % (seconds(time + EDGE), names[direction])]
        now = direction
    return " ".join(points)


def charge_controls(plan):
    samp = [(opening["start"], opening["start"] + SAMPLE_END) for opening in plan]
    split = [(opening["start"], opening["start"] + SPLIT_OPEN) for opening in plan]
    controls = {"samp": pulses(samp), "split": pulses(split),
                "stop": seconds(plan[-1]["start"] + FINE_READ + 1e-9),
                "openings": len(plan), "frequency": "%.9g" % SAMPLE_FIN,
                "first": seconds(plan[0]["start"]), "period": seconds(CHARGE_PERIOD),
                "raw": seconds(RAW_READ), "held": seconds(HELD_READ), "top": seconds(TOP_READ),
                "fine_before": seconds(FINE_BEFORE), "fine": seconds(FINE_READ)}
    for side, sign in (("p", 1), ("n", -1)):
        for bit in list(COARSE_BITS) + [TOP_STEP_BIT, FINE_STEP_BIT]:
            # each plate returns to VCM as the next opening starts
            moves = []
            for opening in plan:
                if bit == TOP_STEP_BIT:
                    time, direction = opening["start"] + TOP_STEP, opening["top"]
                elif bit == FINE_STEP_BIT:
                    time, direction = opening["start"] + FINE_STEP, opening["fine"]
                else:
                    time, direction = opening["start"] + COARSE_MOVE, opening["coarse"][9 - bit]
                if direction != 0:
                    moves += [(time, sign * direction), (opening["start"] + CHARGE_PERIOD, 0)]
            controls["b%s%d" % (side, bit)] = plate_levels(moves)
    return controls


def search_code(x, steps):
    """Plate directions that bring x back near zero, largest step first, +1 where the p
    plate goes to VREF."""
    directions = []
    for step in steps:
        direction = -1 if x > 0 else 1
        directions.append(direction)
        x += direction * step
    return directions, x


def memory_controls(vcm, scale=None):
    """Phase controls, clock, inputs and bottom plates of the memory run: each frame converts
    its level with the ideal code, each bit moving on its own rising edge as the controller
    moves it."""
    scale = full_scale() if scale is None else scale
    lsb = scale / 1024
    samp, split, amp, cmp_en, changes = [], [], [], [], []
    plates = {bit: [] for bit in BITS}
    for k, level in enumerate(MEMORY_LEVELS):
        edge = FIRST_FRAME + k * FRAME
        start = edge + CONTROL_DELAY
        samp.append((start, start + 2 * CLOCK))
        split.append((start, start + 8.5 * CLOCK))
        amp.append((start + 8.5 * CLOCK, start + 11 * CLOCK))
        cmp_en += [(start + 2 * CLOCK, start + 8 * CLOCK), (start + 11 * CLOCK, start + 16 * CLOCK)]
        changes.append((start - 2 * CLOCK, level))

        coarse, residue = search_code(level, [scale / 2 ** (11 - bit) for bit in COARSE_BITS])
        fine, _ = search_code(residue, [8 * lsb, 4 * lsb, 2 * lsb, lsb])
        for bit, direction in zip(COARSE_BITS, coarse):
            plates[bit].append((start + (12 - bit) * CLOCK, direction))
        for bit, direction in zip(range(3, -1, -1), fine):
            plates[bit].append((start + (15 - bit) * CLOCK, direction))
        for bit in BITS:
            plates[bit].append((start + 16 * CLOCK, 0))

    controls = {"samp": pulses(samp), "split": pulses(split), "amp": pulses(amp),
                "cmp_en": pulses(cmp_en), "clock_start": seconds(FIRST_FRAME),
                "input_p": levels([(time, vcm + value / 2) for time, value in changes]),
                "input_n": levels([(time, vcm - value / 2) for time, value in changes]),
                "stop": seconds(FIRST_FRAME + (len(MEMORY_LEVELS) - 1) * FRAME + MEMORY_HELD + 1e-9),
                "frames": len(MEMORY_LEVELS), "first": seconds(FIRST_FRAME), "frame": seconds(FRAME),
                "held": seconds(MEMORY_HELD), "end": seconds(MEMORY_END)}
    for side, sign in (("p", 1), ("n", -1)):
        for bit in BITS:
            controls["b%s%d" % (side, bit)] = plate_levels(
                [(time, sign * direction) for time, direction in plates[bit]])
    return controls


def offset_controls():
    return {"range": "%.6g" % OFFSET_RANGE, "runs": " ".join(str(k) for k in range(OFFSET_RUNS))}


# running ngspice

def check_log(name, text):
    for line in text.splitlines():
        if LOG_PROBLEMS.search(line) and not line.lstrip().lower().startswith("warning"):
            raise ParameterError("%s: ngspice reported: %s" % (name, line.strip()))


def run_deck(name, text, workdir):
    """Runs one deck in workdir; returns its log and its own CPU seconds."""
    deck = workdir / ("%s.sp" % name)
    log = workdir / ("%s.log" % name)
    deck.write_text(text)
    with open(log, "w") as output:
        # Line-buffered, so that a note on stderr (gmin stepping, say) lands between the
        # echoed result lines instead of inside one.
        returncode, cpu = child.run(["stdbuf", "-oL", NGSPICE, "-b", deck.name], workdir, output)
    if not log.exists():
        raise ParameterError("%s: ngspice left no log" % name)
    output_text = log.read_text(errors="replace")
    check_log(name, output_text)
    if returncode != 0:
        raise ParameterError("%s: ngspice exited with %d (%s)" % (name, returncode, log))
    return output_text, cpu


def rows(text, keyword, width):
    """Every echoed line that starts with keyword, as lists of width words after it."""
    found = []
    for line in text.splitlines():
        words = line.split()
        if not words or words[0] != keyword:
            continue
        if len(words) != width + 1:
            raise ParameterError("garbled line in the simulation log: %r" % line)
        found.append(words[1:])
    return found


def numbers(words):
    try:
        values = [float(word) for word in words]
    except ValueError:
        raise ParameterError("garbled values in the simulation log: %r" % " ".join(words))
    if not all(math.isfinite(value) for value in values):
        raise ParameterError("non-finite values in the simulation log: %r" % " ".join(words))
    return values


def one_row(text, keyword, width):
    found = rows(text, keyword, width)
    if len(found) != 1:
        raise ParameterError("expected one %s line in the log, found %d" % (keyword, len(found)))
    return numbers(found[0])


def side_rows(text, keyword, width):
    found = {}
    for words in rows(text, keyword, width):
        if words[0] not in SIDES or words[0] in found:
            raise ParameterError("unexpected %s line for side %r" % (keyword, words[0]))
        found[words[0]] = numbers(words[1:])
    if sorted(found) != sorted(SIDES):
        raise ParameterError("%s lines for sides %s only" % (keyword, sorted(found)))
    return found


def indexed_rows(text, keyword, width, count):
    found = {}
    for words in rows(text, keyword, width):
        values = numbers(words)
        if values[0] in found or values[0] != int(values[0]):
            raise ParameterError("repeated or unnumbered %s line: %r" % (keyword, " ".join(words)))
        found[int(values[0])] = values[1:]
    if sorted(found) != list(range(count)):
        raise ParameterError("%d of %d %s lines in the log" % (len(found), count, keyword))
    return np.array([found[k] for k in range(count)])


# fitting

def fit_polynomial(x, y, degree):
    """Least-squares coefficients, lowest order first."""
    x, y = np.asarray(x, dtype=float), np.asarray(y, dtype=float)
    if x.shape != y.shape or len(x) < degree + 1:
        raise ParameterError("%d points cannot fit a polynomial of degree %d" % (len(x), degree))
    scale = np.max(np.abs(x))
    if scale <= 0 or len(np.unique(x)) < degree + 1:
        raise ParameterError("the points do not spread enough for degree %d" % degree)
    basis = np.vander(x / scale, degree + 1, increasing=True)
    coefficients, _, rank, _ = np.linalg.lstsq(basis, y, rcond=None)
    if rank < degree + 1:
        raise ParameterError("the fit of degree %d is singular" % degree)
    return coefficients / scale ** np.arange(degree + 1)


def largest_magnitude(values):
    """The value of largest magnitude, with its sign."""
    values = np.asarray(values, dtype=float)
    if values.size == 0:
        raise ParameterError("no values to pick the largest from")
    return float(values[np.argmax(np.abs(values))])


def amplifier_fit(left, fine):
    """Gain, cubic term, offset and even term of the residue amplifier, and the largest
    residual of the fit at the fine node.

    fine = a0 + a1 r + a2 r^2 + a3 r^3 gives gain a1, cubic term a3/a1 and the offset a0/a1
    referred to the left node.
    """
    left, fine = np.asarray(left, dtype=float), np.asarray(fine, dtype=float)
    if len(left) <= 4:
        raise ParameterError("%d residues leave the cubic no residual" % len(left))
    a0, a1, a2, a3 = fit_polynomial(left, fine, 3)
    if a1 <= 0:
        raise ParameterError("residue gain %.4g is not positive: the fine node must get plus "
                             "eight times the residue" % a1)
    residual = fine - (a0 + a1 * left + a2 * left ** 2 + a3 * left ** 3)
    return {"gain": a1, "gain3": a3 / a1, "offset": a0 / a1, "gain2": a2 / a1,
            "residual": largest_magnitude(residual)}


def settling_error(normal, settled):
    if settled == 0:
        raise ParameterError("the settled output is zero, so no settling error can be taken")
    return 1.0 - normal / settled


def threshold(inputs, decisions):
    """Comparator threshold between the highest input that gave 0 and the lowest that gave 1."""
    inputs = np.asarray(inputs, dtype=float)
    decisions = np.asarray(decisions, dtype=float)
    if inputs.shape != decisions.shape or not np.all(np.isin(decisions, (0.0, 1.0))):
        raise ParameterError("comparator decisions must be 0 or 1, one for each input")
    low, high = inputs[decisions == 0], inputs[decisions == 1]
    if low.size == 0 or high.size == 0:
        raise ParameterError("the offset lies outside the searched range: every decision was %d"
                             % decisions[0])
    if low.max() >= high.min():
        raise ParameterError("decisions are not monotonic in the input (0 at %.4g V, 1 at %.4g V)"
                             % (low.max(), high.min()))
    return (low.max() + high.min()) / 2, high.min() - low.max()


def sine_input(times, amplitude, frequency, start=SINE_START):
    return amplitude * np.sin(2 * np.pi * frequency * (np.asarray(times) - start))


def window_rows(times, values, start, stop, count=SETTLING_ROWS):
    """The waveform on an even grid from start to stop, count rows of time and value."""
    times, values = np.asarray(times, dtype=float), np.asarray(values, dtype=float)
    if times.size < 2 or np.any(np.diff(times) < 0) or not times[0] <= start < stop <= times[-1]:
        raise ParameterError("the waveform does not cover %.4g s to %.4g s" % (start, stop))
    grid = np.linspace(start, stop, count)
    return np.column_stack([grid, np.interp(grid, times, values)])


def switch_fit(times, held, reference, amplitude, frequency, sign):
    """Cubic of the held top plate against the input on one side, the switch's delay behind
    samp, and the largest residual.

    The top plate lags the input by a fraction of a nanosecond, which adds a term in the
    input's slope that no polynomial of the input can hold. It is fitted alongside, so that
    it does not leak into the cubic, and the model leaves it out, since a fixed delay only
    shifts the sampling instant.
    """
    x = sign * sine_input(times, amplitude, frequency)
    slope = sign * amplitude * np.cos(2 * np.pi * frequency * (np.asarray(times) - SINE_START))
    y = np.asarray(held, dtype=float) - np.asarray(reference, dtype=float)
    if len(x) < 6:
        raise ParameterError("%d sampling instants cannot fit a cubic and a delay" % len(x))
    scale = amplitude
    basis = np.column_stack([np.vander(x / scale, 4, increasing=True), slope / scale])
    coefficients, _, rank, _ = np.linalg.lstsq(basis, y, rcond=None)
    if rank < 5:
        raise ParameterError("the sampling instants do not spread over the sine")
    residual = y - basis @ coefficients
    k = coefficients[:4] / scale ** np.arange(4)
    delay = -coefficients[4] / (k[1] * amplitude * 2 * np.pi * frequency)
    return k, delay, largest_magnitude(residual)


def kt_noise(temp_k, capacitance):
    """rms kT/C noise of one side, V."""
    if capacitance <= 0:
        raise ParameterError("capacitance %.4g F is not positive" % capacitance)
    return math.sqrt(BOLTZMANN * temp_k / capacitance)


def differential(p, n):
    return math.sqrt(p * p + n * n)


def noise_terms(temp_k, caps, gain, amp_output_noise, cmp_noise):
    """Noise estimates, differential and referred to the input, V rms."""
    sample, split, reset = [], [], []
    for side in SIDES:
        left, fine = caps["left_total_" + side], caps["fine_total_" + side]
        sample.append(kt_noise(temp_k, left + fine))
        # the split switch's kT/C on the left-fine difference, seen by the left node
        split.append(math.sqrt(BOLTZMANN * temp_k * fine / (left * (left + fine))))
        # charge kT C left on the summing node, out through Cfb, back through the gain
        reset.append(math.sqrt(BOLTZMANN * temp_k * caps["summing_" + side])
                     / (caps["c_fb_" + side] * gain))
    return {
        "sample": differential(*sample),
        "split": differential(*split),
        "reset": differential(*reset),
        "amp": amp_output_noise / gain,
        "comparator": cmp_noise / gain,
    }


# the parameter runs

def group(values, side, bit):
    """A group's capacitance as the converter moves it: its own bottom plate goes one way and
    the other side's the other way, so the other side's coupling counts negatively."""
    own, other = values["b%d%s" % (bit, side)], values["b%d%s" % (bit, "n" if side == "p" else "p")]
    return own - other


def capacitance_results(text):
    """Groups, dummies and node totals of each side, F.

    Each node's total gets its coupling to the other side once more, because the two sides
    move in antiphase while converting.
    """
    caps = {}
    left_bits, fine_bits = (9, 8), range(7, -1, -1)
    left_names = ["b%d%s" % (bit, side) for bit in left_bits for side in SIDES]
    fine_names = ["b%d%s" % (bit, side) for bit in fine_bits for side in SIDES]
    left = side_rows(text, "cap_left", 3 + len(left_names) + 1)
    fine = side_rows(text, "cap_fine", 3 + len(fine_names) + 1)
    for side in SIDES:
        for node, rows_of_side, names, bits, dummy in (("left", left, left_names, left_bits, "dum"),
                                                       ("fine", fine, fine_names, fine_bits, "fd")):
            total, to_other, to_vcm, *couplings = rows_of_side[side]
            values = dict(zip(names, couplings))
            groups = 0.0
            for bit in bits:
                caps["c_b%d_%s" % (bit, side)] = group(values, side, bit)
                groups += caps["c_b%d_%s" % (bit, side)]
            caps["c_%s_%s" % (dummy, side)] = to_vcm
            caps["%s_total_%s" % (node, side)] = total + to_other
            caps["c_%s_%s" % (node, side)] = total + to_other - groups - to_vcm
    caps["c_fb_p"], caps["c_fb_n"] = one_row(text, "cap_feedback", 2)
    caps["summing_p"], caps["summing_n"] = one_row(text, "cap_summing", 2)
    for name, value in caps.items():
        if value <= 0:
            raise ParameterError("%s = %.4g F is not positive" % (name, value))
    return caps


def comparator_noise_results(text):
    gain, noise = one_row(text, "cmp_noise", 2)
    if gain <= 0 or noise <= 0:
        raise ParameterError("comparator noise %.4g V over a gain of %.4g" % (noise, gain))
    return {"cmp_preamp_gain": gain, "cmp_noise_v": noise}


def write_settling(path, text, waveform):
    """One amplification window of the fine node, from the split's opening to 5 ns after SW2
    opens, for the datasheet."""
    windows = indexed_rows(text, "amp_window", 3, WARM_UP_FRAMES + len(RESIDUES))
    t_split, t_open = windows[PLOTTED_FRAME]
    try:
        data = np.loadtxt(waveform, ndmin=2)
    except (OSError, ValueError) as error:
        raise ParameterError("unreadable amplifier waveform %s: %s" % (waveform, error))
    if data.shape[1] != 2:
        raise ParameterError("%s holds %d columns, not time and value" % (waveform, data.shape[1]))
    window = window_rows(data[:, 0], data[:, 1], t_split, t_open + 5e-9)
    np.savetxt(path, window, fmt="%.6e")
    return Path(path)


def amplifier_results(text):
    frames = indexed_rows(text, "amp_frame", 4, WARM_UP_FRAMES + len(RESIDUES))
    data = frames[WARM_UP_FRAMES:]
    fit = amplifier_fit(data[:, 0], data[:, 1])
    normal, settled = one_row(text, "amp_settle", 2)
    fit["settle"] = settling_error(normal, settled)
    fit["output_cm"] = largest_magnitude(data[:, 2])
    return fit


def plate_step(direction, vref, vcm):
    """A bottom plate's move from VCM, V."""
    return (vref if direction > 0 else 0.0) - vcm


def effective_total(group, plate, top):
    """Node total from a group's plate steps and the node's steps, F, and the largest
    relative deviation of a single step from it. A zero plate step is an opening without."""
    plate, top = np.asarray(plate, dtype=float), np.asarray(top, dtype=float)
    top = top[plate != 0]
    plate = plate[plate != 0]
    if plate.size < 2 or np.sum(plate > 0) != np.sum(plate < 0):
        raise ParameterError("the plate steps must go up and down equally often")
    if np.any(plate * top <= 0) or np.any(np.abs(top) < 1e-4):
        raise ParameterError("a top-plate step is missing or has the wrong sign: %s"
                             % " ".join("%.4g" % value for value in top))
    single = group * plate / top
    total = float(np.mean(single))
    return total, largest_magnitude(single / total - 1)


def charge_results(text, caps, plan, vref, vcm):
    """Top-plate and fine-node totals, and the cubic of the equivalent sampled voltage.

    The model moves a floating top plate by C dV / C_total from the sampled voltage. We
    measure C_total per side from small steps near VCM, then take back from each read top
    plate what the coarse plates moved on that total. What is left is the sampled voltage
    the model needs, with every nonlinear charge of the real top plate folded in.

    The raw plate before the coarse plates move is fitted apart (top_k), because its junction
    charge has not been given back yet. The model prints it at the instant where the ramp
    reads the converter's plate, and converts with the equivalent voltage.
    """
    amplitude, frequency = one_row(text, "charge_sine", 2)
    samples = indexed_rows(text, "charge_sample", 7, len(plan))
    steps = indexed_rows(text, "charge_step", 5, len(plan))
    times, held_p, held_n, reference, raw_p, raw_n = samples.T
    result = {"amplitude": amplitude, "frequency": frequency}
    residuals, spreads = [], []
    for column, (side, held, raw, sign) in enumerate((("p", held_p, raw_p, 1), ("n", held_n, raw_n, -1))):
        top_plate = [plate_step(sign * opening["top"], vref, vcm) if opening["top"] else 0.0
                     for opening in plan]
        fine_plate = [plate_step(sign * opening["fine"], vref, vcm) if opening["fine"] else 0.0
                      for opening in plan]
        top, top_spread = effective_total(caps["c_b%d_%s" % (TOP_STEP_BIT, side)], top_plate,
                                          steps[:, column])
        fine, fine_spread = effective_total(caps["c_b%d_%s" % (FINE_STEP_BIT, side)], fine_plate,
                                            steps[:, 2 + column])
        spreads += [top_spread, fine_spread]

        moved = np.array([sum(caps["c_b%d_%s" % (bit, side)]
                              * plate_step(sign * direction, vref, vcm)
                              for bit, direction in zip(COARSE_BITS, opening["coarse"]))
                          for opening in plan])
        equivalent = held - moved / top
        coefficients, delay, residual = switch_fit(times, equivalent, reference, amplitude,
                                                   frequency, sign)
        for order, value in enumerate(coefficients):
            result["sw_k%d_%s" % (order, side)] = value
        raw_coefficients, _, raw_residual = switch_fit(times, raw, reference, amplitude, frequency, sign)
        for order, value in enumerate(raw_coefficients):
            result["top_k%d_%s" % (order, side)] = value
        residuals.append(raw_residual)
        result["delay_" + side] = delay
        residuals.append(residual)
        result["top_total_" + side] = top
        result["fine_total_" + side] = fine
        result["left_total_" + side] = top - fine
        result["c_left_" + side] = (top - fine - caps["c_b9_" + side] - caps["c_b8_" + side]
                                    - caps["c_dum_" + side])
        result["c_fine_" + side] = fine - caps["c_fd_" + side] - sum(
            caps["c_b%d_%s" % (bit, side)] for bit in range(7, -1, -1))
        result["residue_" + side] = largest_magnitude(held - reference)
    for name in ("c_left_p", "c_left_n", "c_fine_p", "c_fine_n"):
        if result[name] <= 0:
            raise ParameterError("%s = %.4g F from the plate steps is not positive" % (name, result[name]))
    result["residual"] = largest_magnitude(residuals)
    result["step_spread"] = largest_magnitude(spreads)
    return result


MEMORY_LEVEL_TOLERANCE = 20e-6


def memory_results(text):
    """Fraction of the previous step that stays on the held top plate, from the level held
    after the far level and after itself; the same fraction already before the sampling edge."""
    frames = indexed_rows(text, "memory_frame", 4, len(MEMORY_LEVELS))
    ends = indexed_rows(text, "memory_end", 2, len(MEMORY_LEVELS) - 1)
    # the step is taken between the tracked plates, as the model takes it between samples
    level, tracked_error, held_error = frames.T
    tracked = level + tracked_error
    step = tracked[MEMORY_FAR] - tracked[MEMORY_AFTER_SELF]
    if abs(step) < MEMORY_LEAST_STEP:
        raise ParameterError("the far level moved the held top plate by only %.4g V" % step)
    # the pins sit behind the 50 ohm source, so the two reads of one level differ by the
    # source's drop, a few microvolts
    if abs(level[MEMORY_AFTER_FAR] - level[MEMORY_AFTER_SELF]) > MEMORY_LEVEL_TOLERANCE:
        raise ParameterError("the repeated level differs: %.9g V and %.9g V"
                             % (level[MEMORY_AFTER_FAR], level[MEMORY_AFTER_SELF]))
    return {"memory": (held_error[MEMORY_AFTER_FAR] - held_error[MEMORY_AFTER_SELF]) / step,
            "tracking": (tracked_error[MEMORY_AFTER_FAR] - tracked_error[MEMORY_AFTER_SELF]) / step,
            "final_fine": largest_magnitude(ends[:, 0])}


def offset_results(text):
    searches = rows(text, "cmp_search", 4)
    if len(searches) != OFFSET_RUNS:
        raise ParameterError("%d of %d comparator search runs in the log" % (len(searches), OFFSET_RUNS))
    values = np.array([numbers(words) for words in searches])
    centre, resolution = threshold(values[:, 2], values[:, 3])
    return {"offset": -centre, "resolution": resolution}


FRONT_END_RUNS = ["capacitance", "amplifier", "amplifier_noise", "charge", "memory"]
COMPARATOR_RUNS = ["comparator_offset", "comparator_noise"]
RUNS = FRONT_END_RUNS + COMPARATOR_RUNS


def same_draw(logs):
    """The front-end decks must have drawn the same mismatch sample, and the comparator alone
    must have drawn the converter's comparator."""
    draws = {name: tuple(one_row(logs[name], "draw", 2)) for name in FRONT_END_RUNS if name in logs}
    draws.update({name: (None, one_row(logs[name], "draw_comparator", 1)[0])
                  for name in COMPARATOR_RUNS if name in logs})
    amplifiers = {draw[0] for draw in draws.values() if draw[0] is not None}
    comparators = {draw[1] for draw in draws.values()}
    if len(amplifiers) > 1 or len(comparators) > 1:
        raise ParameterError("the decks drew different mismatch samples: %s" % draws)


# The decks are independent, so they run side by side, longest first (about 22, 17, 14, 10,
# 7, 3 and 1 s of CPU at typical): three at once end them in about 26 s instead of 74 s.
PARALLEL_RUNS = 3
LONGEST_FIRST = ["memory", "charge", "amplifier", "capacitance", "comparator_offset",
                 "amplifier_noise", "comparator_noise"]


# The decks that hold the switches' isolated wells (amplifier, charge, memory) take their
# integration from @integration@: trapezoidal at reltol 1e-3, as in the ramp, and once more with
# Gear at reltol 1e-4 if that run stops on a too-small time step. The kit's well junction model
# (a 500 kOhm series resistance to an internal node without charge) can stall Newton's
# iteration when a ringing amplifier disturbs the nodes, as under the planted Miller fault; no
# setting was found that always avoids it (doc/design_notes.md). Only a repeat costs the slower
# setting. These decks run without KLU, which stalled on the same model in two CI runs.
INTEGRATION = "reltol=1e-3"
REPEAT_INTEGRATION = "method=gear reltol=1e-4"


def run_one(name, template, values, workdir):
    """One parameter deck; a too-small time step on a deck that allows it repeats the deck
    with Gear at reltol 1e-4. Returns the log, the CPU seconds and whether it repeated."""
    try:
        log, cpu = run_deck(name, fill(template, values), workdir)
        return log, cpu, False
    except ParameterError as error:
        if "@integration@" not in template or "timestep too small" not in str(error).lower():
            raise
    log, cpu = run_deck(name, fill(template, {**values, "integration": REPEAT_INTEGRATION}), workdir)
    return log, cpu, True


def run_all(setting, workdir, runs=RUNS, parallel=PARALLEL_RUNS):
    common = {"header": setting["header"], "netlist": setting["netlist"],
              "front_end": ROOT / "netlist" / "sar_adc.spice",
              "front_end_blocks": ROOT / "netlist" / "front_end.spice",
              "supplies": ROOT / "tb" / "converter_supplies.spice",
              "bottom_plates": ROOT / "tb" / "bottom_plates_vcm.spice"}
    extra = {"amplifier": amplifier_controls(setting["vcm"]), "charge": charge_controls(charge_plan()),
             "memory": memory_controls(setting["vcm"]), "comparator_offset": offset_controls()}
    (workdir / WAVEFORM).unlink(missing_ok=True)
    order = sorted(runs, key=lambda name: LONGEST_FIRST.index(name) if name in LONGEST_FIRST
                   else len(LONGEST_FIRST))
    logs, cpu = {}, {}
    with concurrent.futures.ThreadPoolExecutor(max_workers=max(1, parallel)) as pool:
        futures = {}
        for name in order:
            template = (DECKS / ("%s.sp" % name)).read_text()
            values = {**common, **extra.get(name, {}), "integration": INTEGRATION}
            futures[name] = pool.submit(run_one, name, template, values, workdir)
        # leaving the pool waits for every deck, so no ngspice outlives a failed one
        for name in runs:
            logs[name], cpu[name], repeated = futures[name].result()
            if repeated:
                print("%s: stopped on a too-small time step, repeated with Gear at reltol 1e-4" % name)
    same_draw(logs)
    return logs, cpu


def write_parameters(path, parameters, comment):
    missing = [name for name in PARAMETER_NAMES if name not in parameters]
    if missing:
        raise ParameterError("no value for %s" % ", ".join(missing))
    bad = [name for name in PARAMETER_NAMES if not math.isfinite(parameters[name])]
    if bad:
        raise ParameterError("non-finite value for %s" % ", ".join(bad))
    lines = ["# %s" % line for line in comment]
    lines += ["%s %.9g" % (name, parameters[name]) for name in PARAMETER_NAMES]
    Path(path).write_text("\n".join(lines) + "\n")
    return Path(path)


def read_parameters(path):
    values = {}
    for line in Path(path).read_text().splitlines():
        line = line.split("#", 1)[0].strip()
        if not line:
            continue
        words = line.split()
        if len(words) != 2:
            raise ParameterError("garbled parameter line: %r" % line)
        values[words[0]] = numbers(words[1:])[0]
    return values


def characterise(workdir):
    """Runs the parameter decks at the corner and sample of the environment.

    Returns the path of the parameter file and a dict of figures in readable units.
    """
    setting = environment()
    workdir = Path(workdir)
    workdir.mkdir(parents=True, exist_ok=True)
    logs, cpu = run_all(setting, workdir)
    return evaluate(logs, cpu, setting, workdir)


def evaluate(logs, cpu, setting, workdir):
    """The parameter file and the figures from the logs of every run."""
    caps = capacitance_results(logs["capacitance"])
    comparator = comparator_noise_results(logs["comparator_noise"])
    amplifier = amplifier_results(logs["amplifier"])
    amp_output_noise = one_row(logs["amplifier_noise"], "amp_noise", 1)[0]
    offset = offset_results(logs["comparator_offset"])
    memory = memory_results(logs["memory"])
    charge = charge_results(logs["charge"], caps, charge_plan(), setting["vref"], setting["vcm"])
    noise = noise_terms(setting["temp_k"], {**caps, **charge}, amplifier["gain"], amp_output_noise,
                        comparator["cmp_noise_v"])
    write_settling(workdir / "amp_settling.txt", logs["amplifier"], workdir / WAVEFORM)

    parameters = {name: caps[name] for side in SIDES for name in
                  ["c_b%d_%s" % (bit, side) for bit in BITS]
                  + ["c_%s_%s" % (part, side) for part in ("dum", "fd", "fb")]}
    parameters.update({name: value for name, value in charge.items()
                       if name.startswith(("sw_k", "top_k", "c_left_", "c_fine_"))})
    parameters.update({
        "vref": setting["vref"], "vcm": setting["vcm"], "temp_k": setting["temp_k"],
        "sw_fin": charge["frequency"],
        "amp_gain": amplifier["gain"], "amp_gain3": amplifier["gain3"],
        "amp_offset_v": amplifier["offset"], "amp_settle": amplifier["settle"],
        "cmp_offset_v": offset["offset"], "cmp_noise_v": comparator["cmp_noise_v"],
        "noise_sample_v": noise["sample"], "noise_split_v": noise["split"],
        "noise_amp_v": noise["amp"], "noise_reset_v": noise["reset"],
        "memory": memory["memory"],
    })
    sample = "mismatch seed %s" % setting["seed"] if setting["seed"] else "no mismatch"
    comment = ["lucidrange model parameters at corner %s, %s, from measure/model_params.py"
               % (setting["corner"], sample),
               "extracted array and schematic blocks; groups from .ac, node totals and the sampled",
               "voltage from plate steps in a transient",
               "the comparator's offset and noise come from the comparator alone, which stands first",
               "in its decks as in the converter and so draws the converter's comparator (checked)",
               "the amplifier's gain is read after a 31.25 ns window, falling edge 8 to rising edge 11,",
               "inside the specification's 37.5 ns amplification phase",
               "memory: fraction of the previous step left on the held top plate before CC5 moves",
               "noise terms are estimates from kT/C and .noise"]
    path = write_parameters(workdir / "model_params.txt", parameters, comment)

    lsb = full_scale() / 1024
    total = math.sqrt(sum(value ** 2 for value in noise.values()))
    figures = {}
    for name in PARAMETER_NAMES:
        if name.startswith("c_"):
            figures[name + "_ff"] = parameters[name] * 1e15
    for side in SIDES:
        figures["top_total_%s_ff" % side] = charge["top_total_" + side] * 1e15
        figures["top_total_ac_%s_ff" % side] = (caps["left_total_" + side] + caps["fine_total_" + side]) * 1e15
        figures["fine_total_%s_ff" % side] = charge["fine_total_" + side] * 1e15
        figures["fine_total_ac_%s_ff" % side] = caps["fine_total_" + side] * 1e15
    figures["plate_step_spread_pct"] = charge["step_spread"] * 100
    for side in SIDES:
        figures["sw_k0_%s_mv" % side] = parameters["sw_k0_" + side] * 1e3
        figures["sw_k1_%s" % side] = parameters["sw_k1_" + side]
        figures["sw_k2_%s_per_v" % side] = parameters["sw_k2_" + side]
        figures["sw_k3_%s_per_v2" % side] = parameters["sw_k3_" + side]
        figures["top_k1_%s" % side] = parameters["top_k1_" + side]
    figures.update({
        "sw_fit_residual_mv": charge["residual"] * 1e3,
        "sw_delay_p_ps": charge["delay_p"] * 1e12,
        "sw_delay_n_ps": charge["delay_n"] * 1e12,
        "sw_fin_mhz": charge["frequency"] / 1e6,
        "amp_gain": amplifier["gain"],
        "amp_fit_residual_mv": amplifier["residual"] * 1e3,
        "amp_window_ns": WINDOW * 1e9,
        "amp_gain2_per_v": amplifier["gain2"],
        "amp_gain3_per_v2": amplifier["gain3"],
        "amp_offset_mv": amplifier["offset"] * 1e3,
        "amp_settle_pct": amplifier["settle"] * 100,
        "amp_output_cm_mv": amplifier["output_cm"] * 1e3,
        "cmp_offset_mv": offset["offset"] * 1e3,
        "cmp_offset_resolution_mv": offset["resolution"] * 1e3,
        "cmp_noise_uv": comparator["cmp_noise_v"] * 1e6,
        "cmp_preamp_gain": comparator["cmp_preamp_gain"],
        "memory_pct": memory["memory"] * 100,
        "memory_tracking_pct": memory["tracking"] * 100,
        "memory_final_fine_mv": memory["final_fine"] * 1e3,
    })
    for part, value in noise.items():
        figures["noise_%s_uv" % part] = value * 1e6
    figures["noise_total_uv"] = total * 1e6
    figures["noise_total_lsb"] = total / lsb
    for name, value in cpu.items():
        figures["cpu_%s_s" % name] = value
    figures["cpu_total_s"] = sum(cpu.values())
    return path, figures


def budget_lines(figures, lsb):
    lines = ["noise budget, input-referred and differential (estimate from kT/C and .noise):"]
    for part in ("sample", "split", "amp", "reset", "comparator"):
        value = figures["noise_%s_uv" % part]
        lines.append("  %-10s %7.1f uV  %6.3f LSB" % (part, value, value * 1e-6 / lsb))
    lines.append("  %-10s %7.1f uV  %6.3f LSB  (budget %.0f uV)" % (
        "total", figures["noise_total_uv"], figures["noise_total_lsb"], NOISE_PLAN_V * 1e6))
    return lines


def main():
    workdir = Path(os.environ.get("SIGNOFF_DIR") or ".").resolve()
    try:
        path, figures = characterise(workdir)
        lsb = full_scale() / 1024
    except (OSError, ParameterError) as error:
        print("model_params: %s" % error, file=sys.stderr)
        return 1
    print("model_params: wrote %s" % path)
    for line in budget_lines(figures, lsb):
        print(line)
    for name, value in figures.items():
        print("%s = %.6g" % (name, value))
    return 0


if __name__ == "__main__":
    sys.exit(main())
