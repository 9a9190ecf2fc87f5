"""The real-number model (model/rxafe.sv) and its driver (rxmeas/svmodel.py), run in Icarus
Verilog against known answers."""

import math
import subprocess
from pathlib import Path

import numpy as np
import pytest

from conftest import CASES
from rxmeas import svmodel

UI = 1e-9
TS = UI / 32
FS = 1 / TS
START = 0.5e-9
EDGE = 80e-12
STAGES = ("LA1", "LA2", "LA3", "LA4", "BUF")


def one_pole_front_end(f1, f2):
    """Front-end parameters whose zero at f2 cancels the pole at f2 of two real poles f1, f2."""
    return {"FE_FZ_HZ": f2, "FE_FP_HZ": math.sqrt(f1 * f2),
            "FE_Q": math.sqrt(f1 * f2) / (f1 + f2)}


def params(**changes):
    """A linear chain: front end of 2 kohm with one pole at 500 MHz (its real pole far above the
    sample rate), every stage of gain 1 with its pole far above the sample rate and its limit far
    above the signal, no noise."""
    values = {"UI_S": UI, "FE_ZT_OHM": 2000.0, "FE_FR_HZ": 1e15, "HP_F_HZ": 1.0, "BUF_VCM_V": 1.0,
              "IRN_A": 0.0}
    values.update(one_pole_front_end(500e6, 4e9))
    for stage in STAGES:
        values.update({f"{stage}_GAIN": 1.0, f"{stage}_FP_HZ": 1e15, f"{stage}_LIM_V": 1e3})
    values.update(changes)
    return values


def model_run(folder, values, bits, low, high, noise=True, **options):
    executable = svmodel.build(folder, values, noise=noise, source="tests/test_model.py")
    return svmodel.run(executable, bits, low, high, folder, "case", **options)


def ramp_response(t, taus, edge=EDGE):
    """Response of unit-gain real poles (one or two time constants) to a 0-to-1 linear edge of
    `edge` centred on t = 0: the step response averaged over the edge."""
    def integral_of_step(x):
        x = np.maximum(x, 0.0)
        if len(taus) == 1:
            (tau,) = taus
            return x - tau * (1 - np.exp(-x / tau))
        tau1, tau2 = taus
        return x - (tau1**2 * (1 - np.exp(-x / tau1))
                    - tau2**2 * (1 - np.exp(-x / tau2))) / (tau1 - tau2)
    return (integral_of_step(t + edge / 2) - integral_of_step(t - edge / 2)) / edge


def pattern_response(time, bits, low, high, taus):
    """Linear response of the poles to the bench's current pattern, less its mean."""
    response = np.zeros_like(time)
    level = (low + high) / 2
    for index, bit in enumerate(bits):
        new = high if bit else low
        if new != level:
            response += (new - level) * ramp_response(time - START - index * UI, taus)
            level = new
    return response


def test_front_end_single_pole_step_both_ways(tmp_path):
    bits = [1] * 16 + [0] * 16
    run = model_run(tmp_path, params(), bits, 0.0, 20e-6)
    tau = 1 / (2 * math.pi * 500e6)
    expected = 2000.0 * pattern_response(run.time, bits, 0.0, 20e-6, [tau])
    step = 2000.0 * 20e-6
    assert np.max(np.abs(run.outd - expected)) < 0.01 * step
    assert np.max(np.abs(run.lin - expected)) < 0.01 * step
    # a rising current into INP raises OUTP - OUTN, a falling one lowers it
    ones = (run.time > START + 10 * UI) & (run.time < START + 15.5 * UI)
    zeros = run.time > START + 26 * UI
    assert run.outd[ones] == pytest.approx(step / 2, rel=1e-3)
    assert run.outd[zeros] == pytest.approx(-step / 2, rel=1e-3)
    # the operating point at time 0: nothing moves before the first edge
    assert np.all(run.outd[run.time < START - EDGE / 2] == 0.0)


