#!/usr/bin/env python3
"""Model bench: block runs at the corner give the model's parameters, and its corner is held
against the transistors' at the code trimmed at 27 C and 3.3 V."""

import re
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np
from scipy import optimize

sys.path.insert(0, str(Path(__file__).resolve().parent))
sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from command import BenchError, bench_deck, figure, run, signoff_inputs, simulate  # noqa: E402
from pearl_trim import model  # noqa: E402

TOKEN = re.compile(r"@(\w+)@")

# cell sweep around the held code's levels: the signal swing and some room on either side
DROP_SPAN = 0.1
DROP_STEP = 0.02
LEVEL_SPAN = 0.1
LEVEL_STEP = 0.05

# the otas' output capacitance besides their integrating capacitors: bottom plates, and the
# next stage on the filter's output
OTA_LOADS = {"ota1": 0.85e-12, "ota": 11.67e-12}
# the in-situ gain is fitted up to here, below the integrating capacitor's feedthrough
FIT_TOP_HZ = 40e3
LEVELS_FIGURES = ["level_inp", "level_vg", "level_vcm", "level_vsref", "level_s1p", "level_s1n", "level_s2p",
                  "level_s2n", "stack", "pull1", "pull2", "cell_input", "cell_output", "node1", "node2"]

# filter nets and their names in the block decks
LEVELS_NETS = {"xdut.xbody.xtune.": "xtune.", "xdut.xbody.xcore.": "xcore.", "xdut.xbody.xbias.": "xbias.",
               "xdut.xbody.xshape.": "xshape.", "xdut.xbody.pbo": "pbo", "xdut.xbody.pbu": "pbu",
               "xdut.vg": "vg", "xdut.s1p": "s1p", "xdut.s1n": "s1n", "xdut.s2p": "s2p", "xdut.s2n": "s2n",
               "xdut.v1p": "v1p", "xdut.v1n": "v1n", "xdut.vsref": "vsref", "xdut.rt": "rt", "xdut.vpr": "vpr",
               "xdut.fx": "fx", "xdut.xbody.nsg": "nsg", "xdut.xbody.pb": "pb", "vcm": "vcm", "inp": "inp",
               "inn": "inn", "iref": "iref", "xdut.xbody.ib1": "ib1", "xdut.xbody.ib2": "ib2"}
OTA_NETS = {
    "ota1": {"xdut.xbody.xota1.": "xota.", "xdut.s1p": "inp", "xdut.s1n": "inn", "xdut.v1p": "outp",
             "xdut.v1n": "outn", "xdut.cms1": "cms", "xdut.xbody.ib1": "ibias", "xdut.xbody.il1": "iload"},
    "ota": {"xdut.xbody.xota2.": "xota.", "xdut.s2p": "inp", "xdut.s2n": "inn", "outp": "outp",
            "outn": "outn", "xdut.cms2": "cms", "xdut.xbody.ib2": "ibias", "xdut.xbody.il2": "iload"},
}

# dc feedback of the lossless integrator's ota, far below its capacitor's admittance at the corner
OPEN_FEEDBACK = 100e6


def block_deck(name, header, netlist, **values):
    """A deck of benches/model/ with its @name@ tokens filled in."""
    text = bench_deck(f"model/{name}", header, netlist)

    def fill(match):
        if match[1] not in values:
            raise BenchError(f"benches/model/{name} needs a value for @{match[1]}@")
        value = values[match[1]]
        return value if isinstance(value, str) else f"{value:.6g}"

    return TOKEN.sub(fill, text)


def operating_point(path):
    """Node voltages from a 'print all' of an operating point, internal device nodes left out."""
    path = Path(path)
    if not path.is_file():
        raise BenchError(f"the filter run wrote no {path}")
    voltages = {}
    for line in path.read_text().splitlines():
        name, equals, value = line.partition(" = ")
        if not equals:
            raise BenchError(f"{path}: unreadable line {line!r}")
        if "#" in name or name.startswith("@"):
            continue
        try:
            voltages[name.strip()] = float(value)
        except ValueError:
            raise BenchError(f"{path}: {name.strip()} is not a number: {value!r}") from None
    return voltages


