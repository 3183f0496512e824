#!/usr/bin/env python3
"""Block failure probability of daecol and daecol64 from the offset and split runs of signoff, an estimate.

The method follows "Yield Estimation of SRAM and Design of a Dual Functionality Read-Write Driver for SRAM"
(Chapter 3) and "A yield centric statistical design method for optimization of the SRAM active column"
(Section II).
"""

import math
import re
import sys
from pathlib import Path

CELLS = 16
COLUMNS = 16
WORDS = 16
MIN_SAMPLES = 20

# Each cell is read in both data. The offset bench's sign means that BL must sit that far below BLB before the
# driver reads a 0, so against splits taken in the data's direction a read of 0 sees +o and a read of 1 sees -o.
READS = ((+1, CELLS), (-1, CELLS))

SPLITS_HEADER = ["word", "column", "data", "split_mv"]
NUMBER = re.compile(r"[-+]?(\d+\.?\d*|\.\d+)([eE][-+]?\d+)?")
SAMPLE_FOLDER = re.compile(r"(.+)_sample_(\d+)")

# trapezoid grid: dense pieces this many sigma either side of every feature
SPAN = 40.0
PIECE_POINTS = 2001
COVER_POINTS = 20001

# Below this z the complementary error function underflows, so ln Phi(z) comes from its asymptotic series.
SERIES_Z = -30.0


class InputError(Exception):
    pass


# Gaussian pieces

def spread(values):
    """Sample sigma (n - 1)."""
    if len(values) < 2:
        return math.nan
    mean = sum(values) / len(values)
    return math.sqrt(sum((v - mean) ** 2 for v in values) / (len(values) - 1))


def gaussian_fit(values, what):
    """Mean and sample sigma of values."""
    if len(values) < MIN_SAMPLES:
        raise InputError(f"{what}: {len(values)} values, fewer than the {MIN_SAMPLES} that a fit needs")
    mean, sigma = sum(values) / len(values), spread(values)
    if not sigma > 0:
        raise InputError(f"{what}: every value is {mean}, so there is no spread to fit")
    return mean, sigma


def log_normal_cdf(z):
    """ln Phi(z), also where Phi(z) underflows."""
    if z > SERIES_Z:
        return math.log(0.5 * math.erfc(-z / math.sqrt(2.0)))
    inverse_square = 1.0 / (z * z)
    series, term = 1.0, 1.0
    for k in range(1, 6):
        term *= -(2 * k - 1) * inverse_square
        series += term
    return -0.5 * z * z - math.log(-z) - 0.5 * math.log(2 * math.pi) + math.log(series)


def log_normal_pdf(x, mean, sigma):
    u = (x - mean) / sigma
    return -0.5 * u * u - math.log(sigma * math.sqrt(2 * math.pi))


def log_sum_exp(logs):
    top = max(logs)
    if top in (-math.inf, math.inf):
        return top
    return top + math.log(sum(math.exp(v - top) for v in logs))


def log_hazard(log_f):
    """ln(-ln(1 - F)) from ln F. The hazard is F itself where F is tiny."""
    if log_f < -30:
        return log_f
    if log_f >= 0:
        return math.inf
    return math.log(-math.log1p(-math.exp(log_f)))


def log_one_minus_exp(log_x):
    """ln(1 - e^-x) from ln x, so that a survival next to 1 keeps its digits."""
    if log_x < -30:
        return log_x
    return math.log(-math.expm1(-math.exp(log_x)))


def log_any_fails(offset_at, split, reads):
    """ln P(some read's weakest split lies below the offset it faces). reads holds (sign, cells) pairs, and a
    read with sign -1 faces -offset_at."""
    mean, sigma = split
    terms = [math.log(cells) + log_hazard(log_normal_cdf((sign * offset_at - mean) / sigma)) for sign, cells in reads]
    return log_one_minus_exp(log_sum_exp(terms))


# convolution and worst-of-n

def grid(offset, split, reads):
    """Integration points: a cover of the whole range, and dense pieces on the offset density, on each read's
    split step and on the peak that the two tails make together."""
    (mean_o, sigma_o), (mean_s, sigma_s) = offset, split
    joint = 1.0 / math.sqrt(1.0 / sigma_o ** 2 + 1.0 / sigma_s ** 2)
    pieces = [(mean_o, sigma_o)]
    for sign, _ in reads:
        centre = sign * mean_s
        peak = (mean_o * sigma_s ** 2 + centre * sigma_o ** 2) / (sigma_o ** 2 + sigma_s ** 2)
        pieces += [(centre, sigma_s), (peak, joint)]
    low = min(c - SPAN * w for c, w in pieces)
    high = max(c + SPAN * w for c, w in pieces)
    points = {low + (high - low) * i / (COVER_POINTS - 1) for i in range(COVER_POINTS)}
    for centre, width in pieces:
        points.update(centre + width * SPAN * (2 * i / (PIECE_POINTS - 1) - 1) for i in range(PIECE_POINTS))
    return sorted(points)


