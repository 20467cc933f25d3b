#------------------------------------------------------------
# test_det_edges.py   DET's fall after the stop crossing
#------------------------------------------------------------
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "scripts"))
import det_edges  # noqa: E402


def test_a_known_burst_gives_its_delay():
    time = np.linspace(0, 10e-6, 1001)
    vout = -1.60 - 0.02 * time / 1e-6
    det = np.where(time < 4.5e-6, 1.8, 0.0)
    wave = {"time": time, "v(vout)": vout, "v(xdut.det)": det}
    found = det_edges.delays(wave, 1.8, 0.9)
    assert len(found) == 1
    fall, delay = found[0]
    assert fall == pytest.approx(4.495e-6, abs=1e-8)
    assert delay == pytest.approx(4.495e-6 - 1.0e-6, abs=2e-8)


def test_no_crossing_gives_nothing():
    time = np.linspace(0, 10e-6, 101)
    wave = {"time": time, "v(vout)": np.full(101, -1.5), "v(xdut.det)": np.full(101, 1.8)}
    assert det_edges.delays(wave, 1.8, 0.9) == []
