import math

import numpy as np

CHECKPOINT_SAMPLES = 1 << 16
FINAL_SAMPLES = 1 << 22
SETTLED_DB = 1.0                # band about the SNDR at the final checkpoint
FLOOR_DB = 57.0


def _whole_count(value):
    return isinstance(value, (int, np.integer)) and not isinstance(value, bool) and value > 0


def checkpoints(final=FINAL_SAMPLES, step=CHECKPOINT_SAMPLES):
    if not (_whole_count(final) and _whole_count(step)) or final % step:
        raise ValueError(f"{final!r} samples is not a whole number of {step!r}-sample checkpoints")
    return list(range(step, final + 1, step))


def _record(samples, sndr_db, final):
    samples = list(samples)
    try:
        sndr_db = [float(value) for value in sndr_db]
    except (TypeError, ValueError) as error:
        raise ValueError(f"SNDR values are not all numbers: {error}") from None
    if not samples or len(samples) != len(sndr_db):
        raise ValueError(f"{len(samples)} checkpoints against {len(sndr_db)} SNDR values")
    if not all(_whole_count(count) for count in samples):
        raise ValueError("checkpoint sample counts must be positive integers")
    if any(later <= earlier for earlier, later in zip(samples, samples[1:])):
        raise ValueError("checkpoint sample counts must increase")
    if samples[-1] != final:
        raise ValueError(f"last checkpoint is at {samples[-1]} samples, not {final}")
    samples = [int(count) for count in samples]
    if not all(math.isfinite(value) for value in sndr_db):
        raise ValueError("SNDR holds NaN or infinity")
    return samples, sndr_db


def converged_at(samples, sndr_db, final=FINAL_SAMPLES, settled_db=SETTLED_DB, floor_db=FLOOR_DB):
    """First checkpoint from which SNDR stays within settled_db of its final value and at or
    above floor_db, or None.

    The floor applies as well as the band because a calibration stuck at its start has a flat SNDR.
    """
    samples, sndr_db = _record(samples, sndr_db, final)
    target = sndr_db[-1]
    first = None
    for index in reversed(range(len(samples))):
        value = sndr_db[index]
        if abs(value - target) > settled_db or value < floor_db:
            break
        first = samples[index]
    return first


# WORST OF THE STARTS

def _starts(by_start):
    if not isinstance(by_start, dict) or not by_start:
        raise ValueError("give a non-empty mapping from each start to its figure")
    return list(by_start.items())


def worst_sndr(by_start):
    """Start with the lowest SNDR, and that SNDR."""
    items = _starts(by_start)
    for start, value in items:
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
            raise ValueError(f"SNDR {value!r} of start {start!r} is not a finite number")
    start, value = min(items, key=lambda item: item[1])
    return start, float(value)


def worst_convergence(by_start):
    """Start that converged last, and its sample count. A start that never converged is worst."""
    items = _starts(by_start)
    for start, value in items:
        if value is not None and not _whole_count(value):
            raise ValueError(f"convergence {value!r} of start {start!r} is neither a count nor None")
    for start, value in items:
        if value is None:
            return start, None
    start, value = max(items, key=lambda item: item[1])
    return start, int(value)