def test_front_end_real_pole_leads_by_half_a_sample(tmp_path):
    """The front end's real pole at 1 GHz behind its 5 GHz pair-and-zero: the analog response of
    the two poles, read half a sample later (the real pole takes this sample's input)."""
    bits = [1] * 8 + [0] * 8
    values = params(**one_pole_front_end(5e9, 10e9), FE_FR_HZ=1e9)
    run = model_run(tmp_path, values, bits, 0.0, 20e-6)
    taus = [1 / (2 * math.pi * 5e9), 1 / (2 * math.pi * 1e9)]
    expected = 2000.0 * pattern_response(run.time + TS / 2, bits, 0.0, 20e-6, taus)
    assert np.max(np.abs(run.lin - expected)) < 0.01 * 2000.0 * 20e-6
    assert np.max(np.abs(run.outd - expected)) < 0.01 * 2000.0 * 20e-6
    # a real pole at half the frequency would be twice as slow, and far off
    slower = 2000.0 * pattern_response(run.time + TS / 2, bits, 0.0, 20e-6, [taus[0], taus[1] * 2])
    assert np.max(np.abs(run.lin - slower)) > 0.05 * 2000.0 * 20e-6


@pytest.mark.parametrize("stage", STAGES)
def test_stage_pole_leads_by_half_a_sample(tmp_path, stage):
    """A stage's step-invariant pole at 1 GHz behind a 5 GHz front end: the analog response of
    the two poles, read half a sample later (the stage takes this sample's input)."""
    bits = [1] * 8 + [0] * 8
    values = params(**one_pole_front_end(5e9, 10e9), **{f"{stage}_FP_HZ": 1e9})
    run = model_run(tmp_path, values, bits, 0.0, 20e-6)
    taus = [1 / (2 * math.pi * 5e9), 1 / (2 * math.pi * 1e9)]
    expected = 2000.0 * pattern_response(run.time + TS / 2, bits, 0.0, 20e-6, taus)
    assert np.max(np.abs(run.outd - expected)) < 0.01 * 2000.0 * 20e-6
    # fe_out is before the stage: the front end alone
    front = 2000.0 * pattern_response(run.time, bits, 0.0, 20e-6, taus[:1])
    assert np.max(np.abs(run.lin - front)) < 0.03 * 2000.0 * 20e-6


def test_gain_of_each_stage(tmp_path):
    gains = {"LA1": 2.0, "LA2": 3.0, "LA3": 5.0, "LA4": 7.0, "BUF": 1.5}
    values = params(**{f"{stage}_GAIN": gain for stage, gain in gains.items()})
    run = model_run(tmp_path, values, [1] * 10 + [0] * 10, 0.0, 2e-6)
    product = 2 * 3 * 5 * 7 * 1.5
    assert run.gain_ohm == pytest.approx(2000.0 * product, rel=1e-9)
    ones = (run.time > START + 6 * UI) & (run.time < START + 9.5 * UI)
    zeros = run.time > START + 16 * UI
    assert run.outd[ones] == pytest.approx(2000.0 * 1e-6 * product, rel=1e-3)
    assert run.outd[zeros] == pytest.approx(-2000.0 * 1e-6 * product, rel=1e-3)
    assert run.lin[ones] == pytest.approx(2000.0 * 1e-6, rel=1e-3)


@pytest.mark.parametrize("f_hp, level", [(500e3, 1), (250e3, 1), (500e3, 0)])
def test_high_pass_droop_over_a_run(tmp_path, f_hp, level):
    """A run of 100 equal bits after the mean current: the step decays by exp(-2 pi f N UI)."""
    values = params(HP_F_HZ=f_hp, **one_pole_front_end(5e9, 10e9))
    run = model_run(tmp_path, values, [level] * 110, 0.0, 20e-6)
    first = np.argmin(np.abs(run.time - (START + 5 * UI)))
    last = np.argmin(np.abs(run.time - (START + 105 * UI)))
    droop = 1 - run.lin[last] / run.lin[first]
    assert droop == pytest.approx(1 - math.exp(-2 * math.pi * f_hp * 100 * UI), rel=2e-3)
    # the sign of the step, and the output following fe_out through stages of gain 1
    assert np.sign(run.lin[first]) == (1 if level else -1)
    assert abs(run.lin[first]) == pytest.approx(
        2000.0 * 10e-6 * math.exp(-2 * math.pi * f_hp * 5 * UI), rel=1e-3)
    assert run.outd[last] == pytest.approx(run.lin[last], rel=1e-9)


