"""Histogram and sigma of the offset Monte Carlo that `make mc` runs.

Reads each sample's folder under the simulation folder that `signoff sim ... offset --samples N` wrote, and
writes the histogram and a short table to the output folder. A sample must either give offset_mv or end
with the bench's own error line (its offset lies outside the search window); anything else fails.
"""
import argparse
import math
import re
import statistics
import sys
from pathlib import Path

SAMPLE = re.compile(r"tt_sample_(\d+)$")
FIGURE = re.compile(r"^offset_mv = (\S+)$", re.M)
WINDOW_ERROR = re.compile(r"^error: (both ends of the \+-100 mV window decide the same way|the search ended at the \w+ end)", re.M)
WINDOW_MV = 100.0


class SampleError(Exception):
    pass


def read(folder):
    """{sample: offset in mV, or None where the offset lies outside the window}."""
    found = {}
    for sample in sorted(Path(folder).iterdir()):
        match = SAMPLE.match(sample.name)
        if not match:
            continue
        log = (sample / "run.log").read_text() if (sample / "run.log").exists() else ""
        post = (sample / "post.log").read_text() if (sample / "post.log").exists() else ""
        figures = FIGURE.findall(post)
        if len(figures) == 1 and not WINDOW_ERROR.search(log):
            try:
                found[int(match[1])] = float(figures[0])
            except ValueError:
                raise SampleError(f"{sample.name}: offset_mv = {figures[0]} is not a number") from None
            if not math.isfinite(found[int(match[1])]):
                raise SampleError(f"{sample.name}: offset_mv = {figures[0]} is not finite")
        elif not figures and WINDOW_ERROR.search(log):
            found[int(match[1])] = None
        else:
            raise SampleError(f"{sample.name}: neither one offset_mv nor the window error")
    if not found:
        raise SampleError(f"{folder}: no sample folders")
    return found


def chi2_quantile(probability, freedom):
    """Wilson and Hilferty's cube-root form, within 0.1 % of the exact quantile for a few hundred degrees."""
    z = statistics.NormalDist().inv_cdf(probability)
    return freedom * (1 - 2 / (9 * freedom) + z * math.sqrt(2 / (9 * freedom))) ** 3


def summary(found, confidence=0.95):
    inside = [value for value in found.values() if value is not None]
    if len(inside) < 2:
        raise SampleError(f"only {len(inside)} of {len(found)} samples resolved")
    count, sigma = len(inside), statistics.stdev(inside)
    tail = (1 - confidence) / 2
    low = sigma * math.sqrt((count - 1) / chi2_quantile(1 - tail, count - 1))
    high = sigma * math.sqrt((count - 1) / chi2_quantile(tail, count - 1))
    outside = len(found) - count
    result = {"samples": len(found), "resolved": count, "outside": outside, "mean_mv": statistics.fmean(inside),
              "sigma_mv": sigma, "sigma_low_mv": low, "sigma_high_mv": high}
    # a zero-mean normal that leaves the observed share outside +-100 mV
    if outside:
        share = outside / len(found)
        result["sigma_from_share_mv"] = WINDOW_MV / statistics.NormalDist().inv_cdf(1 - share / 2) if share < 1 else math.inf
    return result


def plot(found, path, title):
    import matplotlib
    matplotlib.use("Agg")
    from matplotlib import pyplot

    inside = [value for value in found.values() if value is not None]
    figure, axes = pyplot.subplots(figsize=(6, 3.5))
    axes.hist(inside, bins=40, range=(-WINDOW_MV, WINDOW_MV), color="0.35")
    axes.set_xlabel("offset_mv (mV)")
    axes.set_ylabel("samples")
    axes.set_title(title, fontsize=9)
    figure.tight_layout()
    figure.savefig(path, dpi=120, metadata={"Software": None})
    pyplot.close(figure)


def table(result, command, layout=""):
    source = f" on the layout {layout}" if layout else ""
    lines = [f"Written by scripts/offset_histogram.py from `{command}`{source}.", "",
             "| Figure | Value |", "|---|---|",
             f"| Samples | {result['samples']} |",
             f"| Resolved within +-100 mV | {result['resolved']} |",
             f"| Outside the window (search error) | {result['outside']} |",
             f"| Mean of the resolved samples | {result['mean_mv']:.2f} mV |",
             f"| Sigma of the resolved samples | {result['sigma_mv']:.2f} mV |",
             f"| 95 % interval of that sigma | {result['sigma_low_mv']:.2f} to {result['sigma_high_mv']:.2f} mV |"]
    if "sigma_from_share_mv" in result:
        lines.append(f"| Sigma of a zero-mean normal with that share outside +-100 mV | {result['sigma_from_share_mv']:.1f} mV |")
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("runs", help="the bench's folder, e.g. build/signoff/sa_cache_bank.sim.offset/spec/offset")
    parser.add_argument("out", help="folder for histogram.png and monte_carlo.md")
    parser.add_argument("--command", required=True, help="the command that made the runs, for the table's first line")
    parser.add_argument("--layout", default="", help="the layout the runs were made on, for the table's first line")
    arguments = parser.parse_args(argv)
    try:
        found = read(arguments.runs)
        result = summary(found)
    except (OSError, SampleError) as error:
        print(f"offset_histogram: {error}", file=sys.stderr)
        return 1
    out = Path(arguments.out)
    out.mkdir(parents=True, exist_ok=True)
    plot(found, out / "histogram.png", f"{result['resolved']} of {result['samples']} samples at tt, sigma {result['sigma_mv']:.1f} mV")
    text = table(result, arguments.command, arguments.layout)
    (out / "monte_carlo.md").write_text(text)
    print(text, end="")
    return 0


if __name__ == "__main__":
    sys.exit(main())
