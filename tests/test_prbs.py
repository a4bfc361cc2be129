import re
import subprocess
import sys
from pathlib import Path

import pytest

from horlux import prbs

ROOT = Path(__file__).resolve().parent.parent


def test_prbs7_has_its_period_and_balance():
    bits = prbs.prbs7(254)
    assert bits[:127] == bits[127:]
    assert sum(bits[:127]) == 64
    assert len({tuple(bits[k:k + 7]) for k in range(127)}) == 127


def test_pwl_plays_each_bit_once_and_returns():
    text = prbs.pwl([1, 0, 1], 1e-9, 50e-12, "low", "high", [2e-9], "mid")
    times = [int(time) for time in re.findall(r"(\d+)p", text)]
    assert times == sorted(times)
    assert text == "0p mid 1950p mid 2000p high 2950p high 3000p low 3950p low 4000p high 4950p high 5000p mid"


def test_each_burst_plays_between_its_own_levels():
    text = prbs.pwl([1, 0], 1e-9, 50e-12, ["low1", "low2"], ["high1", "high2"], [2e-9, 6e-9], "mid")
    assert text == ("0p mid 1950p mid 2000p high1 2950p high1 3000p low1 3950p low1 4000p mid "
                    "5950p mid 6000p high2 6950p high2 7000p low2 7950p low2 8000p mid")


def test_levels_must_match_the_bursts():
    with pytest.raises(ValueError, match="2 bursts"):
        prbs.pwl([1, 0], 1e-9, 50e-12, ["low1", "low2", "low3"], ["high1", "high2", "high3"], [2e-9, 6e-9], "mid")
    made = subprocess.run([sys.executable, "-m", "horlux.prbs", "--start", "2e-9", "6e-9", "--levels", "a", "b", "c"],
                          capture_output=True, text=True, cwd=ROOT)
    assert made.returncode != 0
    assert "--levels" in made.stderr


def test_committed_sources_match_their_generator():
    for name, arguments in (("prbs7.spice", []), ("prbs7_system.spice", ["--start", "120e-6", "120.4e-6", "--ramp", "5e-6", "--levels", "ilow1", "ihigh1", "ilow2", "ihigh2"])):
        made = subprocess.run([sys.executable, "-m", "horlux.prbs", *arguments], capture_output=True, text=True, cwd=ROOT, check=True)
        assert made.stdout == (ROOT / "benches" / name).read_text()


def test_sequence_of_order_7_is_prbs7():
    assert prbs.sequence(7) == prbs.prbs7()


@pytest.mark.parametrize("order", [9, 11])
def test_longer_sequences_have_their_period_and_balance(order):
    bits = prbs.sequence(order, 2 * (2 ** order - 1))
    period = 2 ** order - 1
    assert bits[:period] == bits[period:]
    assert sum(bits[:period]) == 2 ** (order - 1)
    assert len({tuple(bits[k:k + order]) for k in range(period)}) == period


def test_unknown_order_fails():
    with pytest.raises(ValueError, match="order 8"):
        prbs.sequence(8)
