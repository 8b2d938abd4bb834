# ------------------------------------------------------------------
# figures.py   measurements that the benches print
# ------------------------------------------------------------------

import math
import re

import numpy as np

TARGET_UA = 20.0
CODES = 64


class FigureError(ValueError):
    pass


def _values(values, what, count=None):
    try:
        array = np.asarray(values, dtype=float)
    except (TypeError, ValueError):
        raise FigureError(f"{what}: not a list of numbers: {values!r}") from None
    if array.ndim != 1 or array.size == 0:
        raise FigureError(f"{what}: expected a flat, non-empty list of numbers")
    if count is not None and array.size != count:
        raise FigureError(f"{what}: expected {count} values, got {array.size}")
    if not np.all(np.isfinite(array)):
        raise FigureError(f"{what}: holds a value that is not finite")
    return array


# ------------------------------------------------------------------
# Accuracy and matching
# ------------------------------------------------------------------

def worst_error_pct(currents_ua, target_ua=TARGET_UA):
    """Largest distance of any output from the target, in percent of the target."""
    currents = _values(currents_ua, "output currents")
    return float(np.max(np.abs(currents - target_ua)) / target_ua * 100)


def spread_pct(currents_ua):
    """Output-to-output sigma as a share of the mean, in percent."""
    currents = _values(currents_ua, "output currents")
    if currents.size < 2:
        raise FigureError("output currents: a spread needs two outputs or more")
    mean = currents.mean()
    if mean <= 0:
        raise FigureError("output currents: the mean is not positive")
    return float(currents.std(ddof=1) / mean * 100)


def error_pct(value, reference):
    """Distance of a value from its reference, in percent of the reference."""
    value, reference = _values([value, reference], "value and reference")
    if reference == 0:
        raise FigureError("reference is zero")
    return float(abs(value - reference) / abs(reference) * 100)


def shift_pct(reference, least, most):
    """Largest move of any output away from its reference over a sweep, in percent."""
    reference = _values(reference, "reference currents")
    least = _values(least, "least currents", count=reference.size)
    most = _values(most, "most currents", count=reference.size)
    if np.any(reference <= 0):
        raise FigureError("reference currents: a current is not positive")
    if np.any(least > reference) or np.any(most < reference):
        raise FigureError("the reference lies outside the swept least and most")
    return float(np.max(np.maximum(most - reference, reference - least) / reference) * 100)


# ------------------------------------------------------------------
# Op-amp inputs and power-up
# ------------------------------------------------------------------

def tap_shift_mv(settled_mv, regulated_mv):
    """Distance of the op-amp input difference at the end of a transient from the
    same sample's regulated one, in mV."""
    settled, regulated = _values([settled_mv, regulated_mv], "settled and regulated input differences")
    return float(abs(settled - regulated))


def peak_ratio(peaks_ua, regulated_ua):
    """Largest ratio of an output's peak to its own regulated current."""
    regulated = _values(regulated_ua, "regulated currents")
    peaks = _values(peaks_ua, "peak currents", count=regulated.size)
    if np.any(regulated <= 0):
        raise FigureError("regulated currents: a current is not positive")
    if np.any(peaks < 0):
        raise FigureError("peak currents: a peak is negative")
    return float(np.max(peaks / regulated))


REFERENCE_TEMPS = {"cold": -20.0, "hot": 100.0}


def check_reference_temp(temperature, end):
    """Fails unless the regulated point kept for the cold or hot end of the
    range was read at -20 or 100 C."""
    if temperature != REFERENCE_TEMPS[end]:
        raise FigureError(f"regulated point read at {temperature:g} C, not at {REFERENCE_TEMPS[end]:g} C")


def release_ratio(release_ua, regulated_ua):
    """Loop current at which the start-up lets go, as a share of the regulated
    current; a release at or above the regulated current never lets go."""
    if not regulated_ua > 0:
        raise FigureError(f"regulated current {regulated_ua} uA is not positive")
    if not release_ua > 0:
        raise FigureError(f"release current {release_ua} uA is not positive")
    return release_ua / regulated_ua


def sweep_crossings(drive, current_ua):
    """Loop currents where the op-amp's drive AMP_OUT - VG changes sign over a
    sweep of VG with the loop broken there, each interpolated between the two
    points around it. A point of exactly zero drive is skipped, so that a
    touch without a change of sign counts as none."""
    drive = _values(drive, "drive")
    current_ua = _values(current_ua, "loop currents", count=len(drive))
    if len(drive) < 3:
        raise FigureError(f"a sweep of {len(drive)} points")
    crossings = []
    last = None
    for index, value in enumerate(drive):
        if value == 0:
            continue
        if last is not None and (value > 0) != (drive[last] > 0):
            share = drive[last] / (drive[last] - value)
            crossings.append(current_ua[last] + share * (current_ua[index] - current_ua[last]))
        last = index
    return crossings