def test_noise_rms_and_bandwidth(tmp_path):
    """1 uA rms at the input, no signal: the output rms is IRN_A times the chain's gain."""
    gains = {"LA1": 3.0, "LA2": 2.0, "LA3": 1.5, "LA4": 1.2, "BUF": 1.0}
    values = params(FE_FZ_HZ=3e9, FE_FP_HZ=1.2e9, FE_Q=0.7, IRN_A=1e-6,
                    **{f"{stage}_GAIN": gain for stage, gain in gains.items()},
                    **{f"{stage}_FP_HZ": 4e9 for stage in STAGES})
    run = model_run(tmp_path, values, [0] * 3000, 0.0, 0.0)
    gain = 2000.0 * 3 * 2 * 1.5 * 1.2
    assert run.gain_ohm == pytest.approx(gain, rel=1e-9)
    assert run.sigma_a == pytest.approx(1e-6 * math.sqrt(FS / 2 / run.enbw_hz), rel=1e-6)
    rms = np.sqrt(np.mean(run.outd[run.time > START] ** 2))
    assert rms == pytest.approx(1e-6 * gain, rel=0.05)
    assert rms != pytest.approx(1e-6 * gain * math.sqrt(2), rel=0.05)
    assert rms != pytest.approx(1e-6 * gain / math.sqrt(2), rel=0.05)
    # fe_out carries the same noise through the front end alone
    assert np.std(run.lin[run.time > START]) < rms / (3 * 2 * 1.5 * 1.2) * 1.5


def test_noise_bandwidth_of_a_single_pole(tmp_path):
    """The bilinear single pole at f1 (no prewarping) has |H|^2 = 1/(1 + tan^2(w/2)/c^2) with
    c = pi f1/fs, and the noise bandwidth fs c/(2(1 + c)). Prewarped, c would be tan(pi f1/fs),
    0.29 % more at 1 GHz: this model is the bilinear transform as it stands."""
    values = params(IRN_A=1e-6, **one_pole_front_end(1e9, 3e9))
    run = model_run(tmp_path, values, [0] * 4, 0.0, 0.0)
    c = math.pi * 1e9 / FS
    assert run.enbw_hz == pytest.approx(FS * c / (2 * (1 + c)), rel=1e-4)
    warped = math.tan(math.pi * 1e9 / FS)
    assert run.enbw_hz != pytest.approx(FS * warped / (2 * (1 + warped)), rel=1e-3)


def test_noise_off_and_seeded(tmp_path):
    values = params(IRN_A=1e-6)
    quiet = model_run(tmp_path / "quiet", values, [0] * 20, 0.0, 0.0, noise=False)
    assert quiet.sigma_a == 0.0
    assert np.all(quiet.outd == 0.0)
    first = model_run(tmp_path / "first", values, [0] * 20, 0.0, 0.0)
    second = model_run(tmp_path / "second", values, [0] * 20, 0.0, 0.0)
    other = model_run(tmp_path / "other", {**values, "SEED": 7}, [0] * 20, 0.0, 0.0)
    assert np.std(first.outd) > 0
    assert np.array_equal(first.outd, second.outd)
    assert not np.array_equal(first.outd, other.outd)


