import numpy as np

STAGES = 7
TAPS = (1, 3, 4, 6)                                     # stages that reach the flash input
DESIGN_V = tuple(-share * 0.04 for share in (1 / 3, 1 / 3, 1 / 6, 1 / 6))   # a high tap lowers QP - QN


def shift(state):
    """One falling clock edge: q(i+1) <- q(i), q1 <- q6 xor q7 xor (q1..q6 all zero)."""
    q = state
    return (q[5] ^ q[6] ^ int(not any(q[:6])), *q[:6])


def states(clocks, start=(0,) * STAGES):
    """Register states q1..q7 during the half period before each of clocks rising edges, the first being start."""
    state = tuple(int(bit) for bit in start)
    if len(state) != STAGES or not set(state) <= {0, 1}:
        raise ValueError(f"a register state is {STAGES} bits of 0 or 1, not {start!r}")
    rows = []
    for _ in range(clocks):
        rows.append(state)
        state = shift(state)
    return np.array(rows, dtype=int).reshape(clocks, STAGES)


def signs(clocks, start=(0,) * STAGES):
    """s_i = 2 q_i - 1 of the taps q1, q3, q4, q6 before each rising edge."""
    return 2 * states(clocks, start)[:, [tap - 1 for tap in TAPS]] - 1


def levels(weights_v, clocks, start=(0,) * STAGES):
    """Dither at the flash input at each decision: sum_i w_i s_i[n]."""
    return signs(clocks, start) @ np.asarray(weights_v, dtype=float)
