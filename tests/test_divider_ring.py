"""The Johnson ring of rz_divider at bit level, with and without its correction terms."""

import itertools

import pytest

TAPS = (1, 2, 4, 10)   # rate 00, 01, 10, 11
STATES = list(itertools.product((0, 1), repeat=10))
RESET = (0,) * 10


def step(ring, tap, corrected=True):
    # Johnson terms: even stages read inverted, reset is all zeros
    following = [1 - ring[tap - 1], *ring[:9]]
    if corrected:
        if not ring[1] and ring[2] and not ring[3]:
            following[3] = 0
        if ring[0] and not ring[3] and ring[4]:
            following[4] = 1
    return tuple(following)


def pulse(ring):
    return ring[0] == 1 and ring[1] == 0


def in_cycle(ring, tap):
    loop = ring[:tap]
    return sum(a != b for a, b in zip(loop, loop[1:])) <= 1


def periods_to_cycle(ring, tap, corrected=True, horizon=200):
    trace = []
    for _ in range(horizon):
        trace.append(in_cycle(ring, tap))
        ring = step(ring, tap, corrected)
    assert all(trace[-2 * tap:]), "never reaches the cycle"
    return max((index + 1 for index, valid in enumerate(trace) if not valid), default=0)


def pulses(ring, taps, periods, corrected=True):
    found = []
    for period in range(periods):
        ring = step(ring, taps(period), corrected)
        if pulse(ring):
            found.append(period + 1)
    return found


@pytest.mark.parametrize("tap", TAPS)
def test_reset_sequence_is_that_of_the_plain_ring(tap):
    assert pulses(RESET, lambda _: tap, 60) == pulses(RESET, lambda _: tap, 60, corrected=False)
    assert pulses(RESET, lambda _: tap, 60)[:3] == [1, 1 + 2 * tap, 1 + 4 * tap]


@pytest.mark.parametrize("tap", TAPS)
def test_every_state_reaches_the_cycle(tap):
    assert max(periods_to_cycle(ring, tap) for ring in STATES) <= 21


@pytest.mark.parametrize("old, new", [(a, b) for a in TAPS for b in TAPS if a != b])
def test_change_while_running_settles(old, new):
    worst = 0
    for steps in range(2 * old + 10):
        ring = RESET
        for _ in range(steps):
            ring = step(ring, old)
        worst = max(worst, periods_to_cycle(ring, new))
    assert worst <= 16


def test_plain_ring_locks_from_8_to_20():
    found = pulses(RESET, lambda period: 4 if period < 6 else 10, 80, corrected=False)
    later = [time for time in found if time > 40]
    assert [b - a for a, b in zip(later, later[1:])][:3] in ([6, 6, 8], [6, 8, 6], [8, 6, 6])
    assert pulses(RESET, lambda period: 4 if period < 6 else 10, 80) == [1, 7, 21, 41, 61]