@pytest.mark.parametrize("index, stage", list(enumerate(STAGES)))
def test_limit_of_each_stage_both_signs(tmp_path, index, stage):
    """One stage of gain 50 with its own limit, the others linear: the output sits at +L for a
    large positive input and at -L for a large negative one."""
    limit = 0.2 + 0.05 * index
    values = params(**{f"{stage}_GAIN": 50.0, f"{stage}_LIM_V": limit})
    run = model_run(tmp_path, values, [1] * 10 + [0] * 10, -20e-6, 20e-6)
    ones = (run.time > START + 6 * UI) & (run.time < START + 9.5 * UI)
    zeros = run.time > START + 16 * UI
    assert run.outd[ones] == pytest.approx(limit, rel=1e-3)
    assert run.outd[zeros] == pytest.approx(-limit, rel=1e-3)
    assert run.lin[ones] == pytest.approx(2000.0 * 20e-6, rel=1e-3)


def test_enable(tmp_path):
    """EN low: both outputs at VCM + L/2. EN rising with current flowing: balanced at once."""
    values = params(BUF_VCM_V=1.2, BUF_LIM_V=0.5, HP_F_HZ=100e3, **one_pole_front_end(1e9, 3e9))
    svmodel.write_params(tmp_path / "rxafe_params.svh", values)
    executable = tmp_path / "en.vvp"
    subprocess.run(["iverilog", "-g2012", "-I", str(tmp_path), "-o", str(executable),
                    str(svmodel.MODEL / "rxafe.sv"), str(CASES / "rxafe_en_tb.sv")],
                   check=True, capture_output=True, text=True)
    result = subprocess.run(["vvp", "-n", str(executable)], check=True, capture_output=True,
                            text=True)
    rows = [[float(field) for field in line.split()[1:]]
            for line in result.stdout.splitlines() if line.startswith("at ")]
    assert len(rows) == 5
    (t_low, p_low, n_low, _), (_, p_on, n_on, fe_on), (_, p_later, n_later, _), \
        (_, p_step, n_step, _), (_, p_off, n_off, _) = rows
    assert t_low == pytest.approx(1e-9)
    assert p_low == pytest.approx(1.45) and n_low == pytest.approx(1.45)
    # balanced at the operating point of 10 uA, and staying there
    for p, n in ((p_on, n_on), (p_later, n_later)):
        assert p == pytest.approx(1.2, abs=1e-9) and n == pytest.approx(1.2, abs=1e-9)
    assert fe_on == pytest.approx(0.0, abs=1e-12)
    # a step of +2 uA after EN: OUTP rises, OUTN falls by half of 2 kohm * 2 uA each
    assert p_step - n_step == pytest.approx(2000.0 * 2e-6, rel=1e-2)
    assert p_step + n_step == pytest.approx(2.4, abs=1e-9)
    assert p_off == pytest.approx(1.45) and n_off == pytest.approx(1.45)


# Failing inputs


def unset_bench(folder, missing):
    """A bench that instantiates the model with every parameter but `missing`."""
    svmodel.write_params(folder / "rxafe_params.svh", params())
    passed = ",\n".join(f"        .{name}({name})" for name in svmodel.PARAMETERS
                        if name != missing)
    (folder / "unset_tb.sv").write_text(
        "`timescale 1ps/1fs\nmodule unset_tb;\n`include \"rxafe_params.svh\"\n"
        "    real inp = 0.0, inn = 0.0, outp, outn;\n    logic en = 1'b1;\n"
        f"    rxafe #(\n{passed}\n    ) dut (inp, inn, en, outp, outn);\n"
        "    initial #1000 $finish;\nendmodule\n")
    executable = folder / "unset.vvp"
    subprocess.run(["iverilog", "-g2012", "-I", str(folder), "-o", str(executable),
                    str(svmodel.MODEL / "rxafe.sv"), str(folder / "unset_tb.sv")],
                   check=True, capture_output=True, text=True)
    return subprocess.run(["vvp", "-n", str(executable)], capture_output=True, text=True)


@pytest.mark.parametrize("name", [name for name in svmodel.PARAMETERS if name != "UI_S"])
def test_unset_parameter_stops_the_model(tmp_path, name):
    result = unset_bench(tmp_path, name)
    assert result.returncode != 0
    assert "FATAL" in result.stdout
    assert f"parameter {name} = " in result.stdout
    assert "rxafe model: enbw_hz" not in result.stdout


