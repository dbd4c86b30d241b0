#!/usr/bin/env python3
"""Real-number model of the hold path against the transistors (command bench). The model takes
its parameters from short transistor runs at the corner (a slow sine, a zero-input run, two
stretched holds); the slow ramp that both then run only compares them.
"""
import concurrent.futures
import math
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
from measure import settle_time, sfdr_db  # noqa: E402
from operating import BenchError, run_bench  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
MODEL = ROOT / "model" / "rawtrack_sh.sv"
TESTBENCH = ROOT / "model" / "rawtrack_sh_tb.sv"

# Bench timing. RUN_START is the first period in which the phase drivers run, and every deck
# and model run counts its periods from it. The reset is released 9 ns after phi2 falls at the
# end of period 0, and the sequencer starts run six periods later (two in its reset synchroniser,
# four of preset). Samples are taken from SETTLE_PERIODS later.
PERIOD = 1e-6
RESET_RELEASE = 991e-9
RUN_START = 7e-6
SETTLE_PERIODS = 1
PHI1_FALL = 450.5e-9
PHI2_RISE = 475.5e-9
ADC_INSTANT = 955e-9
AMPLITUDE = 0.5

SINE_COUNT = 16
SINE_BIN = 1
RAMP_COUNT = 64
STRETCH = 2.5e-6
ZERO_COUNT = 3
SETTLE_BAND = 0.5e-3
SHARE_TIME = 2e-9

MODEL_COUNT = 4096
MODEL_BIN = 1857
PERTURBATION = 2e-3


def first_sample():
    return RUN_START + SETTLE_PERIODS * PERIOD


def held_instants(count, start=None):
    start = first_sample() if start is None else start
    return start + np.arange(count) * PERIOD + ADC_INSTANT


def simulate(folder, name, body, saves, stop, max_step, waves):
    """Writes and runs one transistor deck; returns the columns that it wrote."""
    # The assembly names the compiled sequencer under $ROOT, which signoff fills in for its own
    # decks only. ngspice lowers the case of every string in a netlist, d_cosim's file name too,
    # so the deck reaches the sequencer through a lower-case link in the run folder.
    # Two decks run at once, so either may make the link.
    link = Path(folder) / "seq.vvp"
    compiled = ROOT / "build" / "netlist" / "seq.vvp"
    try:
        link.symlink_to(compiled)
    except FileExistsError:
        if link.resolve() != compiled.resolve():
            raise BenchError(f"{link} does not lead to {compiled}")
    assembly = Path(folder) / f"{name}_rawtrack.spice"
    text = (ROOT / "netlist" / "rawtrack.spice").read_text()
    if "$ROOT/build/netlist/seq.vvp" not in text:
        raise BenchError("netlist/rawtrack.spice no longer names $ROOT/build/netlist/seq.vvp")
    assembly.write_text(text.replace("$ROOT/build/netlist/seq.vvp", "seq.vvp"))
    lines = [f"* model bench: {name}",
             f".include {os.environ['SIGNOFF_HEADER']}",
             f".include {os.environ['SIGNOFF_NETLIST']}",
             f".include {assembly.resolve()}",
             f".include {ROOT / 'benches' / 'dut.inc'}",
             f".param vcm = {vcm():.6g}",
             "Vdd vdd 0 {vdd}",
             f"Vrst rst_ns 0 PWL(0 0 {RESET_RELEASE:.6e} 0 {RESET_RELEASE + 1e-9:.6e} {{vdd}})",
             "Vpd pds 0 0"]
    lines += body
    # ngspice cuts trtol to 1 for the sequencer's XSPICE devices, so we set back the default 7
    lines += [".control", "set num_threads=1", "set xtrtol=7", "save " + " ".join(saves),
              f"tran 1n {stop:.6e} 0 {max_step:.3e}",
              "set wr_vecnames", "set wr_singlescale",
              f"wrdata {name}.txt " + " ".join(waves), ".endc", ".end"]
    path = Path(folder) / f"{name}.sp"
    path.write_text("\n".join(lines) + "\n")
    result = subprocess.run(["ngspice", "-b", path.name], cwd=folder, capture_output=True, text=True)
    text = result.stdout + result.stderr
    (Path(folder) / f"{name}.log").write_text(text)
    if result.returncode != 0 or re.search(r"^\s*Error|failed!|timestep too small|unable to open",
                                           text, re.M | re.I):
        raise BenchError(f"ngspice failed in {name}.sp; see {name}.log")
    return read_wave(Path(folder) / f"{name}.txt", ["time"] + waves, stop)


