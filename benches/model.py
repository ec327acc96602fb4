#!/usr/bin/env python3
"""Verilog-A model of the gain path against the transistors."""

import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from oroagc import modelfit, spice  # noqa: E402
from oroagc.testbench import (CORE_INSTANCE, HELD_OPTIONS, HOLD_S, PROBE_V, SPAN_V, check_ac,  # noqa: E402
                              gain_staircase, held_gain, held_samples, held_supplies, held_transient, pwl,
                              record_columns, word_sources)

ROOT = spice.project_root()
OSDI = ROOT / "build/oroagc.osdi"
SOURCE = ROOT / "model/oroagc.va"

# Both words at mid code with CAL low, so no calibration is run.
MID_CODE = 0b10000
RATIO = 0.36
STEP_V = 0.01
CLAMP_SPAN_V = 0.3
CLAMP_STEP_V = 0.015
CONVERTER_LEVELS = 40
TONE_HZ = 1e3
OUTPUT_VPP = 0.1
TONE_PERIODS = 4
LOAD_F = 2e-12

GEN = "xgen"
BRANCH_A = f"i(v.{GEN}.vbra)"
BRANCH_B = f"i(v.{GEN}.vbrb)"


def bias_lines():
    return ["vavdd avdd 0 {vdd}", "vdvdd dvdd 0 {dvdd}", "ibias avdd ibias 5u", "ribias avdd ibias 20meg",
            "xbias avdd 0 ibias vbn vbnc vbp vbpc bias"]


def figure(figures, name):
    if name not in figures:
        raise spice.SimulationError(f"the deck printed no {name}")
    return figures[name]


# Generator, loaded by the op-amp and converter, control through 10 kOhm
def generator_deck(points):
    lines = ["* model bench: generator block", *spice.header_lines(),
             f".include {ROOT / 'circuits/expgen.sp'}", *bias_lines(), *word_sources(MID_CODE, MID_CODE),
             "ectl vctl_zero 0 vcref 0 1", f"vctl vctl_src vctl_zero {pwl(points)}", "rctl vctl_src vctl 10k",
             f"{GEN} avdd 0 vctl vcref cal gtrim4 gtrim3 gtrim2 gtrim1 gtrim0 vgen isna isnb vbn vbnc vbp vbpc expgen",
             "xamp avdd 0 vgen vsrc opout cal strobe otrim4 otrim3 otrim2 otrim1 otrim0 ocmp vpre vbn vbnc vbp vbpc opamp",
             "xvi avdd 0 opout vsrc tail cal vpre vbn vbnc vbp vtoi",
             "vtail tail 0 1.2",
             "xcmp avdd 0 isna isnb cal strobe gcmp comparator",
             "cw_vgen vgen 0 20f",
             HELD_OPTIONS, ".control", "set num_threads=1",
             f"save v(vctl_src) v(vctl_zero) v({GEN}.vcp) v(vcref) v(vgen) {BRANCH_A} {BRANCH_B}",
             held_transient(points),
             f"let control = v({GEN}.vcp) - v(vcref)",
             "let offset = v(vctl_src) - v(vctl_zero)",
             f"let current_a = {BRANCH_A}", f"let current_b = {BRANCH_B}",
             "wrdata generator.txt offset control current_a current_b v(vgen) v(vcref)",
             ".endc", ".end", ""]
    return "\n".join(lines)


# Converter, VGEN through 20 kOhm, the gain core as its load
def converter_deck(points):
    lines = ["* model bench: converter block", *spice.header_lines(), *bias_lines(), *word_sources(MID_CODE, MID_CODE),
             f"vgen vgen_src 0 {pwl(points)}", "rgen vgen_src vgen 20k",
             "vcm cm 0 0.9", "rip cm vinp 1k", "rin cm vinn 1k",
             "xamp avdd 0 vgen vsrc opout cal strobe otrim4 otrim3 otrim2 otrim1 otrim0 ocmp vpre vbn vbnc vbp vbpc opamp",
             "xvi avdd 0 opout vsrc tail cal vpre vbn vbnc vbp vtoi",
             "vsense tail tail_core 0",
             "xgc 0 vinp vinn voutp voutn tail_core gaincore",
             "cloadp voutp 0 2p", "cloadn voutn 0 2p",
             HELD_OPTIONS, ".control", "set num_threads=1",
             "save v(vgen_src) i(vsense)",
             held_transient(points),
             "wrdata converter.txt v(vgen_src) i(vsense)",
             ".endc", ".end", ""]
    return "\n".join(lines)


