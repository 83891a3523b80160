import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from gazmit import prbs  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases"


def write_wrdata(path, time, vectors):
    """Writes a record in the layout of ngspice's wrdata with wr_singlescale and wr_vecnames."""
    names = list(vectors)
    with open(path, "w") as handle:
        handle.write(" ".join(["time"] + names) + "\n")
        for row in zip(time, *[vectors[name] for name in names]):
            handle.write(" ".join(f"{value:.9e}" for value in row) + "\n")
    return path


class Burst:
    """A synthetic burst: 4 GHz VCO, 1 GHz chip clock from a release time, BPSK at RFOUT."""

    def __init__(self, chips=None, enable=2e-9, release=12e-9, ramp_end=None, amplitude=0.3, phase=1.1,
                 delay=120e-12, data_delay=None, stop=125e-9, step=5e-12, vdd=1.2, supply=0.015,
                 carrier=4e9):
        self.enable = enable
        self.release = release
        self.time = np.arange(0, stop, step)
        t = self.time
        omega = 2 * np.pi * carrier
        count = int((stop - release) / 1e-9) + 2
        self.chips = prbs.chips(count) if chips is None else np.asarray(chips)
        data_delay = delay if data_delay is None else data_delay
        data_index = np.clip(np.floor((t - release - data_delay) / 1e-9).astype(int), 0, len(self.chips) - 1)
        self.data = vdd * self.chips[data_index]
        index = np.clip(np.floor((t - release - delay) / 1e-9).astype(int), 0, len(self.chips) - 1)
        sign = 2.0 * self.chips[index] - 1.0
        envelope = np.where(t < release, 0.0, amplitude)
        if ramp_end is not None:
            envelope = envelope * np.clip((t - release) / (ramp_end - release), 0.0, 1.0)
        self.rfout = envelope * sign * np.cos(omega * t + phase)
        tank = np.where(t < enable + 1e-9, 0.0, 0.4 * np.cos(omega * t))
        self.tankp = 0.6 + tank
        self.tankn = 0.6 - tank
        clock_phase = np.mod(t - release, 1e-9)
        self.ck = np.where(t < release, vdd, np.where(clock_phase < 0.5e-9, vdd, 0.0))
        self.en = np.where(t < enable, 0.0, vdd)
        self.isup = np.full_like(t, supply)
        self.vsup = np.full_like(t, vdd)
        self.keyon = vdd * np.clip((t - release) / 50e-12, 0.0, 1.0)
        self.dp = np.full_like(t, 0.6)

    def vectors(self):
        return {
            "v(en)": self.en, "v(rfout)": self.rfout, "v(tankp)": self.tankp, "v(tankn)": self.tankn,
            "v(ck)": self.ck, "v(d)": self.data, "isup": self.isup, "v(vsup)": self.vsup,
            "v(keyon)": self.keyon, "v(dp)": self.dp}

    def write(self, path):
        return write_wrdata(path, self.time, self.vectors())


@pytest.fixture
def burst_factory():
    return Burst
