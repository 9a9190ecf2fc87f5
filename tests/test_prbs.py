from rxmeas import prbs


def test_prbs7_period_and_balance():
    bits = prbs.prbs(7, 254)
    assert bits[:127] == bits[127:]
    assert sum(bits[:127]) == 64
    assert all(bits[k:k + 127] != bits[:127] for k in range(1, 127, 9))


def test_prbs7_runs():
    bits = prbs.prbs(7, 127)
    doubled = bits + bits
    longest = {0: 0, 1: 0}
    length = 0
    for a, b in zip(doubled, doubled[1:]):
        length = length + 1 if a == b else 0
        longest[b] = max(longest[b], length + 1)
    assert longest == {0: 6, 1: 7}


def test_preamble_is_the_tail():
    bits = prbs.prbs7_with_preamble(16)
    assert len(bits) == 143
    assert bits[:16] == bits[-16:]
