# ----------------------------------------------------------------------
# mismatch.py   spread of a bench's figures over the mismatch samples
# ----------------------------------------------------------------------
"""Prints the lowest, mean, sigma and highest of each figure of a bench
over its mismatch samples, one line per corner and figure.

    python3 -m pumice_quad.mismatch SPEC_FOLDER BENCH [FIGURE...]

SPEC_FOLDER is the spec folder of a `signoff run` or `signoff sim`; the
samples are its BENCH/CORNER_sample_N/post.log files. The sigma is the
sample standard deviation (n - 1). Exits non-zero when a sample has no
post.log or a line of it does not read as "name = number", or when a
named figure is missing from a sample.
"""

import math
import re
import sys
from pathlib import Path

SAMPLE_FOLDER = re.compile(r"^(\w+?)_sample_(\d+)$")
FIGURE = re.compile(r"^(\w+)\s*=\s*(\S+)$")


class RecordError(ValueError):
    pass


def read_post(path):
    """{name: float} from a post.log of "name = value" lines."""
    if not path.is_file():
        raise RecordError(f"no {path}")
    figures = {}
    for line in path.read_text().splitlines():
        if not line.strip():
            continue
        match = FIGURE.match(line.strip())
        if not match:
            raise RecordError(f"unparsed line in {path}: {line}")
        try:
            figures[match.group(1)] = float(match.group(2))
        except ValueError:
            raise RecordError(f"not a number in {path}: {line}") from None
    return figures


def read_samples(bench_folder):
    """{corner: {sample: {name: value}}} over the sample folders of a bench."""
    if not bench_folder.is_dir():
        raise RecordError(f"no {bench_folder}")
    corners = {}
    for folder in sorted(bench_folder.iterdir()):
        match = SAMPLE_FOLDER.match(folder.name)
        if not match:
            continue
        corner, sample = match.group(1), int(match.group(2))
        corners.setdefault(corner, {})[sample] = read_post(folder / "post.log")
    if not corners:
        raise RecordError(f"no mismatch samples in {bench_folder}")
    return corners


def spread(values):
    """(lowest, mean, sigma, highest) of a list of at least two values."""
    n = len(values)
    mean = sum(values) / n
    sigma = math.sqrt(sum((v - mean) ** 2 for v in values) / (n - 1))
    return min(values), mean, sigma, max(values)


def table(corners, names=None):
    lines = []
    for corner, samples in corners.items():
        wanted = names or sorted(next(iter(samples.values())))
        for name in wanted:
            missing = [s for s, f in samples.items() if name not in f]
            if missing:
                raise RecordError(f"{name} missing at {corner} sample {missing[0]}")
            values = [samples[s][name] for s in sorted(samples)]
            if len(values) < 2:
                raise RecordError(f"{corner} has one sample; a spread needs two")
            low, mean, sigma, high = spread(values)
            worst = min(samples, key=lambda s: samples[s][name])
            lines.append(f"{corner:4s} {name:12s} n={len(values):3d} lowest={low:9.3f} "
                         f"(sample {worst}) mean={mean:9.3f} sigma={sigma:7.3f} highest={high:9.3f}")
    return lines


def main(argv):
    if len(argv) < 3:
        print(__doc__, file=sys.stderr)
        return 2
    try:
        corners = read_samples(Path(argv[1]) / argv[2])
        lines = table(corners, argv[3:] or None)
    except RecordError as error:
        print(f"mismatch: {error}", file=sys.stderr)
        return 1
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