def log_column_failure(offset, split, reads=READS):
    """ln P_col = ln of the integral of f_offset(o) * P(a read fails at o) do, by the trapezoid rule in log form."""
    for mean, sigma in (offset, split):
        if not sigma > 0:
            raise ValueError("a Gaussian needs a positive sigma")
    points = grid(offset, split, reads)
    terms = []
    for i, o in enumerate(points):
        width = (points[min(i + 1, len(points) - 1)] - points[max(i - 1, 0)]) / 2
        if width > 0:
            terms.append(math.log(width) + log_normal_pdf(o, *offset) + log_any_fails(o, split, reads))
    return log_sum_exp(terms)


def log_block_failure(log_column, columns=COLUMNS):
    """ln P_block = ln(1 - (1 - P_col)^columns)."""
    return log_one_minus_exp(math.log(columns) + log_hazard(log_column))


def worst(estimates):
    """The name of the estimate with the highest block failure. estimates maps a name to ln P_block."""
    if not estimates:
        raise ValueError("no estimate to choose from")
    return max(estimates, key=lambda name: estimates[name])


# readers

def read_offset(path):
    """The one offset_mv figure of an offset run's log."""
    if not path.is_file():
        raise InputError(f"{path}: missing")
    found = []
    for number, line in enumerate(path.read_text().splitlines(), 1):
        if line.split("=")[0].strip() != "offset_mv":
            continue
        value = line.split("=", 1)[1].strip() if "=" in line else ""
        if not NUMBER.fullmatch(value):
            raise InputError(f"{path}:{number}: cannot read '{line.strip()}'")
        found.append(float(value))
    if len(found) != 1:
        raise InputError(f"{path}: {len(found)} offset_mv lines, not one")
    return found[0]


def read_splits(path, word_count=WORDS):
    """The split_mv column of a split or replica run's splits_mv.txt; every line must hold one half-cell of a macro
    of that many words."""
    if not path.is_file():
        raise InputError(f"{path}: missing")
    lines = [line for line in path.read_text().splitlines() if line.strip()]
    if not lines:
        raise InputError(f"{path}: empty")
    if lines[0].split() != SPLITS_HEADER:
        raise InputError(f"{path}:1: the header is not '{' '.join(SPLITS_HEADER)}'")
    seen, splits = set(), []
    for number, line in enumerate(lines[1:], 2):
        words = line.split()
        if (len(words) != 4 or not words[0].isdigit() or not words[1].isdigit() or not NUMBER.fullmatch(words[3])
                or not re.fullmatch(r"(0x)?[0-9a-fA-F]+", words[2])):
            raise InputError(f"{path}:{number}: cannot read '{line.strip()}'")
        if int(words[0]) >= word_count or int(words[1]) >= COLUMNS:
            raise InputError(f"{path}:{number}: word {words[0]} or column {words[1]} does not exist")
        if tuple(words[:3]) in seen:
            raise InputError(f"{path}:{number}: word {words[0]}, column {words[1]}, data {words[2]} comes twice")
        seen.add(tuple(words[:3]))
        splits.append(float(words[3]))
    if not splits:
        raise InputError(f"{path}: a header and no half-cell")
    return splits


def sample_folders(bench, nominal=()):
    """{corner: [(sample, folder)]} of a bench's per-sample run folders. Folders named in nominal (the bench's runs
    without mismatch, such as the replica bench's at each corner) are passed over; any other folder fails."""
    if not bench.is_dir():
        raise InputError(f"{bench}: missing")
    corners = {}
    for folder in sorted(bench.iterdir()):
        match = SAMPLE_FOLDER.fullmatch(folder.name)
        if not match and folder.name in nominal:
            continue
        if not match:
            raise InputError(f"{folder}: not a sample's folder (CORNER_sample_N)")
        corners.setdefault(match.group(1), []).append((int(match.group(2)), folder))
    if not corners:
        raise InputError(f"{bench}: no run folders")
    return {corner: sorted(runs) for corner, runs in corners.items()}


