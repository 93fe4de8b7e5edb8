#!/usr/bin/env python3
import concurrent.futures
import math
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "python"))
import oveq_measure as measure  # noqa: E402
import oveq_model_fit as fit  # noqa: E402
from oveq_measure import MeasureError  # noqa: E402

FIT_CODES = (0, 64, 255)
CHECK_CODES = (15, 85, 170)
ENABLE_S = 2e-6

# frequency runs as in the coverage bench: 25 cycles, the last 10 measured
FREQ_CYCLES = 25
MEASURED_CYCLES = 10

# start-up run as in the startup bench, final amplitude over cycles 60 to 80
STARTUP_RANGE = 0
STARTUP_CODE = 128
STARTUP_CYCLES = 90
FINAL_FROM, FINAL_TO = 60, 80

# slicer alone on a 2 MHz sine of 22 mV peak, as in the slicer bench
SLICER_FREQ = 2e6
SLICER_AMP_MV = 22
SLICER_ON_S = 20e-6
SLICER_SPAN_S = 10e-6

# slicer threshold: the input grows by 2^(1/8) a cycle from 13 octaves below 22 mV, 5 us after enable
THRESHOLD_FREQS = (20e3, 2e6)
RAMP_OCTAVES = 13
RAMP_STEPS_PER_OCTAVE = 8
RAMP_DELAY_S = 5e-6

# search targets (range_hi, Hz); two more sit midway between two codes near 20 kHz and 200 kHz
TARGETS = [
    (0, 20e3), (0, 35e3), (0, 60e3), (0, 100e3), (0, 150e3), (0, 200e3),
    (1, 200e3), (1, 350e3), (1, 600e3), (1, 1e6), (1, 1.5e6), (1, 2e6),
]
MIDWAY_NEAR = [(0, 20e3), (1, 200e3)]
REFERENCE_CYCLE_LIMIT = 60000

# vi is recorded for 64 target cycles after done, twice the cycles that the measurement needs
RECORD_REFERENCE_CYCLES = 8 * 64

PARALLEL_RUNS = 2
CELLS_FILE = "standard_cells.spice"
STANDARD_CELLS = "$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"


class BenchError(Exception):
    pass


def environment():
    names = ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_CORNER", "SIGNOFF_VDD")
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise BenchError(f"{', '.join(missing)} not set; run through signoff")
    return {name: os.environ[name] for name in names}


# decks

def estimate_hz(range_hi, code):
    return (1.35e6 if range_hi else 1.35e5) * ((10 + code) / 138) ** 0.95


def standard_cells(folder, decks):
    # the netlist holds the project's blocks only, so the kit's standard cells that the
    # top level and the slicer's load use are copied from the kit's library
    texts = [(ROOT / "spice" / "oveq.spice").read_text(), *decks]
    names = sorted(set(re.findall(r"\bsky130_fd_sc_hd__\w+", "\n".join(texts))))
    library = Path(os.path.expandvars(STANDARD_CELLS)).read_text(encoding="ascii")
    blocks = []
    for name in names:
        found = re.search(rf"^\.subckt {name} .*?^\.ends", library, re.M | re.S)
        if not found:
            raise BenchError(f"{name} not found in {STANDARD_CELLS}")
        blocks.append(found.group(0))
    (Path(folder) / CELLS_FILE).write_text("\n\n".join(blocks) + "\n", encoding="ascii")


def oscillator_deck(env, name, range_hi, code, cycles, slicer_input=False):
    freq = estimate_hz(range_hi, code)
    step = 1 / (100 * freq)
    stop = ENABLE_S + cycles / freq
    saves, lets, vectors = "i_p i_n", "let vi = v(i_p)-v(i_n)", "vi"
    if slicer_input:
        saves += " q_p xdut.an"
        lets += "\nlet va = v(q_p)-v(xdut.an)"
        vectors += " va"
    return f"""OVEQ model fit: {name}, range_hi {range_hi}, code {code}
.include {env['SIGNOFF_HEADER']}
.include {env['SIGNOFF_NETLIST']}
.include {CELLS_FILE}
.include {ROOT}/spice/oveq.spice
.param code={code} range_hi={range_hi} ten={ENABLE_S}
.include {ROOT}/benches/drive.spice
.control
set num_threads=1
save {saves}
tran {step:.4g} {stop:.6g} 0 {step:.4g}
{lets}
set wr_singlescale
set wr_vecnames
wrdata {name}.txt {vectors}
.endc
.end
"""