# Gain core, tail from a current source, inputs through 1 kOhm
def gain_core_deck(top_tail):
    lines = ["* model bench: gain core block", *spice.header_lines(),
             "vcm cm 0 0.9", "vip vip_src cm dc 0 ac 0.5", "vin vin_src cm dc 0 ac -0.5",
             "rip vip_src vinp 1k", "rin vin_src vinn 1k",
             "itail 0 tail 1u",
             "xgc 0 vinp vinn voutp voutn tail gaincore",
             "cw_outp voutp 0 30f", "cw_outn voutn 0 30f", "cw_tail tail 0 30f",
             "cloadp voutp 0 2p", "cloadn voutn 0 2p",
             ".control", "set num_threads=1",
             f"dc itail 20n 1u 20n vip {-PROBE_V} {PROBE_V} {2 * PROBE_V}",
             "let common = (v(voutp) + v(voutn)) / 2",
             "wrdata gaincore_low.txt v(voutp) v(voutn) common",
             f"dc itail 1u 12u 0.25u vip {-PROBE_V} {PROBE_V} {2 * PROBE_V}",
             "let common = (v(voutp) + v(voutn)) / 2",
             "wrdata gaincore_high.txt v(voutp) v(voutn) common",
             f"alter itail dc = {top_tail:.6e}"]
    for tag, load in (("a", "2p"), ("b", "4p")):
        lines += [f"alter cloadp {load}", f"alter cloadn {load}",
                  "ac dec 40 10k 100meg",
                  "let gd = mag(v(voutp) - v(voutn))",
                  f"meas ac g0_{tag} find gd at=10k",
                  f"let g3 = g0_{tag} / sqrt(2)",
                  f"meas ac f3_{tag} when gd=g3 fall=1",
                  f"echo pole_{tag} = $&f3_{tag}"]
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def gain_sweep():
    """Control levels about VCREF over the span, and the staircase that holds each twice."""
    count = int(round(2 * SPAN_V / STEP_V)) + 1
    control = np.linspace(-SPAN_V, SPAN_V, count)
    return (control, *gain_staircase(control))


def gain_lines(control_points, record):
    """The 1 kHz gain with the sources at time zero, then the sweep."""
    return ["ac lin 1 1k 1k",
            "let ac_gain = db(mag(v(voutp) - v(voutn)))",
            "echo ac_bottom_db = $&ac_gain",
            "save v(voutp) v(voutn)",
            held_transient(control_points),
            f"wrdata {record} v(voutp) v(voutn)"]


# Transistors: the whole core at mid code
def transistor_deck(control_points, input_points):
    lines = ["* model bench: oroagc_core", *spice.header_lines(),
             f".include {ROOT / 'circuits/expgen.sp'}",
             f".include {ROOT / 'circuits/oroagc_core.sp'}",
             *held_supplies(control_points, input_points), *word_sources(MID_CODE, MID_CODE), *CORE_INSTANCE,
             HELD_OPTIONS, ".control", "set num_threads=1",
             *gain_lines(control_points, "transistor.txt"),
             ".endc", ".end", ""]
    return "\n".join(lines)


def model_lines(parameters):
    fields = " ".join(f"{name}={value:.8e}" for name, value in parameters.items())
    return [f".model agc oroagc {fields}",
            "nagc avdd 0 vinp vinn voutp voutn vctl vcref agc"]


# Model: the same sources, loads and sweep around the Verilog-A instance. Only
# the model decks load the OSDI file, with pre_osdi ahead of the netlist.
def model_deck(parameters, control_points, input_points):
    lines = ["* model bench: Verilog-A model", *spice.header_lines()[:1],
             *held_supplies(control_points, input_points), *model_lines(parameters),
             HELD_OPTIONS, ".control", f"pre_osdi {OSDI}", "set num_threads=1",
             *gain_lines(control_points, "model.txt"),
             ".endc", ".end", ""]
    return "\n".join(lines)