def read_wave(path, names, stop):
    """Columns of a wrdata file by name, after any leading '#' lines; the record must reach
    `stop` and hold only numbers."""
    with open(path) as handle:
        header = handle.readline()
        while header.startswith("#"):
            header = handle.readline()
        header = header.split()
        if header != names:
            raise BenchError(f"{path}: columns {header}, expected {names}")
        try:
            table = np.loadtxt(handle, ndmin=2)
        except ValueError as error:
            raise BenchError(f"{path}: {error}")
    if table.shape[0] < 10 or table.shape[1] != len(names):
        raise BenchError(f"{path}: {table.shape[0]} rows of {table.shape[1]} columns")
    if not np.all(np.isfinite(table)):
        raise BenchError(f"{path}: a value is not finite")
    if table[-1, 0] < stop * (1 - 1e-6):
        raise BenchError(f"{path}: the record ends at {table[-1, 0]:.4g} s, before {stop:.4g} s")
    return {name: table[:, index] for index, name in enumerate(names)}


def vcm():
    return float(os.environ.get("SIGNOFF_VCM", "0.9"))


def differential_sources(plus, minus):
    return [f"Vip vips 0 {plus}", f"Vin vins 0 {minus}"]


def clock_sources(holds):
    """phi1 and phi2 as PWL sources for consecutive periods with the given hold lengths, and
    the time at which the last period ends."""
    phi1, phi2, start = [(0.0, "0")], [(0.0, "0")], 0.0
    for hold in holds:
        phi1 += [(start, "0"), (start + 1e-9, "{vdd}"), (start + 450e-9, "{vdd}"), (start + 451e-9, "0")]
        phi2 += [(start + 475e-9, "0"), (start + 476e-9, "{vdd}"),
                 (start + 475e-9 + hold, "{vdd}"), (start + 476e-9 + hold, "0")]
        start += 500e-9 + hold

    def pwl(points):
        kept = [points[0]] + [point for before, point in zip(points, points[1:]) if point[0] > before[0]]
        return "PWL(" + " ".join(f"{time:.6e} {level}" for time, level in kept) + ")"
    return [f"Vphi1 phi1s 0 {pwl(phi1)}", f"Vphi2 phi2s 0 {pwl(phi2)}"], start


def normal_clocks():
    return [f".include {ROOT / 'benches' / 'clocks.inc'}"]


# ---- transistor runs ----------------------------------------------------------


def sine_run(folder):
    frequency = SINE_BIN / SINE_COUNT / PERIOD
    half = AMPLITUDE / 2
    body = normal_clocks() + differential_sources(f"SIN({{vcm}} {half} {frequency:.9e})",
                                                  f"SIN({{vcm}} {-half} {frequency:.9e})")
    stop = first_sample() + SINE_COUNT * PERIOD
    return simulate(folder, "sine", body, ["outp", "outn"], stop, 5e-9, ["outp", "outn"])


def zero_run(folder):
    body = normal_clocks() + differential_sources("{vcm}", "{vcm}")
    stop = first_sample() + ZERO_COUNT * PERIOD
    return simulate(folder, "zero", body, ["outp", "outn"], stop, 1e-9, ["outp", "outn"])


