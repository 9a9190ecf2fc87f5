"""The `model` command bench: the real-number model's parameters from ngspice at this corner, the
model's runs, and its comparison with the transistors.

At the corner that signoff gives (header and netlist of this run, the TIA extracted), it
  1. runs in ngspice: bench/model/chain.sp (each block's transfer in place and each CML stage's
     limit), bench/noise.sp, bench/ocl_loop.sp, and the transistor PRBS7 eye at 20 uA pp
     (bench/eye.sp) and at 1 uA pp, where the chain is linear;
  2. fits the front end and the stages (rxmeas.fit), takes the high-pass corner from the offset
     loop's unity-gain frequency and the noise from the noise deck, and writes them for the model;
  3. runs the model (Icarus Verilog): the same two PRBS7 eyes without noise; noise alone; PRBS31
     from its all-ones state, 100,000 bits with noise; and the amplitude at which Q = 7.03 on the
     linear signal before the first limiter;
and prints the figures. No figure is read from a file that this run did not write.
"""

import argparse
import os
import subprocess
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from rxmeas import eye, fit, loop, pattern, post, prbs, qfactor, startup, svmodel, wavefile

ROOT = Path(__file__).resolve().parents[1]
UI = 1.0 / pattern.RATES["1g00"]
MEAN = pattern.HIGH / 2                 # the photodiode's mean current in every run, 10 uA
LINEAR_PP = 1e-6                        # keeps the output near a fifth of its limited swing at tt
FIT_BAND = (10e6, 3e9)                  # above the offset loop's corner, three times the chain's bandwidth
LONG_BITS = 100_000
NOISE_BITS = 20_000
SENS_PERIODS = 40                       # PRBS7 periods a sensitivity run
STAGES = ("LA1", "LA2", "LA3", "LA4", "BUF")
NODES = ("vtia", "vla1", "vla2", "vla3", "vla4", "vbuf")
PARALLEL = 3                            # ngspice and vvp processes at once, one thread each


class BenchError(RuntimeError):
    """A deck or a model run failed, or its output cannot be read."""


def deck_text(path, header, netlist, replace=None):
    """A bench deck with this run's header and netlist, as signoff composes a plain deck."""
    lines = (ROOT / path).read_text().splitlines()
    body = "\n".join(lines[1:]).replace("$ROOT", str(ROOT))
    for old, new in (replace or {}).items():
        if old not in body:
            raise BenchError(f"{path}: no line '{old}' to replace")
        body = body.replace(old, new)
    return "\n".join([lines[0], header, f".include {netlist}", body]) + "\n"


def run_deck(folder, name, text):
    """Run one deck in its own folder; return the folder and the log."""
    where = folder / name
    where.mkdir(parents=True, exist_ok=True)
    (where / "run.sp").write_text(text)
    began = time.monotonic()
    run = subprocess.run(["ngspice", "-b", "run.sp"], cwd=where, capture_output=True, text=True)
    seconds = time.monotonic() - began
    log = run.stdout + run.stderr
    (where / "run.log").write_text(log)
    failed = [line for line in log.splitlines() if line.lstrip().lower().startswith("error")]
    if run.returncode != 0 or failed:
        raise BenchError(f"{name}: ngspice failed, see {where / 'run.log'}")
    return where, seconds


def transfers(where):
    """Each block's complex transfer (output node over input node; the front end over 1 A)."""
    frequency, columns = wavefile.read(where / "transfers.dat", complex_data=True)
    nodes = [np.asarray(wavefile.column(columns, name, "transfers.dat")) for name in NODES]
    blocks = [nodes[0]] + [b / a for a, b in zip(nodes, nodes[1:])]
    return np.asarray(frequency), blocks, nodes[-1]


