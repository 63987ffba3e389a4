#!/usr/bin/env python3
"""Noise bench: benches/noise.sp with cap_cmim at either end of its spread, trimmed for each, and the worse printed."""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))

from command import BenchError, bench_deck, figure, run, signoff_inputs, simulate, with_cap  # noqa: E402
from noise_split import SplitError, read_sources, split  # noqa: E402


def worse_end(results):
    """The capacitor end with the larger input noise; the first listed on a tie."""
    if not results:
        raise BenchError("no noise figure to compare")
    return max(results, key=results.get)


def main():
    folder, header, netlist = signoff_inputs()
    results = {}
    for cap in ("bcs", "wcs"):
        output = simulate(folder, f"noise_{cap}", bench_deck("noise.sp", with_cap(header, cap), netlist))
        results[cap] = figure(output, "input_uvrms")
        print(f"input_{cap}_uvrms = {results[cap]:.5g}")
        print(f"code_{cap} = {figure(output, 'trim_code'):.0f}")

    worse = worse_end(results)
    listing = folder / f"noise_{worse}" / "noise_sources.txt"
    if not listing.is_file():
        raise BenchError(f"the noise run wrote no {listing}")
    try:
        total, devices = read_sources(listing.read_text())
    except SplitError as error:
        raise BenchError(f"{listing}: {error}") from None
    for group, power in split(devices).items():
        print(f"noise_{group}_pct = {100 * power / total ** 2:.2f}")
    print(f"input_uvrms = {results[worse]:.5g}")


if __name__ == "__main__":
    run(main)
