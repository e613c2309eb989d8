"""Strix behavioural model

The second-order CIFB loop in the leaky-integrator form of the anti-windup
paper (section 2), with states in units of the full-scale step per cycle.
"""

import numpy as np


def modulate(u, k1=1.0, k2=1.0, k3=1.5, state=(0.0, 0.0), gain=np.inf,
             limit1=np.inf, limit2=np.inf):
    """Bitstream (0/1) for inputs u in full-scale units, one per cycle.

    gain is the first OTA's DC gain A0; limit1 and limit2 clip the states.
    """
    alpha = gain / (1.0 + gain) if np.isfinite(gain) else 1.0
    leak = 1.0 / (1.0 + gain) if np.isfinite(gain) else 0.0
    x1, x2 = state
    bits = np.empty(len(u), dtype=np.int8)
    for n, value in enumerate(u):
        # decide on the second state, then integrate over the period
        bit = 1 if x2 > 0 else 0
        feedback = 2 * bit - 1
        bits[n] = bit

        # the first state ramps through the period, so the second sees its mean
        step = alpha * k1 * (value - feedback)
        x2 = x2 + k2 * (x1 + step / 2) - k3 * feedback
        x1 = (1 - leak) * x1 + step
        x1 = min(max(x1, -limit1), limit1)
        x2 = min(max(x2, -limit2), limit2)
    return bits