def test_all_set_bench_runs(tmp_path):
    result = unset_bench(tmp_path, "none")
    assert result.returncode == 0, result.stdout + result.stderr
    assert "rxafe model: enbw_hz = " in result.stdout


@pytest.mark.parametrize("name, value", [("LA3_LIM_V", 0.0), ("FE_FZ_HZ", 0.0), ("FE_FR_HZ", 0.0),
                                         ("BUF_GAIN", -2.0), ("IRN_A", -1e-9)])
def test_parameter_out_of_range_fails_the_run(tmp_path, name, value):
    with pytest.raises(svmodel.ModelError, match=name):
        model_run(tmp_path, params(**{name: value}), [0, 1], 0.0, 1e-6)


def test_zero_on_the_right_half_plane_runs(tmp_path):
    run = model_run(tmp_path, params(FE_FZ_HZ=-3e9, FE_FP_HZ=1.5e9, FE_Q=0.6), [1] * 8,
                    0.0, 1e-6)
    assert run.outd[-1] == pytest.approx(2000.0 * 0.5e-6, rel=1e-3)


def bench_command(executable, folder, **plusargs):
    arguments = {"bits": folder / "case.bits", "out": folder / "case.out", "low": 0.0,
                 "high": 1e-6}
    arguments.update(plusargs)
    return ["vvp", "-n", str(executable)] + [f"+{key}={value}" for key, value in
                                            arguments.items() if value is not None]


@pytest.mark.parametrize("text", ["", "0\n2\n1\n", "0\n\n1\n", "01\n", "0\n1 \n", "x\n",
                                  "0\r\n1\r\n"])
def test_garbled_bits_file_fails(tmp_path, text):
    executable = svmodel.build(tmp_path, params())
    (tmp_path / "case.bits").write_text(text)
    result = subprocess.run(bench_command(executable, tmp_path), capture_output=True, text=True)
    assert result.returncode != 0
    assert "FATAL" in result.stdout + result.stderr


def test_bits_file_without_final_newline_is_read(tmp_path):
    executable = svmodel.build(tmp_path, params())
    (tmp_path / "case.bits").write_text("0\n1\n1")
    result = subprocess.run(bench_command(executable, tmp_path), capture_output=True, text=True)
    assert result.returncode == 0, result.stdout
    assert "bits = 3" in result.stdout


@pytest.mark.parametrize("missing", ["bits", "out", "low", "high"])
def test_missing_plusarg_fails(tmp_path, missing):
    executable = svmodel.build(tmp_path, params())
    (tmp_path / "case.bits").write_text("0\n1\n")
    result = subprocess.run(bench_command(executable, tmp_path, **{missing: None}),
                            capture_output=True, text=True)
    assert result.returncode != 0
    assert f"+{missing}=" in result.stdout + result.stderr


def test_bad_bits_refused_by_run(tmp_path):
    executable = svmodel.build(tmp_path, params())
    for bits in ([], [0, 2, 1]):
        with pytest.raises(svmodel.ModelError):
            svmodel.run(executable, bits, 0.0, 1e-6, tmp_path, "case")


def spoil_output(monkeypatch, spoil):
    """Let vvp run, then spoil the output file it wrote before `run` reads it."""
    real_run = subprocess.run

    def spoiled(command, **options):
        result = real_run(command, **options)
        if command[0] == "vvp":
            out = Path(next(arg[len("+out="):] for arg in command if arg.startswith("+out=")))
            out.write_bytes(spoil(out.read_bytes()))
        return result
    monkeypatch.setattr(svmodel.subprocess, "run", spoiled)


