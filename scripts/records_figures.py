import math
import os
import re

TRIM_TARGET_UA = 10.0
SPOT_FREQUENCIES = [1.0, 10.0, 100.0, 1e3, 1e4, 1e5, 1e6, 1e7, 1e8]

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
FIGURE_LINE = re.compile(rf"^(\w+) = ({NUMBER})\s*$")
TRIM_FIGURES = ("itest_reading_ua", "trim_code", "iref_3v3_ua", "iref_2v7_ua", "iref_3v6_ua", "error_pct")


class RecordError(Exception):
    pass


# PRINTED FIGURES
def read_figures(text):
    figures = {}
    for line in text.splitlines():
        match = FIGURE_LINE.match(line.strip())
        if match:
            figures[match.group(1)] = float(match.group(2))
    return figures


# A file of printed figures that must hold every one of the names.
def read_figure_file(path, names):
    if not os.path.isfile(path):
        raise RecordError(f"{path}: no such file")
    with open(path) as handle:
        found = read_figures(handle.read())
    missing = [name for name in names if name not in found]
    if missing:
        raise RecordError(f"{path}: no {', '.join(missing)}")
    return found


# ONE TRIM SAMPLE
# A sample is trimmed only when every figure of the bench was printed. A refusal of the
# procedure is told apart from any other failure by the bench's own message.
def trim_sample(log_text):
    figures = read_figures(log_text)
    refusal = re.search(r"trim procedure refused (.*)$", log_text, re.MULTILINE)
    if refusal:
        return {"status": "refused", "message": refusal.group(1).strip(), "figures": figures}
    missing = [name for name in TRIM_FIGURES if name not in figures]
    if missing:
        lines = [line.strip() for line in log_text.splitlines() if line.strip()]
        message = lines[-1] if lines else "empty log"
        return {"status": "failed", "message": message, "figures": figures}
    return {"status": "trimmed", "message": "", "figures": figures}


def trim_samples(run_dir, corner, count):
    samples = []
    for index in range(1, count + 1):
        log = os.path.join(run_dir, "spec", "trim", f"{corner}_sample_{index}", "command.log")
        if not os.path.isfile(log):
            samples.append({"index": index, "status": "missing", "message": "no run folder or log", "figures": {}})
            continue
        with open(log) as handle:
            sample = trim_sample(handle.read())
        sample["index"] = index
        samples.append(sample)
    return samples


# SPREAD
# Sample sigma (n - 1). The worst is the value farthest from the target, with its sign kept.
def spread(values, target):
    if len(values) < 2:
        raise RecordError(f"spread needs at least two values, got {len(values)}")
    mean = sum(values) / len(values)
    sigma = math.sqrt(sum((value - mean) ** 2 for value in values) / (len(values) - 1))
    worst = max(values, key=lambda value: abs(value - target))
    return {"mean": mean, "sigma": sigma, "worst": worst, "count": len(values)}


# STRAIGHT-LINE FIT
# Least squares of y on x. The residual is y less the line, and its largest magnitude is
# returned with its sign and the x where it falls.
def line_fit(xs, ys):
    if len(xs) != len(ys):
        raise RecordError(f"{len(xs)} inputs against {len(ys)} outputs")
    if len(xs) < 3:
        raise RecordError(f"a line fit needs at least three points, got {len(xs)}")
    count = len(xs)
    mean_x = sum(xs) / count
    mean_y = sum(ys) / count
    spread_x = sum((x - mean_x) ** 2 for x in xs)
    if spread_x == 0.0:
        raise RecordError("every input is the same")
    slope = sum((x - mean_x) * (y - mean_y) for x, y in zip(xs, ys)) / spread_x
    offset = mean_y - slope * mean_x
    residuals = [y - (slope * x + offset) for x, y in zip(xs, ys)]
    largest = max(range(count), key=lambda index: abs(residuals[index]))
    return {
        "slope": slope,
        "offset": offset,
        "residuals": residuals,
        "largest": residuals[largest],
        "largest_at": xs[largest],
    }