def nodesets(voltages, renames):
    """.nodeset lines that seed a block deck from the filter's operating point.

    renames maps a filter net, or a prefix ending in '.', to the block deck's name for it.
    """
    lines = []
    for name, value in voltages.items():
        for old, new in renames.items():
            if old.endswith(".") and name.startswith(old):
                lines.append(f".nodeset v({new}{name[len(old):]})={value:.6g}")
            elif name == old:
                lines.append(f".nodeset v({new})={value:.6g}")
    if not lines:
        raise BenchError("no net of the filter's operating point maps onto the block deck")
    return "\n".join(lines)


def trim_pins(code):
    """Sources that set the trim pins to a code."""
    return "\n".join(f"vtrim{bit} trim{bit} 0 {{vdd * {code >> bit & 1}}}" for bit in range(5))


def read_columns(path, names):
    """The named columns of a wrdata file written with wr_vecnames and wr_singlescale."""
    path = Path(path)
    if not path.is_file():
        raise BenchError(f"the run wrote no {path}")
    lines = path.read_text().split("\n")
    header = lines[0].split()
    missing = [name for name in names if name not in header]
    if missing:
        raise BenchError(f"{path}: no column {', '.join(missing)} in {header}")
    try:
        table = np.array([[float(field) for field in line.split()] for line in lines[1:] if line.strip()])
    except ValueError as error:
        raise BenchError(f"{path}: {error}") from None
    if table.ndim != 2 or table.shape[1] != len(header) or not np.all(np.isfinite(table)):
        raise BenchError(f"{path}: rows do not match the header or hold values that are not finite")
    return {name: table[:, header.index(name)] for name in names}


def fit_amplifier(path):
    """A0, unity-gain frequency and second pole of a two-pole fit to an ota's open-loop gain."""
    columns = read_columns(path, ["frequency", "gain_re", "gain_im"])
    frequency = columns["frequency"]
    gain = columns["gain_re"] + 1j * columns["gain_im"]
    used = frequency <= FIT_TOP_HZ
    if used.sum() < 5 or np.abs(gain[used][-1]) <= 1:
        raise BenchError(f"{path}: too few points or no gain above unity below {FIT_TOP_HZ:g} Hz")

    def misfit(logs):
        trial = model.Amplifier(gain=10 ** logs[0], unity_hz=10 ** logs[1], pole2_hz=10 ** logs[2])
        error = np.log(trial(2j * np.pi * frequency[used]) / gain[used])
        return np.concatenate([error.real, error.imag])

    top = frequency[used][-1]
    start = [np.log10(np.abs(gain[0])), np.log10(np.abs(gain[used][-1]) * top), np.log10(10 * top)]
    fitted = optimize.least_squares(misfit, start)
    amplifier = model.Amplifier(*(10 ** fitted.x))
    return amplifier, float(np.sqrt(np.mean(fitted.fun ** 2)))


def filter_deck(deck):
    """The drift deck with its operating point at the corner's conditions printed before the DAC's 27 C run."""
    marker = re.compile(r"(?m)^\.include \S*dac_trim\.inc$")
    if len(marker.findall(deck)) != 1:
        raise BenchError("the drift deck does not include dac_trim.inc exactly once")
    return marker.sub(lambda match: ".control\nprint all > operating_point.txt\n.endc\n" + match.group(0), deck)


