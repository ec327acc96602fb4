"""Sources and decks that the command benches share."""

import math

import numpy as np

from . import modelfit, spice

# Gain-control span about VCREF, fixed in the datasheet.
SPAN_V = 0.15
WORD_BITS = 5

# ngspice chooses its own step and cuts it at every clock and strobe edge.
# The 100 ns limit bounds the step while the analog settles between edges, and
# with reltol=1e-4 the words are those of a run with a finer step limit.
TRAN_STEP = "1n"
TRAN_MAX_STEP = "100n"
# KLU solves the extracted core's matrix faster than the default solver. The
# ctlsweep and fvfloop decks keep the default one (see the notes).
SOLVER_OPTIONS = ".options klu"
TRAN_OPTIONS = f".option reltol=1e-4\n{SOLVER_OPTIONS}"

# The SAR's outputs reach the core 1 ns after the operating point, so CAL rises
# then and the level shifters settle from wherever the control left them. Reset
# is released after 10 us, inside the 20 us that a user holds it after power-up.
RELEASE_US = 10.0
# DONE rises on the eighth rising clock edge after release (7.5 us); the clock
# stops after that edge, as the datasheet allows once DONE is high.
CLOCK_CYCLES_AFTER_RELEASE = 8


# Sweeps of many operating points are transients through holds far longer than
# any time constant of the circuit, so each sample is a DC point solved from the
# one before. signoff runs ngspice in its hs mode, where every point of a .dc
# sweep and every AC analysis starts cold with gmin stepping of its own.
HOLD_S = 1.0
HELD_OPTIONS = ".options method=gear trtol=1000"
# The gain at each control level is read from a step of the differential input
# of twice this size, and checked against the 1 kHz AC gain at the span's ends.
PROBE_V = 0.5e-3
CHECK_DB = 0.01


def pwl(points):
    return "pwl(" + " ".join(f"{time:.6g} {value:.9g}" for time, value in points) + ")"


def held_transient(points):
    return f"tran {HOLD_S / 4:g} {points[-1][0]:g} 0 {HOLD_S / 2:g}"


def gain_staircase(offsets):
    """Control and input PWL points that hold each control offset twice, once at each sign of the input step."""
    offsets = np.asarray(offsets, dtype=float)
    control_points, samples = modelfit.staircase(np.repeat(offsets, 2), HOLD_S)
    input_points, _ = modelfit.staircase(np.tile([-PROBE_V, PROBE_V], len(offsets)), HOLD_S)
    return control_points, input_points, samples


def record_columns(path, count):
    """Values of the vectors that a wrdata record holds, one array each, and its scale."""
    try:
        data = np.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as error:
        raise spice.SimulationError(f"cannot read {path}: {error}") from None
    if data.shape[1] != 2 * count or not np.all(np.isfinite(data)):
        raise spice.SimulationError(f"{path} holds {data.shape[1]} columns, expected {2 * count} finite ones")
    return [data[:, 2 * index + 1] for index in range(count)], data[:, 0]


def held_samples(path, samples, count=2):
    """The vectors of a held transient's wrdata record at the end of each hold."""
    values, time = record_columns(path, count)
    try:
        return modelfit.pick_samples(time, values, samples, 1e-6 * HOLD_S)
    except modelfit.FitError as error:
        raise spice.SimulationError(f"{path}: {error}") from None


def held_gain(path, samples):
    """Gain in dB at each control level of a gain staircase, from its wrdata record of VOUTP and VOUTN."""
    outp, outn = held_samples(path, samples)
    differential = outp - outn
    gain = (differential[1::2] - differential[0::2]) / (2 * PROBE_V)
    if np.any(gain <= 0):
        raise spice.SimulationError(f"{path}: the gain is not positive at every control level")
    return 20 * np.log10(gain)


def check_ac(ac_db, held_db, view, where):
    """The 1 kHz AC gain must agree with the held step's gain at the same control."""
    if abs(ac_db - held_db) > CHECK_DB:
        raise spice.SimulationError(f"{view}: the 1 kHz gain at the {where}, {ac_db:.4f} dB, is not the swept "
                                    f"{held_db:.4f} dB within {CHECK_DB} dB")
    return ac_db


def clock_pulses(release_us):
    """Clock pulses up to and including the edge on which DONE rises.

    The rising edges fall at 0.5 us, 1.5 us and so on.
    """
    first = math.ceil(release_us - 0.5)
    return first + CLOCK_CYCLES_AFTER_RELEASE


def code_of(figures, word):
    bits = [figures.get(f"{word}{bit}") for bit in range(WORD_BITS)]
    if None in bits:
        raise spice.SimulationError(f"the calibration did not print every bit of {word}")
    return sum((1 << bit) for bit, level in enumerate(bits) if level > 0.5)


def supplies(control_offset=None):
    """Supplies, the input at its common mode, the control and the output loads.

    Without an offset the control is a fixed 0.45 V, which the AC decks move
    with alter. With one it follows VCREF at that offset.
    """
    if control_offset is None:
        control = ["vctl vctl_src 0 0.45"]
    else:
        control = ["ectl vctl_zero 0 vcref 0 1", f"vctl vctl_src vctl_zero {control_offset:.6f}"]
    return ["vavdd avdd 0 {vdd}",
            "vdvdd dvdd 0 {dvdd}",
            "ibias avdd ibias 5u",
            "ribias avdd ibias 20meg",
            "vcm cm 0 0.9",
            "vip vip_src cm dc 0 ac 0.5",
            "vin vin_src cm dc 0 ac -0.5",
            "rip vip_src vinp 1k",
            "rin vin_src vinn 1k",
            *control,
            "rctl vctl_src vctl 10k",
            "cloadp voutp 0 2p",
            "cloadn voutn 0 2p"]