# ------------------------------------------------------------------
# Trim characteristic, one current for each code
# ------------------------------------------------------------------

def range_end(temperature_text):
    """'cold' or 'hot' for a run at -20 or 100 C, from signoff's SIGNOFF_TEMP."""
    if temperature_text is None:
        raise FigureError("SIGNOFF_TEMP unset")
    try:
        temperature = round(float(temperature_text))
    except ValueError:
        raise FigureError(f"unparsed SIGNOFF_TEMP {temperature_text!r}") from None
    ends = {-20: "cold", 100: "hot"}
    if temperature not in ends:
        raise FigureError(f"a regulated solution is solved at -20 and 100 C only, not {temperature_text}")
    return ends[temperature]


def _trim_curve(currents_ua):
    return _values(currents_ua, "trim currents", count=CODES)


def lsb_pct(currents_ua, nominal_ua=TARGET_UA):
    """Mean step over the whole range, as a share of the nominal current, in percent."""
    currents = _trim_curve(currents_ua)
    return float((currents[-1] - currents[0]) / (CODES - 1) / nominal_ua * 100)


def dnl_lsb(currents_ua):
    """Largest absolute differential nonlinearity, in mean steps."""
    currents = _trim_curve(currents_ua)
    steps = np.diff(currents)
    mean_step = (currents[-1] - currents[0]) / (CODES - 1)
    if mean_step <= 0:
        raise FigureError("trim currents: the mean step is not positive")
    return float(np.max(np.abs(steps / mean_step - 1)))


def reversals(currents_ua):
    """Number of code steps whose current falls."""
    return int(np.sum(np.diff(_trim_curve(currents_ua)) < 0))


def code_at_target(currents_ua, target_ua=TARGET_UA):
    """Fractional code whose current equals the target.

    Between codes the curve is interpolated; beyond either end it is extended
    with the mean step, so that a target out of range reads below 0 or above 63.
    """
    currents = _trim_curve(currents_ua)
    mean_step = (currents[-1] - currents[0]) / (CODES - 1)
    if mean_step <= 0:
        raise FigureError("trim currents: the mean step is not positive")
    if target_ua < currents[0]:
        return float((target_ua - currents[0]) / mean_step)
    if target_ua > currents[-1]:
        return float(CODES - 1 + (target_ua - currents[-1]) / mean_step)
    for code in range(CODES - 1):
        low, high = currents[code], currents[code + 1]
        if low <= target_ua <= high and high > low:
            return float(code + (target_ua - low) / (high - low))
    raise FigureError("trim currents: the target lies only on a falling step")


# ------------------------------------------------------------------
# Loop
# ------------------------------------------------------------------

def phase_margin_deg(frequency_hz, return_ratio):
    """Phase margin and crossover frequency of a return ratio T.

    T is taken with the sign of a negative-feedback loop, positive and real at low
    frequency, as Tian's probe gives it; the margin is 180 degrees plus its phase
    where |T| first falls through one.
    """
    frequency = _values(frequency_hz, "frequencies")
    ratio = np.asarray(return_ratio, dtype=complex)
    if ratio.shape != frequency.shape or not np.all(np.isfinite(ratio)):
        raise FigureError("return ratio: needs one finite complex value for each frequency")
    if np.any(np.diff(frequency) <= 0):
        raise FigureError("frequencies: not rising")
    magnitude = np.abs(ratio)
    if magnitude[0] < 1:
        raise FigureError("return ratio: below unity at the lowest frequency")
    phase = np.unwrap(np.angle(ratio))
    if abs(phase[0]) > math.pi / 2:
        raise FigureError("return ratio: not positive at the lowest frequency, so the loop is not negative feedback there")
    crossings = np.nonzero((magnitude[:-1] >= 1) & (magnitude[1:] < 1))[0]
    if crossings.size == 0:
        raise FigureError("return ratio: no unity crossing in the swept range")
    index = crossings[0]

    # interpolate on log frequency and log magnitude
    y0, y1 = math.log(magnitude[index]), math.log(magnitude[index + 1])
    share = y0 / (y0 - y1)
    crossover = math.exp(math.log(frequency[index]) + share * math.log(frequency[index + 1] / frequency[index]))
    crossing_phase = phase[index] + share * (phase[index + 1] - phase[index])
    return float(180 + math.degrees(crossing_phase)), float(crossover)


# ------------------------------------------------------------------
# Noise of each block
# ------------------------------------------------------------------

NOISE_BLOCKS = {"bandgap": "xdut.xbg", "trim": "xdut.xtrim", "dist": "xdut.xdist"}
NOISE_TOTAL  = "onoise_total"


def read_noise_summary(path):
    """Text of the noise summary that the bench writes; a missing or empty file fails."""
    try:
        text = path.read_text(errors="replace")
    except FileNotFoundError:
        raise FigureError(f"{path} missing") from None
    if not text.strip():
        raise FigureError(f"{path} is empty")
    return text