def measure(folder, header, netlist):
    """The block runs at the corner: the model's parameters, and the transistors' corner at the held code."""

    # the transistors' corner at the code that the production trim picks at 27 C and 3.3 V
    # its operating point there seeds the block runs, which would otherwise step gmin for minutes when cold;
    # it is printed before the dac's 27 C run, which leaves the deck at the trim's conditions
    deck = filter_deck(bench_deck("drift.sp", header, netlist))
    output = simulate(folder, "filter", deck)
    voltages = operating_point(folder / "filter" / "operating_point.txt")
    code = int(figure(output, "trim_code"))
    transistor_hz = 1000 * figure(output, "corner_khz")

    # levels, conductance and noise of the summing nodes at that code, and the capacitors
    with ThreadPoolExecutor(max_workers=2) as pool:
        levels_run = pool.submit(simulate, folder, "levels",
                                 block_deck("levels.sp", header, netlist, trim_pins=trim_pins(code),
                                            nodesets=nodesets(voltages, LEVELS_NETS), small_signal=1))
        caps_run = pool.submit(simulate, folder, "caps",
                               block_deck("caps.sp", header, netlist, c1_side=model.C1_SIDE_UM,
                                          c2_side=model.C2_SIDE_UM))
        levels_output = levels_run.result()
        caps_output = caps_run.result()
    held = {name: figure(levels_output, name) for name in LEVELS_FIGURES}
    levels = model.Levels(vg=held["level_vg"], vcm=held["level_vcm"], inputs=held["level_inp"],
                          summing1=(held["level_s1p"] + held["level_s1n"]) / 2,
                          summing2=(held["level_s2p"] + held["level_s2n"]) / 2)
    node_noise = [read_columns(folder / "levels" / f"noise{node}.txt", ["frequency", f"node{node}_noise"])
                  for node in (1, 2)]

    # the cell's k, vt and n from a sweep around those levels
    drops = [levels.vcm - levels.summing1, levels.vcm - levels.summing2]
    gate_levels = [levels.vg - levels.summing1, levels.vg - levels.summing2]
    summing = (levels.summing1 + levels.summing2) / 2
    sweep = {
        "summing": summing, "vsref": held["level_vsref"], "vcm": levels.vcm, "vg": summing + gate_levels[0],
        "inp_low": summing + min(drops) - DROP_SPAN, "inp_high": summing + max(drops) + DROP_SPAN,
        "inp_step": DROP_STEP,
        "vg_low": summing + min(gate_levels) - LEVEL_SPAN, "vg_high": summing + max(gate_levels) + LEVEL_SPAN,
        "vg_step": LEVEL_STEP,
    }
    simulate(folder, "cells", block_deck("cells.sp", header, netlist, **sweep))
    columns = read_columns(folder / "cells" / "cells.txt", ["drop", "level", "current"])
    cell, residual = model.fit_cell(columns["drop"], np.round(columns["level"], 6), columns["current"])
    conductances = model.Biquad(cell=cell, levels=levels, c1=1, c2=1).conductances()

    # each ota in its integrator: its own summing node at its input, its feedback cell (rq, or none in
    # the lossless integrator) and the cell that it feeds (r2 from v1 to summing node 2, r3 from the
    # output to summing node 1) with that cell's far end at its own summing level
    def ota_run(block, summing_level, node, feedback, load, far_level, side, cell_current, pull):
        capacitance = OTA_LOADS[block]
        feedback_current = (levels.vcm - summing_level) * feedback
        values = {
            "block": block, "vcm": levels.vcm, "pull": pull, "summing": summing_level, "far": far_level,
            "node_resistance": 1 / node, "side": side,
            "feedback_resistance": 1 / feedback, "feedback_current": feedback_current,
            "load_resistance": 1 / load,
            "load_current": cell_current - feedback_current - (levels.vcm - far_level) * load,
            "load_capacitance": capacitance, "nodesets": nodesets(voltages, OTA_NETS[block]),
        }
        simulate(folder, block, block_deck("ota.sp", header, netlist, **values))
        amplifier, misfit = fit_amplifier(folder / block / "gain.txt")
        noise = read_columns(folder / block / "noise.txt", ["frequency", "ota_noise"])
        return amplifier, misfit, noise

    with ThreadPoolExecutor(max_workers=2) as pool:
        first = pool.submit(ota_run, "ota1", levels.summing1, held["node1"], conductances["rq"], conductances["r2"],
                            levels.summing2, model.C1_SIDE_UM, held["cell_input"], held["pull1"])
        second = pool.submit(ota_run, "ota", levels.summing2, held["node2"], 1 / OPEN_FEEDBACK, conductances["r3"],
                             levels.summing1, model.C2_SIDE_UM, held["cell_output"], held["pull2"])
        (ota1, ota1_misfit, ota1_noise), (ota2, ota2_misfit, ota2_noise) = first.result(), second.result()

    frequency = node_noise[0]["frequency"]
    for other in (node_noise[1], ota1_noise, ota2_noise):
        if not np.allclose(other["frequency"], frequency):
            raise BenchError("the noise runs do not share their frequencies")
    parameters = {
        "code": code,
        "cell": {"k": cell.k, "vt": cell.vt, "n": cell.n},
        "levels": {"vg": levels.vg, "vcm": levels.vcm, "inputs": levels.inputs,
                   "summing1": levels.summing1, "summing2": levels.summing2},
        "capacitors": {"c1": figure(caps_output, "c1_pf") * 1e-12, "c2": figure(caps_output, "c2_pf") * 1e-12},
        "sinks": {"node1": held["node1"] - conductances["node1"], "node2": held["node2"] - conductances["node2"]},
        "ota1": {"gain": ota1.gain, "unity_hz": ota1.unity_hz, "pole2_hz": ota1.pole2_hz},
        "ota2": {"gain": ota2.gain, "unity_hz": ota2.unity_hz, "pole2_hz": ota2.pole2_hz},
        "noise": {"frequency": list(frequency), "node1": list(node_noise[0]["node1_noise"]),
                  "node2": list(node_noise[1]["node2_noise"]), "ota1": list(ota1_noise["ota_noise"]),
                  "ota2": list(ota2_noise["ota_noise"])},
    }
    checks = {
        "cell_fit_residual_pct": 100 * residual,
        "stack_error_mv": 1000 * (float(model.stack_level(cell, held["stack"])) - (levels.vg - held["level_vsref"])),
        "ota1_fit_misfit": ota1_misfit,
        "ota2_fit_misfit": ota2_misfit,
    }
    return parameters, transistor_hz, checks, voltages