def step_holds():
    """Start times of the two stretched holds: +full scale, then -full scale."""
    first = first_sample() + PHI2_RISE
    return [first, first + 500e-9 + STRETCH]


def step_run(folder):
    before = round(first_sample() / PERIOD)
    clocks, stop = clock_sources([500e-9] * before + [STRETCH, STRETCH])
    change = first_sample() - 20e-9
    back = change + 500e-9 + STRETCH
    half = AMPLITUDE / 2
    low, high = "{vcm-%g}" % half, "{vcm+%g}" % half
    plus = f"PWL(0 {low} {change:.6e} {low} {change + 1e-9:.6e} {high} {back:.6e} {high} {back + 1e-9:.6e} {low})"
    minus = f"PWL(0 {high} {change:.6e} {high} {change + 1e-9:.6e} {low} {back:.6e} {low} {back + 1e-9:.6e} {high})"
    return simulate(folder, "step", clocks + differential_sources(plus, minus), ["outp", "outn"], stop, 1e-9,
                    ["outp", "outn"])


def ramp_times():
    """The ramp runs from -full scale to +full scale over RAMP_COUNT periods, centred on the
    sampling instants, so that every sample sees the same slope."""
    start = first_sample() + PHI1_FALL - PERIOD / 2
    return start, start + RAMP_COUNT * PERIOD


def ramp_run(folder):
    start, end = ramp_times()
    half = AMPLITUDE / 2
    plus = "PWL(0 {vcm-%g} %.6e {vcm-%g} %.6e {vcm+%g})" % (half, start, half, end, half)
    minus = "PWL(0 {vcm+%g} %.6e {vcm+%g} %.6e {vcm-%g})" % (half, start, half, end, half)
    stop = first_sample() + RAMP_COUNT * PERIOD
    return simulate(folder, "ramp", normal_clocks() + differential_sources(plus, minus),
                    ["outp", "outn"], stop, 5e-9, ["outp", "outn"])


def differential(wave):
    return wave["time"], wave["outp"] - wave["outn"]


def at(wave, instants):
    time, vod = differential(wave)
    instants = np.atleast_1d(instants)
    if instants.min() < time[0] or instants.max() > time[-1]:
        raise BenchError("an instant lies outside the record")
    return np.interp(instants, time, vod)


# ---- parameters from the runs -------------------------------------------------


