"""Loop model parameters of a made-up ring and DAC with exact power laws, for the model's tests.

f = F_TOP * (I / I_TOP)^KAPPA at 27 degC, a diode-like ring voltage, and DAC
currents that rise by DAC_TC per kelvin while the ring at fixed current slows
by RING_TC per kelvin. None of these figures comes from a simulation.
"""

import numpy as np

F_TOP = 600e6
I_TOP = 2.2e-3
KAPPA = 0.8
V_THRESHOLD = 0.4
BETA = 13.75e-3
DAC_TC = 0.003
RING_TC = -0.0005
I_LSB = 0.2e-6
I_BASE = 1536 * I_LSB
I_BAND = 768 * I_LSB
ALPHA = [0.15 + 0.05 * k for k in range(8)]
TEMPS = (-40.0, 27.0, 125.0)


def ring_curve(temp, kappa=KAPPA):
    i = np.geomspace(0.3e-3, 4e-3, 25)
    f = F_TOP * (i / I_TOP) ** kappa * (1 + RING_TC * (temp - 27))
    v = V_THRESHOLD + np.sqrt(i / BETA)
    return {"temp": temp, "i": list(i), "v": list(v), "f": list(f)}


def dac_curve(temp, gout=0.2e-3):
    scale = 1 + DAC_TC * (temp - 27)
    return {"temp": temp, "i_base": I_BASE * scale, "i_band": I_BAND * scale,
            "i_lsb": I_LSB * scale, "gout": gout, "v_at": 0.8}


def params(kappa=KAPPA, gout=0.2e-3, offset=5e-12, metastable=1e-12, alpha=None):
    return {
        "corner": "synthetic", "process": "tt", "vdd": 1.2, "temp": 27.0,
        "ring": {"curves": [ring_curve(t, kappa) for t in TEMPS]},
        "dac": {"curves": [dac_curve(t, gout) for t in TEMPS]},
        "prop": {"alpha": list(ALPHA if alpha is None else alpha)},
        "detector": {"offset": offset, "overlap": 100e-12, "metastable": metastable},
    }
