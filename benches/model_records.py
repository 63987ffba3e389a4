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

from command import BenchError, run, signoff_inputs, simulate  # noqa: E402
from model_bench import LEVELS_NETS, block_deck, measure, nodesets, read_columns  # noqa: E402
from pearl_trim import model  # noqa: E402

HOLD = 100e-6
STEP = 1e-6
EDGE = 10e-6
AMPLITUDES = [0.2, 0.4, 0.6, 0.8, 1.0]
FREQUENCIES = [100, 200, 500, 1000, 2000]
ROW_AMPLITUDE = 0.8
ROW_FREQUENCY = 500
# the wide cell sweep: a full-scale swing of 0.25 V on each side of rest and some room
SWING_SPAN = 0.35
SWING_STEP = 0.005


def staircase():
    """Trim pins that step through the codes, one code a hold time, with 10 us edges."""
    lines = []
    for bit in range(5):
        points = [f"0 {{vdd * {0}}}"]
        for code in range(1, model.CODES):
            before, after = (code - 1) >> bit & 1, code >> bit & 1
            if before != after:
                start = code * HOLD
                points += [f"{start:.6g} {{vdd * {before}}}", f"{start + EDGE:.6g} {{vdd * {after}}}"]
        lines.append(f"vtrim{bit} trim{bit} 0 pwl({' '.join(points)})")
    return "\n".join(lines)


def code_levels(output):
    """Each code's levels from the codes run's 'code N name value' lines."""
    found = {}
    for code, name, value in re.findall(r"(?m)^code (\d+) (\w+) (\S+)$", output):
        found.setdefault(int(code), {})[name] = float(value)
    names = {"vg", "vcm", "vsref", "s1p", "s1n", "s2p", "s2n", "inp", "stack"}
    if sorted(found) != list(range(model.CODES)) or any(set(levels) != names for levels in found.values()):
        raise BenchError("the codes run does not give every level at every code")
    return [found[code] for code in range(model.CODES)]


def pair_curve(folder, name, header, netlist, parameters, summing):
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

    codes_deck = block_deck("codes.sp", header, netlist, nodesets=nodesets(voltages, LEVELS_NETS),
                            trim_pins=staircase(), step=STEP, stop=model.CODES * HOLD, hold=HOLD)
    with ThreadPoolExecutor(max_workers=3) as pool:
        codes_run = pool.submit(simulate, folder, "codes", codes_deck)
        first_run = pool.submit(pair_curve, folder, "swing1", header, netlist, parameters,
                                parameters["levels"]["summing1"])
        second_run = pool.submit(pair_curve, folder, "swing2", header, netlist, parameters,
                                 parameters["levels"]["summing2"])
        code_output = codes_run.result()
        first, second = first_run.result(), second_run.result()

    # corner against code, with the cell, capacitors, sinks and otas of the held code
    rows = []
    for code, levels in enumerate(code_levels(code_output)):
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

    # thd against amplitude at 500 Hz and against frequency at 0.8 Vpp
    thd_rows = []
    for amplitude in AMPLITUDES:
        thd_rows.append((amplitude, ROW_FREQUENCY, f"{model.thd_db(first, second, biquad.c1, biquad.c2, amplitude, ROW_FREQUENCY):.4g}"))
    for frequency in FREQUENCIES:
        if frequency != ROW_FREQUENCY:
            thd_rows.append((ROW_AMPLITUDE, frequency, f"{model.thd_db(first, second, biquad.c1, biquad.c2, ROW_AMPLITUDE, frequency):.4g}"))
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
    print(f"thd_row_db = {dict(((a, f), v) for a, f, v in thd_rows)[(ROW_AMPLITUDE, ROW_FREQUENCY)]}")
    print(f"noise_uvrms = {1e6 * total:.4g}")


if __name__ == "__main__":
    run(main)
