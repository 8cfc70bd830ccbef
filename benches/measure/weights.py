from dataclasses import dataclass

import numpy as np

from .stage import _vector

CODES = 8
NEWTON_STEPS = 50
NEWTON_TOLERANCE_V = 1e-12
CONDITION_LIMIT = 1e8


@dataclass(frozen=True)
class Weights:
    beta: float                     # top-plate step over the stage input
    levels_v: tuple                 # DAC level for n = 0 to 7, referred to the input
    dither_v: float                 # dith = 1 adds this to the DAC level, dith = 0 subtracts it
    fit_rms_v: float                # rms misfit of the amplifier input


def amplifier_input(residue, a1, a2, a3):
    """Differential amplifier input that gives each residue through a1 x + a2 x^2 + a3 x^3.

    Newton steps from residue / a1. The slope must keep the sign of a1 between zero and every
    root, otherwise the cubic folds over and the root found is not the amplifier's.
    """
    residue = _vector("residue", residue)
    if not all(np.isfinite(value) for value in (a1, a2, a3)) or a1 == 0:
        raise ValueError(f"cubic {a1}, {a2}, {a3} cannot be inverted")

    def slope(x):
        return a1 + 2 * a2 * x + 3 * a3 * x * x

    x = residue / a1
    for _ in range(NEWTON_STEPS):
        miss = a1 * x + a2 * x * x + a3 * x ** 3 - residue
        x = x - miss / slope(x)
        if np.all(np.abs(miss) < NEWTON_TOLERANCE_V):
            break
    else:
        raise ValueError(f"cubic inversion left a miss of {np.max(np.abs(miss)):.3g} V")

    for end in np.linspace(0.0, 1.0, 33):
        if np.any(np.sign(slope(end * x)) != np.sign(a1)):
            raise ValueError("the cubic folds over within the residue range")
    return x


def fit(vin, n, bits, x):
    """beta, DAC levels and dither from x = -beta vin + p_n + s q, s = +1 for dith 1 and -1 for dith 0.

    Linear least squares in beta, p_0 to p_7 and q. The levels and the dither come back
    divided by beta, so they are in volts at the stage input like the DAC levels of the plan.
    """
    vin = _vector("input", vin)
    x = _vector("amplifier input", x)
    n = _vector("code", n)
    bits = _vector("dither bits", bits)
    if not (vin.size == x.size == n.size == bits.size):
        raise ValueError(f"{vin.size} inputs, {n.size} codes, {bits.size} bits and {x.size} amplifier inputs")
    if np.any(n != np.round(n)) or n.min() < 0 or n.max() > CODES - 1:
        raise ValueError(f"codes must be integers 0 to {CODES - 1}")
    if not np.all((bits == 0) | (bits == 1)):
        raise ValueError("dither bits must be 0 or 1")
    missing = sorted(set(range(CODES)) - set(n.astype(int).tolist()))
    if missing:
        raise ValueError(f"codes {missing} never seen")

    # DESIGN MATRIX
    columns = [-vin]
    columns += [(n == code).astype(float) for code in range(CODES)]
    columns.append(np.where(bits == 1, 1.0, -1.0))
    matrix = np.column_stack(columns)
    if matrix.shape[0] < matrix.shape[1]:
        raise ValueError(f"{matrix.shape[0]} samples for {matrix.shape[1]} unknowns")
    condition = np.linalg.cond(matrix)
    if not condition < CONDITION_LIMIT:
        raise ValueError(f"singular sample set (condition number {condition:.3g})")

    solution, *_ = np.linalg.lstsq(matrix, x, rcond=None)
    beta = float(solution[0])
    if not beta > 0:
        raise ValueError(f"beta {beta:.4g} is not positive")
    misfit = x - matrix @ solution
    return Weights(beta=beta,
                   levels_v=tuple(float(p) / beta for p in solution[1:1 + CODES]),
                   dither_v=float(solution[-1]) / beta,
                   fit_rms_v=float(np.sqrt(np.mean(misfit ** 2))))
