import dataclasses

import pytest

from horlux import ctrl_bench, ctrl_check, model_bench
from horlux.records import RecordError

# the checks' tolerances on the model's output and on the tester's transimpedance
SHOWN = ("z_high", "z_low", "inj_gain", "inj_gain_low")


def test_front_end_differs_from_the_model_s_defaults():
    defaults = model_bench.model_parameters()
    values = dataclasses.asdict(ctrl_check.FrontEnd())
    assert set(values) <= set(defaults)
    for name in SHOWN:
        assert abs(values[name] / defaults[name] - 1) > max(ctrl_check.OUTPUT_TOLERANCE,
                                                             ctrl_check.TRANSIMPEDANCE_TOLERANCE)
    for name, value in values.items():
        if name.startswith("i_unit"):
            assert value == defaults[name]
        else:
            assert value != defaults[name], name


def test_deck_passes_every_value_to_the_model():
    text = ctrl_bench.deck(ctrl_bench.SCENARIOS[0], "header.spice", "controller.spice", "horlux.osdi",
                           ctrl_check.FrontEnd(), 1.2)
    card = next(line for line in text.splitlines() if line.startswith(".model FE horlux"))
    assert "z_high=3400" in card.split() and "z_low=356" in card.split() and "inj_gain_low=0.96" in card.split()


def test_deck_with_a_wrong_key_fails():
    Misspelt = dataclasses.make_dataclass("Misspelt", [("z_high", float, 3400.0), ("z_lwo", float, 356.0)])
    with pytest.raises(RecordError, match="z_lwo"):
        ctrl_bench.deck(ctrl_bench.SCENARIOS[0], "header.spice", "controller.spice", "horlux.osdi", Misspelt(), 1.2)
