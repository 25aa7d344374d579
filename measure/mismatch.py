"""Spread of the figures of a mismatch run: python3 -m measure.mismatch RUNS FIGURE... ."""

import pathlib
import re
import sys

import numpy as np

from measure.errors import MeasureError

SAMPLE = re.compile(r"_sample_(\d+)$")


def read_samples(folder, names):
    """Figures printed as 'name = value' in each sample's run.log, by sample number."""
    samples = {}
    for run in sorted(pathlib.Path(folder).iterdir()):
        match = SAMPLE.search(run.name)
        if not match:
            continue
        log = run / "run.log"
        if not log.exists():
            raise MeasureError(f"{log} is missing")
        found = {}
        for line in log.read_text().splitlines():
            parts = [part.strip() for part in line.split("=")]
            if len(parts) == 2 and parts[0] in names:
                found[parts[0]] = float(parts[1])
        missing = [name for name in names if name not in found]
        if missing:
            raise MeasureError(f"{log} has no {', '.join(missing)}")
        samples[int(match[1])] = found
    if not samples:
        raise MeasureError(f"{folder} holds no sample runs")
    return samples


def spread(samples, name, target):
    """Mean, sigma and the sample furthest from target."""
    numbers = sorted(samples)
    values = np.array([samples[number][name] for number in numbers])
    worst = int(np.argmax(np.abs(values - target)))
    return {"count": len(values), "mean": float(values.mean()), "sigma": float(values.std(ddof=1)),
            "least": float(values.min()), "greatest": float(values.max()),
            "worst_sample": numbers[worst], "worst": float(values[worst])}


def main(argv):
    if len(argv) < 3:
        raise SystemExit("usage: python3 -m measure.mismatch RUNS NAME=TARGET...")
    targets = dict(item.split("=") for item in argv[2:])
    samples = read_samples(argv[1], list(targets))
    print("| Figure | Samples | Mean | Sigma | Least | Greatest | Worst sample |")
    print("|---|---|---|---|---|---|---|")
    for name, target in targets.items():
        result = spread(samples, name, float(target))
        print(f"| {name} | {result['count']} | {result['mean']:.5g} | {result['sigma']:.3g} | "
              f"{result['least']:.5g} | {result['greatest']:.5g} | {result['worst']:.5g} (sample {result['worst_sample']}) |")


if __name__ == "__main__":
    main(sys.argv)