@pytest.mark.parametrize("spoil, message", [
    (lambda data: data[: len(data) // 2 + 7], "cut short"),
    (lambda data: b"".join(data.splitlines(keepends=True)[:-5]), "expected"),
    (lambda data: b"", "empty"),
    (lambda data: data.replace(b"\n", b"\n\n", 1), "expected"),
    (lambda data: data.replace(b" ", b" x", 1), "case.out"),
    (lambda data: b"nan" + data[data.index(b" "):], "not finite"),
    (lambda data: data.replace(b"\n", b" 1.0\n", 1), "case.out"),
])
def test_spoiled_output_fails_run(tmp_path, monkeypatch, spoil, message):
    executable = svmodel.build(tmp_path, params())
    spoil_output(monkeypatch, spoil)
    with pytest.raises(svmodel.ModelError, match=message):
        svmodel.run(executable, [0, 1, 1, 0], 0.0, 1e-6, tmp_path, "case")


def test_missing_output_fails_run(tmp_path, monkeypatch):
    executable = svmodel.build(tmp_path, params())
    real_run = subprocess.run

    def removing(command, **options):
        result = real_run(command, **options)
        Path(next(arg[len("+out="):] for arg in command if arg.startswith("+out="))).unlink()
        return result
    monkeypatch.setattr(svmodel.subprocess, "run", removing)
    with pytest.raises(svmodel.ModelError, match="no model output"):
        svmodel.run(executable, [0, 1], 0.0, 1e-6, tmp_path, "case")


def test_run_with_a_late_start_and_short_tail(tmp_path):
    run = model_run(tmp_path, params(), [0, 1, 1], 0.0, 1e-6, tail_ui=2, start=3e-9)
    assert run.time.size == round((3e-9 + 5 * UI) / TS) + 1
    assert run.time[1] - run.time[0] == pytest.approx(TS, rel=1e-9)
    assert run.seconds > 0
    # the mean current until bit 0's edge, a one at the end
    assert np.all(run.outd[run.time <= 3e-9 - EDGE / 2] == 0.0)
    assert run.outd[run.time > 3e-9][0] < 0
    assert run.outd[-1] == pytest.approx(2000.0 * 0.5e-6, rel=1e-3)


def test_write_params_refuses_bad_values(tmp_path):
    path = tmp_path / "rxafe_params.svh"
    with pytest.raises(svmodel.ModelError, match="FE_Q"):
        svmodel.write_params(path, params(FE_Q=float("nan")))
    with pytest.raises(svmodel.ModelError, match="HP_F_HZ"):
        svmodel.write_params(path, params(HP_F_HZ=float("inf")))
    incomplete = params()
    del incomplete["LA2_GAIN"]
    with pytest.raises(svmodel.ModelError, match="LA2_GAIN"):
        svmodel.write_params(path, incomplete)
    with pytest.raises(svmodel.ModelError, match="LA5_GAIN"):
        svmodel.write_params(path, params(LA5_GAIN=1.0))
    with pytest.raises(svmodel.ModelError, match="SEED"):
        svmodel.write_params(path, params(SEED=1.5))
    assert not path.exists()


def test_write_params_names_its_generator_and_source(tmp_path):
    path = tmp_path / "rxafe_params.svh"
    svmodel.write_params(path, {**params(), "SEED": 3}, source="model bench, tt")
    lines = path.read_text().splitlines()
    assert "Generated by rxmeas/svmodel.py" in lines[0]
    assert "model bench, tt" in lines[1]
    assert "localparam real FE_ZT_OHM = 2000.0;" in lines
    assert "localparam integer SEED = 3;" in lines
    assert sum(line.startswith("localparam real ") for line in lines) == len(svmodel.PARAMETERS)


def test_missing_tools_fail(tmp_path, monkeypatch):
    executable = svmodel.build(tmp_path, params())
    monkeypatch.setenv("PATH", str(tmp_path / "nowhere"))
    with pytest.raises(svmodel.ModelError, match="iverilog"):
        svmodel.build(tmp_path / "again", params())
    with pytest.raises(svmodel.ModelError, match="vvp"):
        svmodel.run(executable, [0, 1], 0.0, 1e-6, tmp_path, "case")


def test_compile_error_fails_build(tmp_path, monkeypatch):
    monkeypatch.setattr(svmodel, "MODEL", tmp_path / "nomodel")
    with pytest.raises(svmodel.ModelError, match="iverilog failed"):
        svmodel.build(tmp_path, params())
