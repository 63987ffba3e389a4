#!/usr/bin/env python3
"""Records of the model, too long for CI: the corner against code, THD against amplitude and
frequency, and the input noise spectrum, each written as CSV into the run folder."""

import re
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from command import BenchError, figure, run, signoff_inputs, simulate  # noqa: E402
from model_bench import LEVELS_NETS, block_deck, measure, nodesets, read_columns, trim_pins  # noqa: E402
from pearl_trim import model  # noqa: E402

# the units of each trim bit in the tuning block, and the DAC nodes among the seeds
DAC_UNITS = ["a", "ab", "abcd", "abcdefgh", "abcdefghijklmnop"]
DAC_NODE = re.compile(r"v\(xtune\.(?:d\d|xs\d\.tb|xu\d[a-z]\.n\d)\)")

AMPLITUDES = [0.2, 0.4, 0.6, 0.8, 1.0]
FREQUENCIES = [100, 200, 500, 1000, 2000]
ROW_AMPLITUDE = 0.8
ROW_FREQUENCY = 500
# the wide cell sweep: a full-scale swing of 0.25 V on each side of rest and some room
SWING_SPAN = 0.35
SWING_STEP = 0.005


def dac_seeds(voltages, code):
    """Seeds for the trim DAC's own nodes at a code, in place of the held code's.

    An idle unit's drain has no path but leakage, so Newton needs its level: each bit's drain,
    switch gate and unit nodes take the held code's values of a bit in the same state, or else
    the level that the state gives (VG through a closed switch, VDD behind an open one).
    """
    for bit in range(5):
        for name in (f"xdut.xbody.xtune.d{bit}", f"xdut.xbody.xtune.xs{bit}.tb"):
            if name not in voltages:
                raise BenchError(f"the filter's operating point has no {name}")
    vdd = voltages["vdd"]
    vg = voltages["xdut.vg"]

    # a set bit's switch gate is low
    held = {}
    for bit in range(5):
        held.setdefault(voltages[f"xdut.xbody.xtune.xs{bit}.tb"] < vdd / 2, bit)
    lines = []
    for bit in range(5):
        state = bool(code >> bit & 1)
        source = held.get(state)
        for letter in DAC_UNITS[bit]:
            for node in ("n1", "n2"):
                value = (voltages[f"xdut.xbody.xtune.xu{source}a.{node}"] if source is not None
                         else vdd)
                lines.append(f".nodeset v(xtune.xu{bit}{letter}.{node})={value:.6g}")
        drain = voltages[f"xdut.xbody.xtune.d{source}"] if source is not None else (vg if state else vdd)
        gate = voltages[f"xdut.xbody.xtune.xs{source}.tb"] if source is not None else (0 if state else vdd)
        lines += [f".nodeset v(xtune.d{bit})={drain:.6g}", f".nodeset v(xtune.xs{bit}.tb)={gate:.6g}"]
    return "\n".join(lines)


def code_levels(folder, header, netlist, voltages, code):
    """The levels run at one code, seeded from the held code with the DAC's nodes set for this one."""
    held = [line for line in nodesets(voltages, LEVELS_NETS).splitlines() if not DAC_NODE.search(line)]
    seeds = "\n".join(held) + "\n" + dac_seeds(voltages, code)
    output = simulate(folder / "codes", f"code{code}",
                      block_deck("levels.sp", header, netlist, trim_pins=trim_pins(code), nodesets=seeds,
                                 small_signal=0))
    names = ("vg", "vcm", "vsref", "inp", "s1p", "s1n", "s2p", "s2n")
    levels = {name: figure(output, f"level_{name}") for name in names}
    levels["stack"] = figure(output, "stack")
    return levels


def pair_curve(folder, name, header, netlist, parameters, summing):
    """The R1 cell swept over the full swing about rest, with its summing node held at the given level."""
    levels = parameters["levels"]
    rest = levels["vcm"] - summing
    values = {
        "summing": summing, "vsref": summing, "vcm": levels["vcm"], "vg": levels["vg"],
        "inp_low": summing + rest - SWING_SPAN, "inp_high": summing + rest + SWING_SPAN, "inp_step": SWING_STEP,
        "vg_low": levels["vg"], "vg_high": levels["vg"], "vg_step": 1,
    }
    simulate(folder, name, block_deck("cells.sp", header, netlist, **values))
    columns = read_columns(folder / name / "cells.txt", ["drop", "current"])
    return model.PairCurve(columns["drop"], columns["current"], rest)


def write_csv(path, header, rows):
    path.write_text(",".join(header) + "\n" + "".join(",".join(map(str, row)) + "\n" for row in rows))


