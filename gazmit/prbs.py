"""Reference chip sequence of the x^15 + x^14 + 1 LFSR."""
import numpy as np

STAGES = 15
TAPS = (14, 15)
SEED = (1, 1, 1, 0, 1, 0, 0, 1, 1, 0, 0, 1, 0, 0, 1)  # stages 1 to 15
ALL_ONES = (1,) * STAGES
PERIOD = 2 ** STAGES - 1


def shift(state):
    """One clock: stage 1 takes stage 14 XOR stage 15, stage k takes stage k-1."""
    feedback = state[TAPS[0] - 1] ^ state[TAPS[1] - 1]
    return (feedback,) + tuple(state[:-1])


def advance(state, clocks):
    for _ in range(clocks):
        state = shift(state)
    return state


def chips(count, seed=SEED):
    """Chip k (from 1) is stage 15 during the k-th chip period, so chip 1 is stage 15 of the seed."""
    state = tuple(seed)
    out = []
    for _ in range(count):
        out.append(state[-1])
        state = shift(state)
    return np.array(out, dtype=int)


def transitions(sequence):
    sequence = np.asarray(sequence)
    return int(np.count_nonzero(sequence[1:] != sequence[:-1]))


def longest_run(sequence):
    longest = run = 1
    for previous, current in zip(sequence[:-1], sequence[1:]):
        run = run + 1 if current == previous else 1
        longest = max(longest, run)
    return longest
