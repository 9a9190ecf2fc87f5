import numpy as np
import pytest

from rxmeas import startup

TIME = np.linspace(0, 10e-6, 10001)
EN = 2e-6
END = 9e-6


def settling(final, tau, delay=0.0):
    t = np.clip(TIME - EN - delay, 0, None)
    return np.where(TIME < EN + delay, 0.0, final * (1 - np.exp(-t / tau)))


def test_settle_time_known_answer():
    # 2 % of the final value is reached after tau * ln(50)
    delay, final = startup.settle_time(TIME, settling(1.0, 0.1e-6), EN, END, 0.02)
    assert final == pytest.approx(1.0, rel=1e-6)
    assert delay == pytest.approx(0.1e-6 * np.log(50), abs=2e-9)


@pytest.mark.parametrize("late_first", [True, False])
def test_worst_of_several_in_both_orders(late_first):
    fast = settling(2.0, 0.05e-6)
    slow = settling(1.0, 0.2e-6)
    watched = {"slow": slow, "fast": fast} if late_first else {"fast": fast, "slow": slow}
    op = {"fast": 2.0, "slow": 1.0}
    value, wrong = startup.bias_figure(TIME, watched, op, EN, END)
    assert wrong == []
    assert value == pytest.approx(0.2 * np.log(50), abs=0.005)


@pytest.mark.parametrize("dead_first", [True, False])
def test_a_half_in_the_wrong_state_fails(dead_first):
    # one TIA half settles quickly, but to 60 % of its operating-point current
    good = settling(1.0, 0.05e-6)
    wrong_state = settling(0.6, 0.05e-6)
    items = [("m4n", wrong_state), ("m4p", good)]
    watched = dict(items if dead_first else items[::-1])
    value, wrong = startup.bias_figure(TIME, watched, {"m4p": 1.0, "m4n": 1.0}, EN, END)
    assert value == startup.FAIL_US
    assert wrong == ["m4n"]


def test_a_half_that_stays_off_fails():
    watched = {"m7p": settling(1.0, 0.05e-6), "m7n": np.full(TIME.size, 1e-9)}
    value, wrong = startup.bias_figure(TIME, watched, {"m7p": 1.0, "m7n": 1.0}, EN, END)
    assert value == startup.FAIL_US and wrong == ["m7n"]


def test_missing_operating_point_fails():
    with pytest.raises(startup.StartupError):
        startup.bias_figure(TIME, {"a": settling(1.0, 1e-7)}, {}, EN, END)


def test_ready_time():
    offset = 0.05 * np.exp(-np.clip(TIME - EN, 0, None) / 1e-6)
    assert startup.ready_time(TIME, offset, EN, END, 0.01) == pytest.approx(np.log(5), abs=0.01)
    assert startup.ready_time(TIME, offset + 0.02, EN, END, 0.01) == startup.FAIL_US


def test_mean_over():
    assert startup.mean_over(TIME, 3e-6 + 0 * TIME, 9.5e-6, 10e-6) == pytest.approx(3e-6)


def test_values_file(tmp_path):
    path = tmp_path / "op.txt"
    path.write_text("v(a) = 1.000000e+00\nv(b) = 5.000000e-01\n")
    assert startup.read_values(path) == {"v(a)": 1.0, "v(b)": 0.5}
    path.write_text("v(a) = 1.0\nwhat\n")
    with pytest.raises(startup.StartupError):
        startup.read_values(path)
    with pytest.raises(startup.StartupError):
        startup.read_values(tmp_path / "none.txt")


def test_falls_below_half_counts_falling_edges_after_the_supply_is_up():
    supply = np.full(TIME.size, 1.8)
    high = np.full(TIME.size, 1.8)
    assert startup.falls_below_half(TIME, high, supply, 1e-6) == 0
    # a dip to 0.8 V at 3 us and one to 1.0 V at 5 us: only the first crosses 0.9 V
    dipped = high.copy()
    dipped[(TIME > 3e-6) & (TIME < 3.2e-6)] = 0.8
    dipped[(TIME > 5e-6) & (TIME < 5.2e-6)] = 1.0
    assert startup.falls_below_half(TIME, dipped, supply, 1e-6) == 1
    # half of each sample's own supply: 1.0 V is low against 2.1 V
    assert startup.falls_below_half(TIME, dipped, np.full(TIME.size, 2.1), 1e-6) == 2
    # low during the supply ramp is not counted, low once it is up counts once
    ramp = np.where(TIME < 1e-6, 0.0, 1.8)
    assert startup.falls_below_half(TIME, ramp, supply, 1e-6) == 0
    late = np.where(TIME < 1.5e-6, 0.0, 1.8)
    assert startup.falls_below_half(TIME, late, supply, 1e-6) == 1
    with pytest.raises(startup.StartupError):
        startup.falls_below_half(TIME, high, supply, 20e-6)