def held_supplies(control_points, input_points):
    """supplies() with the control and VINP following a held sweep, the operating point at its first level."""
    lines = []
    for line in supplies(control_points[0][1]):
        if line.startswith("vctl "):
            line = f"{line} {pwl(control_points)}"
        elif line.startswith("vip "):
            line = f"{line} {pwl(input_points)}"
        lines.append(line)
    return lines


def device_probe(cell, instance, drain, gate, source):
    """The @-probe prefix of the first transistor of CELL with these drain, gate and source nets.

    A drawn leaf's extracted devices are named X0, X1 and so on, so the bench
    finds the device in the netlist that signoff gives by its nets.
    """
    netlist = spice.signoff_file("SIGNOFF_NETLIST")
    terminals = [drain.lower(), gate.lower(), source.lower()]
    inside = False
    with open(netlist) as text:
        for line in text:
            fields = line.split()
            head = fields[0].lower() if fields else ""
            if head == ".subckt":
                inside = len(fields) > 1 and fields[1].lower() == cell
            elif head == ".ends":
                inside = False
            elif inside and head.startswith("x") and len(fields) > 5 and "fet" in fields[5].lower():
                if [field.lower() for field in fields[1:4]] == terminals:
                    return f"@m.{instance}.{head}.m{fields[5].lower()}"
    raise spice.SimulationError(f"no transistor of {cell} has drain {drain}, gate {gate} and source {source}")


def word_sources(gtrim, otrim):
    """Both trim words from logic-level sources, CAL low and STROBE idle."""
    lines = []
    for word, code in (("gtrim", gtrim), ("otrim", otrim)):
        for bit in range(WORD_BITS):
            level = "{dvdd}" if code >> bit & 1 else "0"
            lines.append(f"v{word}{bit} {word}{bit} 0 {level}")
    return lines + ["vcal cal 0 0", "vstrobe strobe 0 0"]


CORE_INSTANCE = ["xdut avdd 0 ibias vinp vinn voutp voutn vctl vcref cal",
                 "+ gtrim4 gtrim3 gtrim2 gtrim1 gtrim0 otrim4 otrim3 otrim2 otrim1 otrim0 strobe gcmp ocmp oroagc_core"]


def core_sources(gtrim, otrim, control_offset=None):
    """oroagc_core with its words and CAL from logic-level sources, and the control as supplies() sets it."""
    return [*supplies(control_offset), *word_sources(gtrim, otrim), *CORE_INSTANCE]


def calibration_deck(title, stop_us, release_us=RELEASE_US, control_offset=None, saves=(), measures=()):
    """oroagc from reset, printing the frozen words, the release and the time to DONE.

    saves are more vectors to keep, measures more control lines after the run.
    """
    root = spice.project_root()
    words = [f"v(xdut.{word}{bit})" for word in ("gtrim", "otrim") for bit in range(WORD_BITS)]
    lines = [f"* {title}", *spice.header_lines(),
             f".include {root / 'circuits/expgen.sp'}",
             f".include {root / 'circuits/oroagc_core.sp'}",
             f".include {root / 'circuits/oroagc.sp'}",
             f".include {spice.standard_cells()}",
             f'.model sar_logic d_cosim(simulation="{spice.cosim_library()}")',
             TRAN_OPTIONS,
             *supplies(control_offset),
             f"vclk clk_src 0 pulse(0 {{dvdd}} 0.5u 5n 5n 495n 1u {clock_pulses(release_us)})",
             "rclk clk_src clk 1k",
             f"vrst rst_src 0 pwl(0 0 {release_us}u 0 {release_us + 0.005}u {{dvdd}})",
             "rrst rst_src rst_n 1k",
             "xdut avdd 0 dvdd ibias vinp vinn voutp voutn vctl vcref clk rst_n done oroagc",
             ".control", "set num_threads=1",
             "save " + " ".join(["v(rst_n)", "v(done)", "v(dvdd)", *words, *saves]),
             f"tran {TRAN_STEP} {stop_us}u 0 {TRAN_MAX_STEP}",
             "meas tran t_release when v(rst_n)=0.9 rise=1",
             "meas tran t_done when v(done)=0.9 rise=1",
             "let release_us = t_release * 1e6",
             "let cal_time_us = (t_done - t_release) * 1e6",
             "echo release_us = $&release_us",
             "echo cal_time_us = $&cal_time_us"]
    for word in ("gtrim", "otrim"):
        for bit in range(WORD_BITS):
            lines += [f"meas tran {word}{bit}_v find v(xdut.{word}{bit}) at={stop_us - 0.05}u",
                      f"let {word}{bit}_b = {word}{bit}_v / v(dvdd)[0]",
                      f"echo {word}{bit} = $&{word}{bit}_b"]
    lines += [*measures, ".endc", ".end", ""]
    return "\n".join(lines)