def tone_deck(parameters, amplitude):
    stop = (TONE_PERIODS + 1) / TONE_HZ
    step = 1 / (TONE_HZ * 2000)
    lines = ["* model bench: Verilog-A model, tone at the top of the span", *spice.header_lines()[:1],
             "vavdd avdd 0 {vdd}",
             "vcm cm 0 0.9",
             f"vip vip_src cm dc 0 sin(0 {amplitude / 2:.6e} {TONE_HZ:g})",
             f"vin vin_src cm dc 0 sin(0 {-amplitude / 2:.6e} {TONE_HZ:g})",
             "rip vip_src vinp 1k", "rin vin_src vinn 1k",
             "ectl vctl_zero 0 vcref 0 1", f"vctl vctl_src vctl_zero {SPAN_V}", "rctl vctl_src vctl 10k",
             "cloadp voutp 0 2p", "cloadn voutn 0 2p",
             *model_lines(parameters),
             ".control", f"pre_osdi {OSDI}", "set num_threads=1",
             f"tran {step:.4e} {stop:.4e} 0 {step:.4e}",
             "let vd = v(voutp) - v(voutn)",
             "wrdata tone.txt vd",
             ".endc", ".end", ""]
    return "\n".join(lines)


def gain_core_curve(*paths):
    """Tail current, gain and RL from the gain core's sweeps."""
    tails, gains, loads = [], [], []
    for path in paths:
        (outp, outn, common), tail = record_columns(path, 3)
        half = len(tail) // 2
        if len(tail) != 2 * half or np.any(tail[:half] != tail[half:]):
            raise spice.SimulationError(f"{path} does not hold two equal passes of the tail sweep")
        tails.append(tail[:half])
        gains.append(((outp - outn)[half:] - (outp - outn)[:half]) / (2 * PROBE_V))
        loads.append(2 * common[:half] / tail[:half])
    return np.concatenate(tails), np.concatenate(gains), float(np.median(np.concatenate(loads)))


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "build/model"))
    temp = float(os.environ.get("SIGNOFF_TEMP", "27"))
    thermal = modelfit.thermal_voltage(temp)
    if not OSDI.is_file():
        raise spice.SimulationError(f"{OSDI} is missing; build it with 'make model'")
    if OSDI.stat().st_mtime < SOURCE.stat().st_mtime:
        raise spice.SimulationError(f"{OSDI} is older than {SOURCE}; rebuild it with 'make model'")

    # Generator block
    levels = np.linspace(-CLAMP_SPAN_V, CLAMP_SPAN_V, int(round(2 * CLAMP_SPAN_V / CLAMP_STEP_V)) + 1)
    points, samples = modelfit.staircase(levels, HOLD_S)
    spice.run(generator_deck(points), "generator", folder)
    offset, control, current_a, current_b, vgen, vcref = held_samples(folder / "generator.txt", samples, 6)
    if np.max(np.abs(offset - levels)) > 1e-6:
        raise spice.SimulationError("the generator's control did not reach its levels")
    offset = levels
    clamp = modelfit.fit_clamp(offset, control)
    inside = np.abs(offset) <= SPAN_V + 1e-9
    quad = modelfit.fit_quad(control[inside], current_a[inside], current_b[inside])
    model_a, model_b = modelfit.quad_currents(control[inside], quad["iq"], quad["vov"], quad["ka"], quad["kb"])
    divider = modelfit.fit_divider(model_a, model_b, vgen[inside], RATIO)
    vgen_top = float(np.interp(SPAN_V, offset, vgen))

    # Converter block, VGEN from 0.5 mV to 0.4 V in equal ratios
    levels = np.geomspace(0.5e-3, 0.4, CONVERTER_LEVELS)
    points, samples = modelfit.staircase(levels, HOLD_S)
    spice.run(converter_deck(points), "converter", folder)
    vgen_in, tail_out = held_samples(folder / "converter.txt", samples, 2)
    converter = modelfit.fit_converter(vgen_in, tail_out)
    tail_top = float(modelfit.tail_current(vgen_top, **converter))

    # Gain core block
    figures, _ = spice.run(gain_core_deck(tail_top), "gaincore", folder)
    tail, gain, rl = gain_core_curve(folder / "gaincore_low.txt", folder / "gaincore_high.txt")
    network = modelfit.output_network(figure(figures, "pole_a"), figure(figures, "pole_b"),
                                      LOAD_F + 30e-15, 2 * LOAD_F + 30e-15, rl, tail_top)
    # Fit n where the span takes the tail current, with some margin.
    tail_bottom = float(modelfit.tail_current(float(np.interp(-SPAN_V, offset, vgen)), **converter))
    used = (tail >= 0.7 * tail_bottom) & (tail <= 1.2 * tail_top)
    core = modelfit.fit_gain_core(tail[used], gain[used], rl, network["lambda"], thermal)

    parameters = {"vcref": float(np.median(vcref)), **clamp,
                  "iq": quad["iq"], "vov": quad["vov"], "ka": quad["ka"], "kb": quad["kb"],
                  "rdiv": divider["rdiv"], "beta5": divider["beta5"], "delta": divider["delta"], "ratio": RATIO,
                  **converter, "rl": rl, **core,
                  "lambda": network["lambda"], "cout": network["cout"] + 30e-15}

    # Transistors and model over the same control sweep
    control, control_points, input_points, samples = gain_sweep()
    figures, _ = spice.run(transistor_deck(control_points, input_points), "transistor", folder)
    gain_t = held_gain(folder / "transistor.txt", samples)
    ac_t = check_ac(figure(figures, "ac_bottom_db"), gain_t[0], "transistors", "bottom")

    figures, _ = spice.run(model_deck(parameters, control_points, input_points), "model", folder)
    gain_m = held_gain(folder / "model.txt", samples)
    ac_m = check_ac(figure(figures, "ac_bottom_db"), gain_m[0], "model", "bottom")
    err_db, err_at = modelfit.largest_difference(control, gain_t, gain_m, (-SPAN_V, SPAN_V))
    modelfit.write_curves(folder / "curves.txt", control, gain_t, gain_m)

    # THD of the model at 100 mVpp out and maximum gain
    amplitude = 0.5 * OUTPUT_VPP / 10 ** (gain_m[-1] / 20)
    spice.run(tone_deck(parameters, amplitude), "tone", folder)
    (differential,), time = record_columns(folder / "tone.txt", 1)
    thd, fundamental = modelfit.thd_dbc(time, differential, TONE_HZ, 1 / TONE_HZ, TONE_PERIODS)

    print("transistor curve: oroagc_core on the netlist that signoff gives (drawn leaves extracted, unless run with --schematic), "
          "GTRIM and OTRIM 10000, CAL low")
    print("model curve: Verilog-A model/oroagc.va through OpenVAF, parameters fitted at this corner")
    print("gain at each control point from a +-0.5 mV differential step, checked against the 1 kHz AC gain at the bottom")
    print(f"1 kHz gain at the bottom: transistors {ac_t:.3f} dB, model {ac_m:.3f} dB")
    print(f"largest difference at {err_at:+.3f} V about VCREF")
    print(f"err_db = {err_db:.4f}")
    print(f"thd_dbc = {thd:.2f}")
    print(f"tone_out_vpp = {2 * fundamental:.4f}")
    print(f"gain_top_transistor_db = {gain_t[-1]:.3f}")
    print(f"gain_top_model_db = {gain_m[-1]:.3f}")
    print(f"gain_bottom_transistor_db = {gain_t[0]:.3f}")
    print(f"gain_bottom_model_db = {gain_m[0]:.3f}")
    print(f"vcref_v = {parameters['vcref']:.4f}")
    print(f"clamp_v = {clamp['vclamp']:.4f}")
    print(f"iq_ua = {quad['iq'] * 1e6:.4f}")
    print(f"vov_v = {quad['vov']:.4f}")
    print(f"ka = {quad['ka']:.4f}")
    print(f"kb = {quad['kb']:.4f}")
    print(f"k_balance = {quad['kb'] - quad['ka']:.4f}")
    print(f"beta5_ua_per_v2 = {divider['beta5'] * 1e6:.3f}")
    print(f"rdiv_kohm = {divider['rdiv'] * 1e-3:.2f}")
    print(f"beta5_r_per_v = {divider['beta5'] * divider['rdiv']:.3f}")
    print(f"delta_mv = {divider['delta'] * 1e3:.3f}")
    print(f"rs_kohm = {converter['rs'] * 1e-3:.3f}")
    print(f"vos_uv = {converter['vos'] * 1e6:.2f}")
    print(f"ilim_ua = {converter['ilim'] * 1e6:.3f}")
    print(f"rl_kohm = {rl * 1e-3:.2f}")
    print(f"n = {core['n']:.4f}")
    print(f"n_sqrt = {core['nsqrt']:.4f}")
    print(f"n_lin = {core['nlin']:.4f}")
    print(f"lambda_per_v = {network['lambda']:.4f}")
    print(f"cout_ff = {parameters['cout'] * 1e15:.2f}")


if __name__ == "__main__":
    try:
        main()
    except (spice.SimulationError, modelfit.FitError) as error:
        print(f"model: {error}", file=sys.stderr)
        sys.exit(1)
