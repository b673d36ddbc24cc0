"""Loop model parameters for the logic bench: a made-up ring and a DAC with the real DAC's proportions.

The DAC has a base of 1536 LSB and 768 LSB a band, as 192 and 96 cells against
one eighth of a cell, so the controller's current count matches it. The ring is a
power law, f = F_TOP * (I / I_TOP)^KAPPA, whose speed at fixed current falls by
RING_TC per kelvin while the DAC's currents rise by DAC_TC per kelvin. None of these
figures comes from a simulation.
"""

import numpy as np

F_TOP = 600e6
I_TOP = 2.2e-3
KAPPA = 0.8
V_THRESHOLD = 0.4
BETA = 13.75e-3
DAC_TC = 0.0025
RING_TC = -0.001
I_LSB = 0.205e-6
BASE = 1536
BAND = 768
ALPHA = [0.15 + 0.05 * k for k in range(8)]
TEMPS = (-40.0, 27.0, 125.0)


def ring_curve(temp, scale=1.0):
    i = np.geomspace(0.25e-3, 4.5e-3, 25)
    f = scale * F_TOP * (i / I_TOP) ** KAPPA * (1 + RING_TC * (temp - 27))
    v = V_THRESHOLD + np.sqrt(i / BETA)
    return {"temp": temp, "i": [float(x) for x in i], "v": [float(x) for x in v],
            "f": [float(x) for x in f]}


def dac_curve(temp, band_step=BAND, gout=0.2e-3):
    scale = 1 + DAC_TC * (temp - 27)
    return {"temp": temp, "i_base": BASE * I_LSB * scale, "i_band": band_step * I_LSB * scale,
            "i_lsb": I_LSB * scale, "gout": gout, "v_at": 0.8}


def params(ring_scale=1.0, band_step=BAND):
    """ring_scale slows every ring curve; band_step sets the DAC's band unit in LSB."""
    return {
        "corner": "logic", "process": "tt", "vdd": 1.2, "temp": 27.0,
        "ring": {"curves": [ring_curve(t, ring_scale) for t in TEMPS]},
        "dac": {"curves": [dac_curve(t, band_step) for t in TEMPS]},
        "prop": {"alpha": list(ALPHA)},
        "detector": {"offset": 5e-12, "overlap": 100e-12, "metastable": 1e-12},
    }