def fit_parameters(chain, noise, ocl):
    """Model parameters from the three short decks, and the figures that describe the fit."""
    frequency, blocks, whole = transfers(chain)
    front = fit.front_end(frequency, blocks[0], *FIT_BAND)
    poles = [fit.pole(frequency, block, *FIT_BAND) for block in blocks[1:]]
    operating = startup.read_values(chain / "op.txt")
    params = {
        "UI_S": UI,
        "FE_ZT_OHM": front.gain, "FE_FZ_HZ": front.fz_hz, "FE_FP_HZ": front.fp_hz,
        "FE_Q": front.q, "FE_FR_HZ": front.fr_hz,
    }
    swing_before = None                 # the TIA does not limit: LA1 is driven without bound
    for name, stage in zip(STAGES, poles):
        drop = operating.get(f"drop_{name.lower()}")
        if drop is None or not drop > 0:
            raise BenchError(f"op.txt gives no positive load drop for {name}")
        swing = 2 * drop                # fully switched, differential
        params[f"{name}_GAIN"] = stage.gain
        params[f"{name}_FP_HZ"] = stage.fp_hz
        params[f"{name}_LIM_V"] = swing if swing_before is None else \
            fit.tanh_limit(swing, abs(stage.gain) * swing_before)
        swing_before = swing
    params["BUF_VCM_V"] = operating["vcm_out"]
    loop_figures = post.loop_figures(ocl)
    if not loop_figures["fc_khz"] > 0:
        raise BenchError("the offset loop has no unity-gain frequency: no high-pass corner")
    params["HP_F_HZ"] = 1e3 * loop_figures["fc_khz"]
    values = startup.read_values(noise / "noise2.txt")
    midband = startup.read_values(noise / "zmid.txt")
    if "onoise_total" not in values or "zmid_mid" not in midband:
        raise BenchError("the noise deck gives no onoise_total or zmid_mid")
    params["IRN_A"] = values["onoise_total"] / midband["zmid_mid"]
    params["SEED"] = 1
    model_response = front.response(frequency)
    for stage in poles:
        model_response = model_response * stage.response(frequency)
    figures = {
        "fe_zt_dbohm": 20 * np.log10(abs(front.gain)),
        "fe_misfit_db": fit.misfit_db(front, frequency, blocks[0], *FIT_BAND),
        "stage_misfit_db": max(fit.misfit_db(p, frequency, b, *FIT_BAND) for p, b in zip(poles, blocks[1:])),
        "bw_tr_mhz": fit.bandwidth_hz(frequency, whole) / 1e6,
        "bw_model_mhz": fit.bandwidth_hz(frequency, model_response) / 1e6,
        # noise bandwidth of the front end alone, where Q is taken, to the model's fs/2
        "enbw_fe_mhz": fit.noise_bandwidth_hz(front, svmodel.SAMPLES_PER_UI / UI / 2) / 1e6,
        "hp_khz": loop_figures["fc_khz"],
        "irn_ua": 1e6 * params["IRN_A"],
        "noise_tr_mv": 1e3 * values["onoise_total"],
    }
    return params, figures


def source_text():
    corner = os.environ.get("SIGNOFF_CORNER", "a corner signoff did not name")
    return f"the model bench (rxmeas/modelbench.py) at {corner}"


def prbs7_eye(time_s, value):
    return eye.measure(time_s, value, pattern.bits(), UI, pattern.START, pattern.PREAMBLE)


def transistor_eye(where):
    time_s, columns = wavefile.read(where / "eye.dat")
    return prbs7_eye(time_s, wavefile.column(columns, "outd", "eye.dat"))


def long_bits(count=LONG_BITS):
    """PRBS31 from its all-ones state: the 31 ones of the state first, then the sequence."""
    return [1] * 31 + prbs.prbs(31, count - 31)


class Misses:
    """Measurements that gave no figure. A simulation that fails stops the bench; a waveform
    that a measurement cannot read (a chain broken by a fault, say) leaves its figures out, so
    that their rows read as not measured, and says why on stderr."""

    def __init__(self):
        self.reasons = []

    def measure(self, name, function):
        try:
            return function()
        except (eye.EyeError, qfactor.QError, fit.FitError) as error:
            self.reasons.append(f"{name}: {error}")
            return None


def model_runs(folder, params, misses):
    """The model's runs and what is measured on them."""
    source = source_text()
    quiet = svmodel.build(folder / "model_quiet", params, noise=False, source=source)
    noisy = svmodel.build(folder / "model_noisy", params, noise=True, source=source)
    half = LINEAR_PP / 2
    limited = svmodel.run(quiet, pattern.bits(), 0.0, pattern.HIGH, folder / "model_quiet", "eye")
    linear = svmodel.run(quiet, pattern.bits(), MEAN - half, MEAN + half, folder / "model_quiet", "linear")
    alone = svmodel.run(noisy, [0] * NOISE_BITS, MEAN, MEAN, folder / "model_noisy", "noise")
    bits_long = long_bits()
    long_run = svmodel.run(noisy, bits_long, 0.0, pattern.HIGH, folder / "model_noisy", "long")
    settled = alone.time > pattern.START + 100 * UI
    result = {
        "limited": misses.measure("model eye", lambda: prbs7_eye(limited.time, limited.outd)),
        "linear": misses.measure("model linear eye", lambda: prbs7_eye(linear.time, linear.outd)),
        "noise_model_mv": 1e3 * float(np.std(alone.outd[settled])),
        "long": misses.measure("model long eye", lambda: eye.measure(
            long_run.time, long_run.outd, bits_long, UI, pattern.START, 1)),
        "enbw_mhz": alone.enbw_hz / 1e6,
        "model_bits_per_s": len(bits_long) / long_run.seconds,
    }
    period = prbs.prbs(7, 127)
    sens_bits = period[-pattern.PREAMBLE:] + period * SENS_PERIODS

    def q_at(amplitude):
        run = svmodel.run(noisy, sens_bits, MEAN - amplitude / 2, MEAN + amplitude / 2,
                          folder / "model_noisy", "sensitivity")
        return qfactor.q_factor(run.time, run.lin, sens_bits, UI, pattern.START, pattern.PREAMBLE).q

    result["sens"] = misses.measure("sensitivity", lambda: qfactor.amplitude_for_q(
        q_at, 2 * qfactor.Q_1E12 * params["IRN_A"]))
    return result