# the slicer alone, driven as in the slicer bench; the source starts at delay and grows by theta per second
def slicer_circuit(env, title, freq, amplitude_mv, delay, theta):
    return f"""{title}
.include {env['SIGNOFF_HEADER']}
.include {env['SIGNOFF_NETLIST']}
.include {CELLS_FILE}
.param fsig={freq} amp_mv={amplitude_mv:.9g} ton={SLICER_ON_S}

* source and node capacitance as in the slicer bench
.param rnet={{1e10/fsig}} cnet=10p
.param lag={{6.2832e10*cnet}} vpeak={{amp_mv*1e-3*sqrt(1+lag*lag)}}

vsup vdd 0 {{vdd}}
vload vload 0 {{vdd}}
vsp srcp 0 sin(0.4 {{vpeak}} {{fsig}} {delay:.9g} {theta:.9g} 0)
vsn srcn 0 sin(0.4 {{vpeak}} {{fsig}} {delay:.9g} {theta:.9g} 180)
rnp srcp ap {{rnet}}
rnn srcn an {{rnet}}
cnp ap 0 {{cnet}}
cnn an 0 {{cnet}}
von ondrive 0 pulse(0 {{vdd}} {{ton}} 1n 1n 1 2)
ron ondrive on 1k

xdut vdd 0 ap an on clk slicer
.param twake={{ton}}
.include {ROOT}/benches/wake_steps.spice
cclk clk 0 5f
xload clk 0 0 vload vload clkload sky130_fd_sc_hd__inv_1
"""


def slicer_deck(env):
    period = 1 / SLICER_FREQ
    circuit = slicer_circuit(env, "OVEQ model fit: slicer wake-up", SLICER_FREQ, SLICER_AMP_MV, 0, 0)
    return circuit + f"""
.csparam ton={{ton}} half={{vdd/2}}
.control
set num_threads=1
save clk xdut.hold
tran {period / 400:.4g} {SLICER_ON_S + SLICER_SPAN_S:.6g} 0 {period / 200:.4g}
meas tran release when v(xdut.hold)=$&half fall=1 from=$&ton
meas tran first_edge when v(clk)=$&half rise=1 from=$&ton
let wake_us = 1e6*(release-ton)
let edge_us = 1e6*(first_edge-ton)
echo "wake_us = $&wake_us"
echo "edge_us = $&edge_us"
.endc
.end
"""


# the input grows by 2^(1/8) a cycle from start, and the slicer's input cycles are measured from there
def threshold_deck(env, name, freq):
    period = 1 / freq
    start = SLICER_ON_S + RAMP_DELAY_S
    cycles = RAMP_OCTAVES * RAMP_STEPS_PER_OCTAVE
    theta = -freq * math.log(2) / RAMP_STEPS_PER_OCTAVE
    circuit = slicer_circuit(env, f"OVEQ model fit: slicer threshold at {freq:g} Hz", freq,
                             SLICER_AMP_MV / 2 ** RAMP_OCTAVES, start, theta)
    return circuit + f"""
.control
set num_threads=1
save clk ap an
tran {period / 400:.4g} {start + cycles * period:.9g} 0 {period / 200:.4g}
let va = v(ap)-v(an)
set wr_singlescale
set wr_vecnames
wrdata {name}.txt v(clk) va
.endc
.end
"""


def run_ngspice(folder, name, text):
    deck = Path(folder) / f"{name}.sp"
    deck.write_text(text, encoding="ascii")
    log = Path(folder) / f"{name}.log"
    with open(log, "w") as handle:
        result = subprocess.run(["ngspice", "-b", deck.name], cwd=folder,
                                stdout=handle, stderr=subprocess.STDOUT)
    output = log.read_text(errors="replace")
    failed = [line for line in output.splitlines()
              if re.search(r"\berror\b|failed|aborted|too small", line, re.I)]

    # a homotopy step that fails is no failure when a later one finds the operating point
    if re.search(r"^Note: (True gmin|Source) stepping completed", output, re.M | re.I):
        failed = [line for line in failed if not re.search(r"stepping failed", line, re.I)]
    if result.returncode != 0 or failed:
        detail = failed[0].strip() if failed else f"exit {result.returncode}"
        raise BenchError(f"ngspice run {name} failed: {detail} (see {log})")
    return output


def measured(output, name, what):
    found = re.findall(rf"^\s*{name}\s*=\s*([-+0-9.eE]+)", output, re.M)
    if not found:
        raise BenchError(f"{what}: no value of {name}")
    return float(found[-1])


# transistor runs

