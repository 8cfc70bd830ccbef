import numpy as np


def residue_difference(transistor, model):
    """rms and largest absolute difference of two residue records, in mV."""
    transistor = np.asarray(transistor, dtype=float)
    model = np.asarray(model, dtype=float)
    if transistor.ndim != 1 or transistor.size == 0 or model.shape != transistor.shape:
        raise ValueError(f"{transistor.size} transistor residues against {model.size} model residues")
    if not (np.all(np.isfinite(transistor)) and np.all(np.isfinite(model))):
        raise ValueError("a residue holds NaN or infinity")
    difference = transistor - model
    return {
        "residue_rms_mv": 1e3 * float(np.sqrt(np.mean(difference ** 2))),
        "residue_max_mv": 1e3 * float(np.max(np.abs(difference))),
    }