def main():
    folder, header, netlist = signoff_inputs()
    measured, transistor_hz, checks, _ = measure(folder, header, netlist)
    path = folder / "model_parameters.json"
    model.write_parameters(path, measured)

    # the model works from the file alone
    parameters = model.read_parameters(path)
    biquad = model.biquad(parameters)
    model_hz = biquad.corner_hz()
    f0, q, gain = biquad.ideal()
    noise, shares = model.input_noise_rms(parameters)
    offsets = biquad.offset_gains()

    print(f"code = {parameters['code']}")
    print(f"cell_k_ua_v2 = {1e6 * parameters['cell']['k']:.5g}")
    print(f"cell_vt_v = {parameters['cell']['vt']:.5g}")
    print(f"cell_n = {parameters['cell']['n']:.5g}")
    for name, value in checks.items():
        print(f"{name} = {value:.4g}")
    print(f"c1_pf = {1e12 * parameters['capacitors']['c1']:.5g}")
    print(f"c2_pf = {1e12 * parameters['capacitors']['c2']:.5g}")
    print(f"sink1_us = {1e6 * parameters['sinks']['node1']:.4g}")
    print(f"sink2_us = {1e6 * parameters['sinks']['node2']:.4g}")
    for name in ("ota1", "ota2"):
        print(f"{name}_gain_db = {20 * np.log10(parameters[name]['gain']):.4g}")
        print(f"{name}_unity_khz = {parameters[name]['unity_hz'] / 1000:.5g}")
    print(f"f0_khz = {f0 / 1000:.5g}")
    print(f"q = {q:.4g}")
    print(f"dc_gain_db = {20 * np.log10(gain):.4g}")
    print(f"noise_uvrms = {1e6 * noise:.4g}")
    for name, share in shares.items():
        print(f"noise_{name}_pct = {100 * share:.3g}")
    print(f"offset_gain_ota1 = {offsets['ota1']:.4g}")
    print(f"offset_gain_ota2 = {offsets['ota2']:.4g}")
    print(f"offset_mv_per_na_node1 = {1e-6 * offsets['node1']:.4g}")
    print(f"offset_mv_per_na_node2 = {1e-6 * offsets['node2']:.4g}")
    ideal = model.Biquad(cell=biquad.cell, levels=biquad.levels, c1=biquad.c1, c2=biquad.c2)
    print(f"ideal_ota_khz = {ideal.corner_hz() / 1000:.5g}")
    print(f"transistor_khz = {transistor_hz / 1000:.5g}")
    print(f"model_khz = {model_hz / 1000:.5g}")
    print(f"corner_error_pct = {100 * (model_hz / transistor_hz - 1):.4g}")


if __name__ == "__main__":
    run(main)