def main():
    folder, header, netlist = signoff_inputs()
    parameters, transistor_hz, _, voltages = measure(folder, header, netlist)
    model.write_parameters(folder / "model_parameters.json", parameters)
    biquad = model.biquad(parameters)

    with ThreadPoolExecutor(max_workers=3) as pool:
        first_run = pool.submit(pair_curve, folder, "swing1", header, netlist, parameters,
                                parameters["levels"]["summing1"])
        second_run = pool.submit(pair_curve, folder, "swing2", header, netlist, parameters,
                                 parameters["levels"]["summing2"])
        code_runs = [pool.submit(code_levels, folder, header, netlist, voltages, code)
                     for code in range(model.CODES)]
        first, second = first_run.result(), second_run.result()
        levels_at = [run.result() for run in code_runs]

    # corner against code, with the cell, capacitors, sinks and otas of the held code
    rows = []
    for code, levels in enumerate(levels_at):
        at_code = model.Biquad(
            cell=biquad.cell, c1=biquad.c1, c2=biquad.c2, ota1=biquad.ota1, ota2=biquad.ota2,
            sink1=biquad.sink1, sink2=biquad.sink2,
            levels=model.Levels(vg=levels["vg"], vcm=levels["vcm"], inputs=levels["inp"],
                                summing1=(levels["s1p"] + levels["s1n"]) / 2,
                                summing2=(levels["s2p"] + levels["s2n"]) / 2))
        transistor = f"{transistor_hz / 1000:.5g}" if code == parameters["code"] else ""
        rows.append((code, f"{at_code.corner_hz() / 1000:.5g}", transistor))
    write_csv(folder / "codes.csv", ["code", "model_khz", "transistor_khz"], rows)
    corners = np.array([float(row[1]) for row in rows])
    steps = 100 * (corners[1:] / corners[:-1] - 1)

    # the dac's current and the stack's level against code, with the stack equation beside them
    stack = np.array([levels["stack"] for levels in levels_at])
    measured = np.array([levels["vg"] - levels["vsref"] for levels in levels_at])
    equation = model.stack_level(biquad.cell, stack)
    offset, lsb = model.fit_dac(range(model.CODES), stack)
    write_csv(folder / "stack.csv", ["code", "stack_ua", "ub_v", "equation_v"],
              [(code, f"{1e6 * current:.5g}", f"{level:.5g}", f"{fitted:.5g}")
               for code, (current, level, fitted) in enumerate(zip(stack, measured, equation))])

    # thd against amplitude at 500 Hz and against frequency at 0.8 Vpp
    points = [(amplitude, ROW_FREQUENCY) for amplitude in AMPLITUDES]
    points += [(ROW_AMPLITUDE, frequency) for frequency in FREQUENCIES if frequency != ROW_FREQUENCY]
    thd_rows = [(amplitude, frequency, f"{model.thd_db(first, second, biquad.c1, biquad.c2, amplitude, frequency):.4g}")
                for amplitude, frequency in points]
    write_csv(folder / "thd.csv", ["amplitude_vpp", "frequency_hz", "thd_db"], thd_rows)

    # the input noise spectrum and each source's part
    noise = parameters["noise"]
    density, shares = biquad.input_noise(noise["frequency"], noise["node1"], noise["node2"], noise["ota1"],
                                         noise["ota2"])
    write_csv(folder / "noise.csv", ["frequency_hz", "input_nv_rthz", *(f"{name}_pct" for name in shares)],
              [(f"{f:.5g}", f"{1e9 * d:.4g}", *(f"{100 * shares[name][index]:.3g}" for name in shares))
               for index, (f, d) in enumerate(zip(noise["frequency"], density))])
    total, _ = model.input_noise_rms(parameters)

    print(f"code = {parameters['code']}")
    print(f"code0_khz = {corners[0]:.5g}")
    print(f"code31_khz = {corners[-1]:.5g}")
    print(f"largest_step_pct = {steps.max():.3g}")
    print(f"smallest_step_pct = {steps.min():.3g}")
    print(f"dac_offset_ua = {1e6 * offset:.4g}")
    print(f"dac_lsb_na = {1e9 * lsb:.4g}")
    departure = np.max(np.abs(stack - (offset + lsb * np.arange(model.CODES))))
    print(f"dac_linearity_pct = {100 * departure / stack[-1]:.3g}")
    print(f"stack_error_mv = {1000 * np.max(np.abs(equation - measured)):.3g}")
    print(f"thd_row_db = {dict(((a, f), v) for a, f, v in thd_rows)[(ROW_AMPLITUDE, ROW_FREQUENCY)]}")
    print(f"noise_uvrms = {1e6 * total:.4g}")


if __name__ == "__main__":
    run(main)
