import re

import numpy as np
import pytest

from horlux import model_records, prbs
from horlux.records import RecordError

BIT = model_records.BIT


def nrz(bits, amplitude, jitter, latency=0.3e-9, rise=10e-12, step=2e-12):
    """A record whose level changes over rise after each bit starts, late by latency and by +-jitter in turn."""
    time = np.arange(0, (len(bits) + 3) * BIT, step)
    voltage = np.full(time.shape, -amplitude if bits[0] == 0 else amplitude)
    for k in range(1, len(bits)):
        if bits[k] != bits[k - 1]:
            moment = k * BIT + latency + (jitter if k % 2 else -jitter)
            change = 2 * amplitude * (1 if bits[k] else -1)
            voltage += change * np.clip((time - moment) / rise, 0, 1)
    return time, voltage


@pytest.mark.parametrize("jitter", [30e-12, 120e-12])
def test_eye_height_and_width_known(jitter):
    bits = prbs.sequence(7)
    time, voltage = nrz(bits, 0.05, jitter)
    centre = 0.3e-9 + BIT / 2
    delays, lowest_one, highest_zero = model_records.eye_shape(time, voltage, bits, 0.0, 8, centre, steps=500)
    height, width = model_records.eye_figures(delays, lowest_one, highest_zero)
    assert height == pytest.approx(0.1, rel=1e-3)
    assert width == pytest.approx(BIT - 2 * jitter, abs=3 * BIT / 500)


def test_closed_eye_fails():
    delays = np.linspace(0, BIT, 8, endpoint=False)
    with pytest.raises(RecordError, match="closed"):
        model_records.eye_figures(delays, np.full(8, -0.01), np.full(8, 0.01))


def test_card_missing_or_foreign_fails(tmp_path):
    with pytest.raises(RecordError, match="missing"):
        model_records.checked_card(tmp_path / "horlux_model.spice")
    (tmp_path / "horlux_model.spice").write_text(".model other resistor r=1\n")
    with pytest.raises(RecordError, match="0 cards horlux_fit"):
        model_records.checked_card(tmp_path / "horlux_model.spice")
    (tmp_path / "horlux_model.spice").write_text(".model horlux_fit horlux\n+ z_high=3162\n+ z_lwo=356\n")
    with pytest.raises(RecordError, match="no parameter z_lwo"):
        model_records.checked_card(tmp_path / "horlux_model.spice")


def test_transistor_points_read_and_garbled(tmp_path):
    path = tmp_path / "compression.csv"
    path.write_text("range,amplitude_ua,fundamental_mv,thd_dbc\nhigh,60,190,-47.6\nlow,400,124,-40.8\n")
    points = model_records.read_transistor_points(path)
    assert points["high"] == [(pytest.approx(60e-6), -47.6)] and points["low"] == [(pytest.approx(400e-6), -40.8)]
    path.write_text("range,amplitude_ua,fundamental_mv,thd_dbc\nhigh,60,190\n")
    with pytest.raises(RecordError, match="garbled"):
        model_records.read_transistor_points(path)


def test_prbs_source_plays_every_point():
    bits = prbs.sequence(7)
    source = model_records.prbs_source(bits, 2e-9)
    points = re.findall(r"(\d+)p ", source)
    assert all(len(line) < 1000 for line in source.splitlines())
    assert len(points) == len(prbs.pwl(bits, BIT, 50e-12, "a", "b", [2e-9], "0").split()) // 2