# WRDATA FILES
# ngspice writes one pair of columns (scale, value) for each vector. Every line must hold
# the expected number of numbers.
def read_wrdata(path, vectors=1):
    if not os.path.isfile(path):
        raise RecordError(f"{path}: no such file")
    rows = []
    with open(path) as handle:
        for number, line in enumerate(handle, 1):
            if not line.strip():
                continue
            fields = line.split()
            if len(fields) != 2 * vectors:
                raise RecordError(f"{path}:{number}: {len(fields)} columns, expected {2 * vectors}")
            try:
                values = [float(field) for field in fields]
            except ValueError:
                raise RecordError(f"{path}:{number}: unreadable line '{line.strip()}'") from None
            if any(math.isnan(value) or math.isinf(value) for value in values):
                raise RecordError(f"{path}:{number}: not a finite number")
            rows.append(values)
    if not rows:
        raise RecordError(f"{path}: no data")
    return rows


# SPOT VALUE OF A SPECTRUM
# Interpolated on log-log axes between the two nearest points. A frequency outside the
# sweep is an error, never an extrapolation.
def spot(frequencies, values, frequency):
    if len(frequencies) != len(values) or len(frequencies) < 2:
        raise RecordError("a spectrum needs at least two points and one value a frequency")
    if any(later <= earlier for earlier, later in zip(frequencies, frequencies[1:])):
        raise RecordError("the frequencies do not rise")
    low, high = frequencies[0], frequencies[-1]
    if not low * (1 - 1e-9) <= frequency <= high * (1 + 1e-9):
        raise RecordError(f"{frequency:g} Hz is outside the sweep, {low:g} to {high:g} Hz")
    for index in range(len(frequencies) - 1):
        if frequencies[index + 1] >= frequency * (1 - 1e-9):
            break
    f1, f2 = frequencies[index], frequencies[index + 1]
    v1, v2 = values[index], values[index + 1]
    if v1 <= 0.0 or v2 <= 0.0:
        raise RecordError(f"a spectrum value near {frequency:g} Hz is not positive")
    share = (math.log(frequency) - math.log(f1)) / (math.log(f2) - math.log(f1))
    share = min(max(share, 0.0), 1.0)
    return math.exp(math.log(v1) + share * (math.log(v2) - math.log(v1)))


# RANGE OF THE TRIM PROCEDURE
# The lowest and highest readings that the tester entry accepts, by bisection to 1 nA
# from 10 uA towards 1 and 100 uA. accepts takes a reading in uA.
def accepted_range(accepts):
    if not accepts(TRIM_TARGET_UA):
        raise RecordError(f"the tester entry refuses {TRIM_TARGET_UA:g} uA")
    edges = []
    for outside in (1.0, 100.0):
        if accepts(outside):
            raise RecordError(f"the tester entry accepts {outside:g} uA")
        inside = TRIM_TARGET_UA
        while abs(outside - inside) > 1e-3:
            middle = (inside + outside) / 2
            if accepts(middle):
                inside = middle
            else:
                outside = middle
        edges.append(inside)
    return edges


# DC TRANSFER OF THE LINEARITY RECORD
# 101 points from -0.5 to +0.5 V of differential input, fitted by a straight line.
def transfer_fit(path):
    rows = read_wrdata(path)
    if len(rows) != 101:
        raise RecordError(f"{path} holds {len(rows)} points, not 101")
    if abs(rows[0][0] + 0.5) > 1e-9 or abs(rows[-1][0] - 0.5) > 1e-9:
        raise RecordError(f"{path} runs from {rows[0][0]:g} to {rows[-1][0]:g} V, not -0.5 to 0.5 V")
    return line_fit([row[0] for row in rows], [row[1] for row in rows])


# NOISE SPECTRA
# Spot values in nV/rtHz at SPOT_FREQUENCIES, and the widest relative gap of one spectrum
# to another within a band, with its sign and frequency.
def spot_values(path):
    rows = read_wrdata(path)
    values = [row[1] * 1e9 for row in rows]
    return [spot([row[0] for row in rows], values, frequency) for frequency in SPOT_FREQUENCIES]


def widest_gap(rows, reference, low=0.0, high=math.inf):
    if len(rows) != len(reference) or any(abs(row[0] / other[0] - 1.0) > 1e-6 for row, other in zip(rows, reference)):
        raise RecordError("the two spectra have different frequencies")
    gaps = [(row[1] / other[1] - 1.0, row[0]) for row, other in zip(rows, reference) if low <= row[0] <= high]
    if not gaps:
        raise RecordError(f"no point from {low:g} to {high:g} Hz")
    return max(gaps, key=lambda gap: abs(gap[0]))