def transistor_runs(env, folder):
    jobs = {}
    for range_hi in fit.RANGES:
        for code in sorted(FIT_CODES + CHECK_CODES):
            name = f"freq_r{range_hi}_c{code}"
            jobs[name] = oscillator_deck(env, name, range_hi, code, FREQ_CYCLES)
    jobs["startup"] = oscillator_deck(env, "startup", STARTUP_RANGE, STARTUP_CODE, STARTUP_CYCLES,
                                      slicer_input=True)
    jobs["slicer"] = slicer_deck(env)
    for freq in THRESHOLD_FREQS:
        jobs[threshold_name(freq)] = threshold_deck(env, threshold_name(freq), freq)
    standard_cells(folder, jobs.values())

    # longest runs first, so that the two workers finish close together
    order = ["startup"] + [name for name in jobs if name.startswith("freq_r0")]
    order += [name for name in jobs if name not in order]
    with concurrent.futures.ThreadPoolExecutor(PARALLEL_RUNS) as pool:
        futures = {name: pool.submit(run_ngspice, folder, name, jobs[name]) for name in order}
        return {name: future.result() for name, future in futures.items()}


def threshold_name(freq):
    return f"slicer_threshold_{freq / 1e3:g}k"


def slicer_thresholds(folder, supply):
    thresholds = {}
    for freq in THRESHOLD_FREQS:
        wave = fit.read_slicer_record(Path(folder) / f"{threshold_name(freq)}.txt")
        thresholds[freq] = fit.slicer_threshold(wave, SLICER_ON_S + RAMP_DELAY_S, freq, supply)
    return thresholds


def frequency_rows(folder):
    rows = []
    for range_hi in fit.RANGES:
        for code in sorted(FIT_CODES + CHECK_CODES):
            path = Path(folder) / f"freq_r{range_hi}_c{code}.txt"
            wave = measure.read_wave(path, ["vi"])
            figures = measure.measure_freq(wave, MEASURED_CYCLES)
            if "freq_khz" not in figures:
                raise BenchError(f"range {range_hi} code {code}: no oscillation in {path}")
            rows.append((range_hi, code, 1e3 * figures["freq_khz"]))
    return rows


# icarus

def search(folder, parameters, fitted):
    binary = Path(folder) / "search_tb.vvp"
    sources = [ROOT / "sv" / "oveq_ctrl.sv", ROOT / "sv" / "oveq_model.sv",
               ROOT / "benches" / "search_tb.sv"]
    compiled = subprocess.run(["iverilog", "-g2012", "-o", str(binary), *map(str, sources)],
                              capture_output=True, text=True)
    if compiled.returncode != 0:
        raise BenchError(f"iverilog failed: {compiled.stderr.strip()}")

    targets = list(TARGETS)
    for range_hi, near in MIDWAY_NEAR:
        targets.append((range_hi, fit.midway_target(*fitted[range_hi], near)[0]))

    plusargs = [f"+{name}={value:.9g}" for name, value in parameters.items()]
    results = []
    for index, (range_hi, target) in enumerate(targets):
        record = Path(folder) / f"search_r{range_hi}_{index}.txt"
        record.unlink(missing_ok=True)
        arguments = [f"+target_hz={target:.9g}", f"+range_hi={range_hi}",
                     f"+cycle_limit={REFERENCE_CYCLE_LIMIT}", f"+record={record.name}",
                     f"+record_cycles={RECORD_REFERENCE_CYCLES}", *plusargs]
        result = subprocess.run(["vvp", "-N", str(binary), *arguments], cwd=folder,
                                capture_output=True, text=True)
        found = re.search(r"^result code (\d+) cycles (\d+)$", result.stdout, re.M)
        if result.returncode != 0 or not found:
            lines = (result.stdout + result.stderr).strip().splitlines()
            raise BenchError(f"search for {target:.6g} Hz in range {range_hi} failed: "
                             f"{lines[-1] if lines else 'no output'}")
        check_parameters(result.stdout, parameters)
        code, cycles = int(found.group(1)), int(found.group(2))
        freq = fit.output_frequency(fit.read_output_record(record))
        results.append((range_hi, target, code, freq, cycles))
    return results


# the model must hold the fitted figures, or the plusargs did not reach it
def check_parameters(output, parameters):
    held = {}
    for line in re.findall(r"^model (.*)$", output, re.M):
        fields = line.split()
        held.update({name: float(value) for name, value in zip(fields[::2], fields[1::2])})
    for name, value in parameters.items():
        if name not in held:
            raise BenchError(f"the search testbench does not print the model's {name}")
        expected = float(f"{value:.9g}")
        if abs(held[name] - expected) > 1e-8 * abs(expected):
            raise BenchError(f"the model holds {name} = {held[name]:.9g}, the fit gives {value:.9g}")