def _summary_rows(text):
    rows = []
    for line in text.splitlines():
        if not line.strip():
            continue
        parts = line.split(" = ")
        if len(parts) != 2 or not parts[0].strip():
            raise FigureError(f"unparsed noise summary line: {line.strip()!r}")
        try:
            value = float(parts[1])
        except ValueError:
            raise FigureError(f"unparsed noise summary value: {line.strip()!r}") from None
        if not math.isfinite(value) or value < 0:
            raise FigureError(f"noise summary: {parts[0].strip()} is {value}")
        rows.append((parts[0].strip().lower(), value))
    return rows


def _block_of(name, blocks):
    # the device letter comes first, then the instance path
    instance = name.partition(".")[2]
    for block, prefix in blocks.items():
        if instance.startswith(prefix + "."):
            return block
    return None


def noise_shares(text, blocks=NOISE_BLOCKS, tolerance=0.1):
    """Integrated output noise of each block and of all sources together, from
    the noise2 plot of a noise analysis with its per-source summary.

    A block's figure is the root of the sum of squares of its source lines. The
    per-device lines, whose names another line continues after a '_', are
    skipped because they are wrong by orders of magnitude for the OSDI devices.
    The sources must come within the tolerance of onoise_total.
    """
    rows = _summary_rows(text)
    totals = [value for name, value in rows if name == NOISE_TOTAL]
    if len(totals) != 1:
        raise FigureError(f"noise summary: {len(totals)} {NOISE_TOTAL} lines, expected one")
    total = totals[0]
    if total <= 0:
        raise FigureError(f"noise summary: {NOISE_TOTAL} is not positive")

    # PSP names both of its flicker sources alike, so repeated names are all kept
    lines = [(name[len(NOISE_TOTAL) + 1:], value) for name, value in rows if name.startswith(NOISE_TOTAL + "_")]
    devices = {name[:index] for name, _ in lines for index, char in enumerate(name) if char == "_"}
    sources = [(name, value) for name, value in lines if name not in devices]
    if not sources:
        raise FigureError("noise summary: no source lines")

    squares = dict.fromkeys(blocks, 0.0)
    counts = dict.fromkeys(blocks, 0)
    for name, value in sources:
        block = _block_of(name, blocks)
        if block is not None:
            squares[block] += value**2
            counts[block] += 1
    empty = [blocks[block] for block, count in counts.items() if count == 0]
    if empty:
        raise FigureError(f"noise summary: no source lines under {', '.join(empty)}")

    shares = {block: math.sqrt(square) for block, square in squares.items()}
    shares["sources"] = math.sqrt(sum(value**2 for _, value in sources))
    shares["total"] = total
    if abs(shares["sources"] / total - 1) > tolerance:
        raise FigureError(f"noise summary: the sources add up to {shares['sources']:.4g}, "
                          f"not within {tolerance:.0%} of {NOISE_TOTAL} {total:.4g}")
    return shares


# ------------------------------------------------------------------
# Reading bench output
# ------------------------------------------------------------------

POINT = re.compile(r"^(\w+)\s+(-?\d+)\s+(\S+)\s*$")


def read_points(text, tag):
    """Rows 'TAG INDEX VALUE' of a log, as a dict; a row of that tag that does not parse fails."""
    points = {}
    for line in text.splitlines():
        words = line.split()
        if not words or words[0] != tag:
            continue
        match = POINT.match(line.strip())
        if not match:
            raise FigureError(f"unparsed {tag} line: {line.strip()!r}")
        try:
            value = float(match[3])
        except ValueError:
            raise FigureError(f"unparsed {tag} value: {line.strip()!r}") from None
        if not math.isfinite(value):
            raise FigureError(f"{tag} {match[2]} is not finite")
        index = int(match[2])
        if index in points:
            raise FigureError(f"{tag} {index} appears twice")
        points[index] = value
    if not points:
        raise FigureError(f"no {tag} rows in the log")
    return points


def series(points, count, what):
    """Values of indices 0 .. count-1 in order; a missing index fails."""
    missing = [index for index in range(count) if index not in points]
    if missing:
        raise FigureError(f"{what}: missing index {missing[0]}")
    extra = sorted(set(points) - set(range(count)))
    if extra:
        raise FigureError(f"{what}: index {extra[0]} out of range")
    return [points[index] for index in range(count)]


def transient_ops(text):
    """Operating points of the log that were left to ngspice's transient fallback."""
    return len(re.findall(r"(?im)^note: transient op started", text))


def no_transient_op(text):
    """Fails when an operating point of the log was left to ngspice's transient
    fallback, which stops before the loop has settled and reports no error."""
    count = transient_ops(text)
    if count:
        raise FigureError(f"{count} operating point(s) fell back to a transient one")