def comparison(model, transistors):
    """Figures of the model beside the transistors, for the eyes that both gave."""
    figures = {}
    limited, limited_tr = model["limited"], transistors["eye"]
    if limited and limited_tr:
        figures.update({
            "eye_error_pct": 100 * abs(limited.opening / limited_tr.opening - 1),
            "eye_model_mv": 1e3 * limited.opening,
            "eye_tr_mv": 1e3 * limited_tr.opening,
        })
    linear, linear_tr = model["linear"], transistors["eye_linear"]
    if linear and linear_tr:
        figures.update({
            "lin_model_mv": 1e3 * linear.opening,
            "lin_tr_mv": 1e3 * linear_tr.opening,
            "lin_error_pct": 100 * abs(linear.opening / linear_tr.opening - 1),
            "lin_dj_model_ui": linear.dj_ui,
            "lin_dj_tr_ui": linear_tr.dj_ui,
            "lin_dj_error_ui": abs(linear.dj_ui - linear_tr.dj_ui),
        })
        if limited_tr:
            figures["lin_swing_ratio"] = linear_tr.swing / limited_tr.swing
    if model["long"]:
        figures["eye_long_pct"] = model["long"].opening_pct
        figures["eye_long_errors"] = model["long"].errors
    if model["sens"]:
        amplitude, q, tried = model["sens"]
        figures.update({"sens_uapp": 1e6 * amplitude, "sens_q": q, "sens_runs": len(tried)})
    return figures


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__,
                                     formatter_class=argparse.RawDescriptionHelpFormatter)
    parser.parse_args(argv)
    misses = Misses()
    try:
        folder = post.run_dir()
        header = Path(os.environ["SIGNOFF_HEADER"]).read_text()
        netlist = os.environ["SIGNOFF_NETLIST"]
        if not Path(netlist).is_file():
            raise BenchError(f"SIGNOFF_NETLIST {netlist} is not a file")
        linear_include = folder / "pattern_linear.inc"
        linear_include.write_text(pattern.include_text(
            "1g00", pattern.RATES["1g00"], MEAN - LINEAR_PP / 2, MEAN + LINEAR_PP / 2,
            generator="rxmeas/modelbench.py"))
        decks = {
            "chain": deck_text("bench/model/chain.sp", header, netlist),
            "noise": deck_text("bench/noise.sp", header, netlist),
            "ocl_loop": deck_text("bench/ocl_loop.sp", header, netlist),
            "eye": deck_text("bench/eye.sp", header, netlist),
            "eye_linear": deck_text("bench/eye.sp", header, netlist, {
                f".include {ROOT}/bench/prbs7_1g00.inc": f".include {linear_include}"}),
        }
        with ThreadPoolExecutor(PARALLEL) as pool:
            eyes = {name: pool.submit(run_deck, folder, name, decks[name]) for name in ("eye", "eye_linear")}
            short = {name: run_deck(folder, name, decks[name])[0] for name in ("chain", "noise", "ocl_loop")}
            params, figures = fit_parameters(short["chain"], short["noise"], short["ocl_loop"])
            svmodel.write_params(folder / "rxafe_params.svh", params, source=source_text())
            began = time.monotonic()
            model = model_runs(folder, params, misses)
            model_seconds = time.monotonic() - began
            ran = {name: future.result() for name, future in eyes.items()}
        transistors = {name: misses.measure(f"transistor {name}", lambda where=where: transistor_eye(where))
                       for name, (where, _) in ran.items()}
    except (KeyError, OSError, BenchError, fit.FitError, loop.LoopError, startup.StartupError,
            svmodel.ModelError, wavefile.WaveError) as error:
        print(f"model: {error}", file=sys.stderr)
        return 1
    figures.update(comparison(model, transistors))
    figures.update({
        "sens_tr_uapp": 2 * qfactor.Q_1E12 * figures["irn_ua"],
        "noise_model_mv": model["noise_model_mv"],
        "noise_error_pct": 100 * abs(model["noise_model_mv"] / figures["noise_tr_mv"] - 1),
        "enbw_mhz": model["enbw_mhz"],
        "model_bits_per_s": model["model_bits_per_s"],
        "model_s": model_seconds,
        "tr_bits_per_s": len(pattern.bits()) / ran["eye"][1],
    })
    post.emit(figures)
    for reason in misses.reasons:
        print(f"model: no figure from {reason}", file=sys.stderr)
    return 0


if __name__ == "__main__":
    sys.exit(main())