def main():
    env = environment()
    folder = env["SIGNOFF_DIR"]

    outputs = transistor_runs(env, folder)
    rows = frequency_rows(folder)
    record = Path(folder) / "frequencies.txt"
    fit.write_record(record, rows)
    rows = fit.read_record(record)

    # fit and check
    fitted = fit.fit_ranges(rows, FIT_CODES)
    for range_hi, (full, c, base) in fitted.items():
        print(f"fit range {range_hi}: F {full / 1e3:.4f} kHz, c {c:.5f}, base {base:.4f}")
    fits, _ = fit.check_errors(rows, fitted, FIT_CODES)
    checks, freq_err_pct = fit.check_errors(rows, fitted, CHECK_CODES)
    for role, table in (("fit", fits), ("check", checks)):
        for range_hi, code, freq, model, error in table:
            print(f"{role} range {range_hi} code {code}: transistors {freq / 1e3:.4f} kHz, "
                  f"model {model / 1e3:.4f} kHz, error {error:.3f} %")

    # start-up and slicer
    wave = measure.read_wave(Path(folder) / "startup.txt", ["vi", "va"])
    envelope = fit.measure_envelope(wave, ENABLE_S, FINAL_FROM, FINAL_TO)
    slicer_input = fit.measure_envelope({"time": wave["time"], "vi": wave["va"]}, ENABLE_S,
                                        FINAL_FROM, FINAL_TO)
    print(f"start-up range {STARTUP_RANGE} code {STARTUP_CODE}: {envelope['amp_mvpp']:.2f} mVpp, "
          f"start {envelope['start_fraction']:.3f}, tau {envelope['tau_cycles']:.2f} cycles, "
          f"slicer input A+ - A- {slicer_input['amp_mvpp']:.2f} mVpp")
    wake_us = measured(outputs["slicer"], "wake_us", "slicer run")
    edge_us = measured(outputs["slicer"], "edge_us", "slicer run")
    print(f"slicer: release {wake_us:.3f} us, first edge {edge_us:.3f} us after enable")

    # the model compares vi with one threshold, so the higher of the two is scaled from A to vi
    thresholds = slicer_thresholds(folder, float(env["SIGNOFF_VDD"]))
    for freq, threshold in thresholds.items():
        print(f"slicer threshold at {freq / 1e3:g} kHz: A+ - A- {1e3 * threshold:.3f} mVpp")
    slicer_min_mvpp = (1e3 * max(thresholds.values())
                       * envelope["amp_mvpp"] / slicer_input["amp_mvpp"])
    print(f"slicer threshold in vi: {slicer_min_mvpp:.3f} mVpp")

    parameters = {
        "f_full_low": fitted[0][0], "c_low": fitted[0][1],
        "f_full_high": fitted[1][0], "c_high": fitted[1][1],
        "base_low": fitted[0][2], "base_high": fitted[1][2],
        "amp_mvpp": envelope["amp_mvpp"],
        "start_fraction": envelope["start_fraction"],
        "tau_cycles": envelope["tau_cycles"],
        # wake-up as the slicer bench gives it, enable to the first clock edge at 2 MHz
        "wake_s": edge_us * 1e-6,
        "slicer_min_mvpp": slicer_min_mvpp,
    }
    (Path(folder) / "model_plusargs.txt").write_text(
        "".join(f"+{name}={value:.9g}\n" for name, value in parameters.items()), encoding="ascii")

    # fitted law at every code, for the datasheet's curve
    fit.write_record(Path(folder) / "model_curve.txt",
                     [(range_hi, code, float(fit.law(code, *fitted[range_hi])))
                      for range_hi in fit.RANGES for code in range(fit.FULL_CODE + 1)])

    # search with the logic, and the model's frequency after done
    results = search(folder, parameters, fitted)
    errors, search_err_pct = fit.search_errors(results)
    for (range_hi, target, code, freq, cycles), error in zip(results, errors):
        law = float(fit.law(code, *fitted[range_hi]))
        print(f"search range {range_hi} target {target / 1e3:.4f} kHz: code {code}, "
              f"{freq / 1e3:.4f} kHz measured (law {law / 1e3:.4f} kHz), error {error:.2f} %, "
              f"done after {cycles} reference cycles")

    print(f"freq_err_pct = {freq_err_pct:.4g}")
    print(f"search_err_pct = {search_err_pct:.4g}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (BenchError, MeasureError) as error:
        print(f"model: {error}", file=sys.stderr)
        sys.exit(1)
