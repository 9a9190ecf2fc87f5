import shutil
import subprocess

import pytest

from conftest import CASES
from rxmeas import post


def run_case(tmp_path, text):
    deck = tmp_path / "loop.sp"
    deck.write_text(text)
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not installed")
    subprocess.run(["ngspice", "-b", str(deck)], cwd=tmp_path, check=True, capture_output=True)
    return post.loop_figures(tmp_path)


def test_probe_pair_reads_the_loaded_loop(tmp_path):
    # 500 through a 1k driver into a 4k load: T(0) = 400, crossover 80 kHz, 90 degrees
    figures = run_case(tmp_path, (CASES / "loop_known.sp").read_text())
    assert figures["t0_db"] == pytest.approx(52.04, abs=0.05)
    assert figures["fc_khz"] == pytest.approx(80, rel=0.02)
    assert figures["pm_deg"] == pytest.approx(90.1, abs=0.5)


def test_probe_pair_sees_a_reversed_loop(tmp_path):
    text = (CASES / "loop_known.sp").read_text()
    text = text.replace("fo 0 -250", "fo 0 +X").replace("fo 0 250", "fo 0 -250").replace("+X", "250")
    figures = run_case(tmp_path, text)
    assert figures["pm_deg"] == -180
    assert figures["t0_db"] == pytest.approx(-52.04, abs=0.05)


def test_missing_run_fails(tmp_path):
    with pytest.raises(Exception):
        post.loop_figures(tmp_path)