def harmonic(spectrum, order, signal_bin, phase):
    """The order-th harmonic of a coherent record's full spectrum, aliased where it folds, as
    (cos, sin) parts in the fundamental's own phase."""
    count = len(spectrum)
    where = order * signal_bin % count
    if where in (0, count // 2):
        raise BenchError(f"harmonic {order} of bin {signal_bin} in {count} samples falls on DC or Nyquist")
    turned = spectrum[where] * np.exp(-1j * order * phase)
    return turned.real, -turned.imag


def sine_terms(held, signal_bin, amplitude, frequency, first_instant):
    """Gain error, 2nd and 3rd-order terms and the sampling lag from the held samples of a
    coherent sine A sin(2 pi f t), sampled nominally at first_instant + k / fs. The held samples
    are taken as (1 + g) x + a2 x^2 + a3 x^3 + c, x = A' cos(psi), psi in the fundamental's own
    phase and A' the amplitude after the lag; the quadrature parts of the harmonics show what
    such a transfer cannot describe."""
    count = len(held)
    if count < 8 or not np.all(np.isfinite(held)):
        raise BenchError(f"{count} held samples of the sine, or a value that is not a number")
    spectrum = np.fft.fft(held) * 2 / count
    phase = np.angle(spectrum[signal_bin])
    omega = 2 * math.pi * frequency
    lag_phase = (omega * first_instant - math.pi / 2 - phase + math.pi) % (2 * math.pi) - math.pi
    if not 0 < lag_phase < math.pi / 4:
        raise BenchError(f"the held sine is {math.degrees(lag_phase):.2f} deg behind its input, "
                         "outside the lag that the model describes")
    lag = math.tan(lag_phase) / omega
    tracked = amplitude * math.cos(lag_phase)
    c2, s2 = harmonic(spectrum, 2, signal_bin, phase)
    c3, s3 = harmonic(spectrum, 3, signal_bin, phase)
    a2 = 2 * c2 / tracked ** 2
    a3 = 4 * c3 / tracked ** 3
    gain_error = (abs(spectrum[signal_bin]) - 0.75 * a3 * tracked ** 3) / tracked - 1
    dc = spectrum[0].real / 2
    return {"gain_error": gain_error, "a2": a2, "a3": a3, "track_tau": lag,
            "offset_sine": dc - a2 * tracked ** 2 / 2, "hd2_quadrature": s2, "hd3_quadrature": s3}


def zero_terms(wave):
    """The mean held output at zero input (at the ADC instant), and the pedestal: the mean
    output just before the flip, where the released output short has left it."""
    periods = first_sample() + np.arange(ZERO_COUNT) * PERIOD
    return {"zero_held": float(np.mean(at(wave, periods + ADC_INSTANT))),
            "pedestal": float(np.mean(at(wave, periods + PHI2_RISE - 0.5e-9)))}


def settle_time_of(share, tau, slew, step, band):
    """Time from the flip until the model's hold output stays within `band` of its final value,
    for a step of size `step` from the output before the flip."""
    remaining = abs(step) * (1 - share)
    knee = slew * tau
    slewing = max(remaining - knee, 0) / slew
    return slewing + tau * math.log(max(min(remaining, knee) / band, 1))


def time_constant(share, slew, step, settle, band):
    """The tau with which the model settles into `band` exactly when the transistors do."""
    if settle_time_of(share, 1e-15, slew, step, band) >= settle:
        raise BenchError(f"the model's slew alone takes longer than the {settle * 1e9:.2f} ns the transistors take")
    low, high = 1e-15, settle
    for _ in range(200):
        middle = math.sqrt(low * high)
        if settle_time_of(share, middle, slew, step, band) < settle:
            low = middle
        else:
            high = middle
    return math.sqrt(low * high)


def hold_terms(time, vod, start, final):
    """Share, slew and tau of one hold that begins at `start` (the flip) and settles to `final`.
    The share is the jump that the flip's charge sharing makes in its first SHARE_TIME, the slew
    the fastest rate after it, and tau the single time constant that settles into the
    settling row's band when the transistors do."""
    before, shared = np.interp([start - 0.5e-9, start + SHARE_TIME], time, vod)
    step = final - before
    if abs(step) < 0.1:
        raise BenchError(f"a hold step of {step * 1e3:.2f} mV is too small to fit")
    share = (shared - before) / step
    settle = settle_time(time, vod, start, start + STRETCH - 20e-9, SETTLE_BAND)
    grid = np.arange(start + SHARE_TIME, start + max(settle, 2 * SHARE_TIME), 0.25e-9)
    if len(grid) < 8:
        raise BenchError(f"the hold at {start:.4g} s settles {settle * 1e9:.2f} ns after its flip, too soon to fit")
    smoothed = np.interp(grid, time, vod)
    rate = (smoothed[8:] - smoothed[:-8]) / (grid[8:] - grid[:-8])
    slew = float(np.max(rate * np.sign(step)))
    if not 0 <= share < 1 or slew <= 0:
        raise BenchError(f"the hold at {start:.4g} s has share {share:.3f} and slew {slew:.3g} V/s")
    tau = time_constant(share, slew, step, settle, SETTLE_BAND)
    return {"share": share, "slew": slew, "tau": tau, "settle": settle}


def step_terms(wave):
    """Share, slew and tau from the two stretched holds (their mean), and the droop over 1 us
    after the ADC instant of each."""
    time, vod = differential(wave)
    terms, droops = [], []
    for start in step_holds():
        final, early, late = at(wave, [start + STRETCH - 20e-9, start + ADC_INSTANT - PHI2_RISE,
                                       start + ADC_INSTANT - PHI2_RISE + 1e-6])
        terms.append(hold_terms(time, vod, start, final))
        droops.append((late - early) / 1e-6)
    mean = {name: float(np.mean([term[name] for term in terms])) for name in terms[0]}
    mean["droop"] = float(np.mean(droops))
    mean["droop_up"], mean["droop_down"] = droops
    return mean


def ramp_error(model, transistors):
    """Largest |model - transistors| over the held samples, and its index."""
    model, transistors = np.asarray(model, dtype=float), np.asarray(transistors, dtype=float)
    if model.shape != transistors.shape or model.size == 0:
        raise BenchError(f"{model.size} model samples against {transistors.size} transistor samples")
    difference = np.abs(model - transistors)
    if not np.all(np.isfinite(difference)):
        raise BenchError("a held sample is not a number")
    worst = int(np.argmax(difference))
    return float(difference[worst]), worst


def fitted(held_sine, zero, step):
    """Every model parameter from the three runs. The model droops from the flip on, so its
    offset is the zero-input held output less the droop up to the ADC instant."""
    frequency = SINE_BIN / SINE_COUNT / PERIOD
    parameters = sine_terms(held_sine, SINE_BIN, AMPLITUDE, frequency, first_sample() + PHI1_FALL)
    parameters.update(zero_terms(zero))
    parameters.update(step_terms(step))
    parameters["offset"] = parameters["zero_held"] - parameters["droop"] * (ADC_INSTANT - PHI2_RISE)
    if not all(math.isfinite(value) for value in parameters.values()):
        raise BenchError(f"a model parameter is not a number: {parameters}")
    return parameters


# ---- model runs ---------------------------------------------------------------

PLUSARGS = ["gain_error", "a2", "a3", "offset", "pedestal", "track_tau", "share", "tau", "slew", "droop"]


def compile_model(folder):
    binary = Path(folder).resolve() / "rawtrack_sh.vvp"
    result = subprocess.run(["iverilog", "-g2012", "-o", str(binary), str(MODEL), str(TESTBENCH)],
                            capture_output=True, text=True)
    if result.returncode != 0:
        raise BenchError(f"iverilog failed: {result.stderr.strip()}")
    return binary


def model_run(folder, binary, name, parameters, count, stimulus, step=1e-9):
    """Held samples of the model from the testbench, one a line; exactly `count` of them. With
    parameters None the model keeps its defaults."""
    out = Path(folder).resolve() / f"{name}.txt"
    arguments = [f"+{key}={parameters[key]:.12g}" for key in PLUSARGS] if parameters is not None else []
    arguments += [f"+{key}={value}" for key, value in stimulus.items()]
    arguments += [f"+out={out}", f"+count={count}", f"+run_start={RUN_START:.9g}",
                  f"+first={first_sample():.9g}", f"+step={step:.6g}", f"+input_step={step / 2:.6g}"]
    result = subprocess.run(["vvp", "-n", str(binary)] + arguments, cwd=folder, capture_output=True, text=True)
    (Path(folder) / f"{name}.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise BenchError(f"the model run {name} failed; see {name}.log")
    try:
        held = np.loadtxt(out, ndmin=1)
    except ValueError as error:
        raise BenchError(f"{out}: {error}")
    if held.shape != (count,) or not np.all(np.isfinite(held)):
        raise BenchError(f"{out}: {held.size} held samples, expected {count} numbers")
    return held


def model_spectrum(folder, binary, parameters):
    """Held samples of a coherent full-scale sine near the sfdr row's frequency. The model is
    linear but for its transfer, so a 5 ns update serves."""
    sine = {"stimulus": "sine", "amplitude": AMPLITUDE, "frequency": f"{MODEL_BIN / MODEL_COUNT / PERIOD:.12g}"}
    return model_run(folder, binary, "model_sine", parameters, MODEL_COUNT, sine, step=5e-9)


# ---- bench --------------------------------------------------------------------


def main():
    folder = os.environ["SIGNOFF_DIR"]
    binary = compile_model(folder)
    with concurrent.futures.ThreadPoolExecutor(max_workers=2) as pool:
        ramp = pool.submit(ramp_run, folder)
        runs = pool.submit(lambda: (sine_run(folder), zero_run(folder), step_run(folder)))
        sine, zero, step = runs.result()
        ramp = ramp.result()

    parameters = fitted(at(sine, held_instants(SINE_COUNT)), zero, step)

    print(f"gain_error_pct = {parameters['gain_error'] * 100:.5f}")
    print(f"a2_per_v = {parameters['a2']:.4e}")
    print(f"a3_per_v2 = {parameters['a3']:.4e}")
    print(f"hd2_quadrature_uv = {parameters['hd2_quadrature'] * 1e6:.3f}")
    print(f"hd3_quadrature_uv = {parameters['hd3_quadrature'] * 1e6:.3f}")
    print(f"zero_held_uv = {parameters['zero_held'] * 1e6:.3f}")
    print(f"offset_uv = {parameters['offset'] * 1e6:.3f}")
    print(f"offset_sine_uv = {parameters['offset_sine'] * 1e6:.3f}")
    print(f"pedestal_mv = {parameters['pedestal'] * 1e3:.4f}")
    print(f"track_tau_ns = {parameters['track_tau'] * 1e9:.3f}")
    print(f"share = {parameters['share']:.4f}")
    print(f"tau_ns = {parameters['tau'] * 1e9:.3f}")
    print(f"slew_v_per_us = {parameters['slew'] * 1e-6:.3f}")
    print(f"settle_transistors_ns = {parameters['settle'] * 1e9:.3f}")
    print(f"droop_mv_per_us = {parameters['droop'] * 1e-3:.6f}")
    print(f"droop_up_mv_per_us = {parameters['droop_up'] * 1e-3:.6f}")
    print(f"droop_down_mv_per_us = {parameters['droop_down'] * 1e-3:.6f}")

    start, end = ramp_times()
    stimulus = {"stimulus": "ramp", "amplitude": AMPLITUDE, "ramp_start": f"{start:.9g}", "ramp_end": f"{end:.9g}"}
    transistors = at(ramp, held_instants(RAMP_COUNT))
    perturbed = dict(parameters, gain_error=parameters["gain_error"] + PERTURBATION)
    with concurrent.futures.ThreadPoolExecutor(max_workers=2) as pool:
        spectrum = pool.submit(model_spectrum, folder, binary, parameters)
        nominal = pool.submit(model_run, folder, binary, "model_ramp", parameters, RAMP_COUNT, stimulus)
        wrong = pool.submit(model_run, folder, binary, "model_ramp_perturbed", perturbed, RAMP_COUNT, stimulus)
        spectrum, nominal, wrong = spectrum.result(), nominal.result(), wrong.result()

    error, worst = ramp_error(nominal, transistors)
    print(f"ramp_err_mv = {error * 1e3:.4f}")
    print(f"ramp worst at sample {worst}, transistors {transistors[worst]:.6f} V, model {nominal[worst]:.6f} V")
    error, worst = ramp_error(wrong, transistors)
    print(f"ramp_err_perturbed_mv = {error * 1e3:.4f}")
    print(f"perturbed: gain error raised by {PERTURBATION * 100:g} %, worst at sample {worst}")
    value, fundamental, spur_bin = sfdr_db(spectrum, MODEL_BIN)
    print(f"sfdr_db = {value:.3f}")
    print(f"model sine at bin {MODEL_BIN} of {MODEL_COUNT}, fundamental {fundamental:.6f} V, largest spur in bin {spur_bin}")


if __name__ == "__main__":
    run_bench("model", main)
