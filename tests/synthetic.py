"""Synthetic VBE and dVBE of a substrate PNP at known temperatures."""

import numpy as np

BOLTZMANN_OVER_Q = 8.617333e-5


def emitter_voltages(temps_c, vbe_shift=0.0, ratio=5.0, eta=4.0, vg0=1.17, vbe_25=0.64):
    """VBE from the usual bandgap model with curvature, and dVBE = kT/q ln(ratio)."""
    kelvin = np.asarray(temps_c, float) + 273.15
    reference = 298.15
    thermal = BOLTZMANN_OVER_Q * kelvin
    vbe = vg0 - (vg0 - vbe_25) * kelvin / reference - (eta - 1) * thermal * np.log(kelvin / reference)
    return vbe + vbe_shift, thermal * np.log(ratio)