def described(bench, corner, runs, name):
    numbers = [n for n, _ in runs]
    span = f"N = {numbers[0]} to {numbers[-1]}" if numbers == list(range(numbers[0], numbers[-1] + 1)) else f"N in {numbers}"
    return f"{len(runs)} files {bench}/{corner}_sample_N/{name}, {span}"


# report

def log10(log_value):
    return log_value / math.log(10)


def probability(log_value):
    return f"{math.exp(log_value):.3e}" if log_value > -700 else f"10^{log10(log_value):.2f}"


# the replica bench's runs without mismatch, at the five corners and at ss at either temperature
NOMINAL64 = ("tt", "ss", "ff", "sf", "fs", "ss_temp_85.0", "ss_temp_-20.0", "tt_temp_27.0", "ff_temp_85.0")

USAGE = ("usage: estimate.py SPEC, the spec folder of a signoff run of signoff/daecol.toml, or\n"
         "       estimate.py SPEC64 SPEC, that of signoff/daecol64.toml and the 16-row run whose drivers' offsets it takes")


def main(argv):
    if len(argv) not in (1, 2):
        raise SystemExit(USAGE)
    spec = Path(argv[0])
    # daecol64 has the 16-row macro's drivers, so its offsets come from the 16-row run
    cells, split_bench, offset_spec = (CELLS, "split", spec) if len(argv) == 1 else (64, "replica", Path(argv[1]))
    macro = "daecol" if cells == CELLS else "daecol64"
    try:
        offsets_by_corner = sample_folders(offset_spec / "offset")
        if len(offsets_by_corner) != 1:
            raise InputError(f"{offset_spec / 'offset'}: offsets at {len(offsets_by_corner)} corners, not one")
        (offset_corner, offset_runs), = offsets_by_corner.items()
        offsets = [read_offset(folder / "run.log") for _, folder in offset_runs]
        offset = gaussian_fit(offsets, "offsets")
        nominal = () if cells == CELLS else NOMINAL64
        split_runs = sample_folders(spec / split_bench, nominal)
        per_sample = {corner: [read_splits(folder / "splits_mv.txt", cells) for _, folder in runs]
                      for corner, runs in split_runs.items()}
        splits = {corner: [s for values in samples for s in values] for corner, samples in per_sample.items()}
        fits = {corner: gaussian_fit(values, f"splits at {corner}") for corner, values in splits.items()}
    except InputError as error:
        raise SystemExit(f"estimate: {error}")

    print(f"estimate: block failure probability of {macro} from Gaussian fits to the runs in {spec}"
          + (f" and the offsets in {offset_spec}" if offset_spec != spec else ""))
    print(f"offsets: {len(offsets)} samples at {offset_corner}, mean {offset[0]:.2f} mV, sigma {offset[1]:.2f} mV "
          f"({described('offset', offset_corner, offset_runs, 'run.log')})")
    for corner, (mean, sigma) in fits.items():
        lowest = min(splits[corner])
        print(f"splits at {corner}: {len(splits[corner])} half-cells, mean {mean:.2f} mV, sigma {sigma:.2f} mV, lowest "
              f"{lowest:.2f} mV ({(lowest - mean) / sigma:.2f} sigma) ({described(split_bench, corner, split_runs[corner], 'splits_mv.txt')})")
        means = [sum(values) / len(values) for values in per_sample[corner]]
        sigmas = [spread(values) for values in per_sample[corner]]
        print(f"splits at {corner}, each sample alone: mean {min(means):.2f} to {max(means):.2f} mV, "
              f"sigma {min(sigmas):.2f} to {max(sigmas):.2f} mV")
    print(f"assumed: the offset and, at each corner, the half-cell split are each one Gaussian pooled over samples, "
          f"columns, words and data; each of the {cells} cells of a column draws its two half-cell splits from it "
          f"independently and is read in both data against its driver's offset (+o for a 0, -o for a 1); "
          f"the {COLUMNS} columns fail independently")

    blocks = {}
    for corner, fit in fits.items():
        log_column = log_column_failure(offset, fit, ((+1, cells), (-1, cells)))
        blocks[corner] = log_block_failure(log_column)
        print(f"{corner}: p_column = {probability(log_column)} (log10 {log10(log_column):.2f}), "
              f"p_block = {probability(blocks[corner])} (log10 {log10(blocks[corner]):.2f})")
    corner = worst(blocks)
    print(f"worst corner = {corner}")
    print(f"p_block = {probability(blocks[corner])}")
    print(f"log10_p_block = {log10(blocks[corner]):.2f}")


if __name__ == "__main__":
    main(sys.argv[1:])
