import numpy as np
import pytest


@pytest.fixture
def stopped_ring():
    """Waveforms of a ring that holds still at 0.45 V on vring after the release of hold."""
    t = np.linspace(0, 400e-9, 4001)
    data = {"time": t, "v(vring)": np.full_like(t, 0.45), "v(clk_vco)": np.zeros_like(t),
            "i(vsense)": np.full_like(t, 4e-4)}
    for k in range(6):
        data["v(ph%d)" % k] = np.full_like(t, 0.2)
    return data


@pytest.fixture
def signoff_env(tmp_path, monkeypatch):
    """The environment that signoff gives a command bench, at the typical corner."""
    header = tmp_path / "header.spice"
    header.write_text(".param vdd=1.2\n")
    (tmp_path / "cells.spice").write_text("")
    for key, value in {"SIGNOFF_CORNER": "tt_1v20_27c", "SIGNOFF_VDD": "1.2", "SIGNOFF_TEMP": "27",
                       "SIGNOFF_HEADER": str(header), "SIGNOFF_NETLIST": str(tmp_path / "cells.spice"),
                       "SIGNOFF_DIR": str(tmp_path / "run")}.items():
        monkeypatch.setenv(key, value)
    return tmp_path
