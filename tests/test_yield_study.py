import math

import numpy as np
import pytest

from bandgap import model, yield_study
from tests.test_model import parameters


def test_pair_sigma_of_single_and_split_devices():
    single = {"width": 48, "length": 1, "per_side": 1}
    split = {"width": 55, "length": 1, "per_side": 2}
    assert yield_study.pair_sigma(5.856e-3, single) == pytest.approx(math.sqrt(2) * 5.856e-3 / math.sqrt(48))
    assert yield_study.pair_sigma(5.856e-3, split) == pytest.approx(5.856e-3 / math.sqrt(55))


def test_ladder_without_errors_keeps_every_ratio():
    bottom = np.zeros((1, yield_study.LADDER_BOTTOM))
    steps = np.zeros((1, model.CODES - 1))
    top = np.zeros((1, yield_study.LADDER_TOP))
    assert np.allclose(yield_study.ladder_errors(bottom, steps, top), 0.0)


def test_ladder_bottom_unit_raises_low_codes_most():
    bottom = np.zeros((1, yield_study.LADDER_BOTTOM))
    bottom[0, 0] = 0.01
    errors = yield_study.ladder_errors(bottom, np.zeros((1, model.CODES - 1)), np.zeros((1, yield_study.LADDER_TOP)))
    assert np.all(errors > 0)
    assert errors[0, 0] > errors[0, 63]


def test_ladder_top_unit_lowers_every_ratio():
    top = np.zeros((1, yield_study.LADDER_TOP))
    top[0, 5] = 0.01
    errors = yield_study.ladder_errors(np.zeros((1, yield_study.LADDER_BOTTOM)), np.zeros((1, model.CODES - 1)), top)
    assert np.all(errors < 0)


def test_saturation_current_mismatch_lowers_vbe_and_turns_with_temperature():
    at_reference = yield_study.pnp_shift(np.array([0.01]), yield_study.PNP_TREF, 1.0)
    vt = model.thermal_voltage(yield_study.PNP_TREF)
    assert at_reference[0] == pytest.approx(-vt * math.log(1.01))
    hot = yield_study.pnp_shift(np.array([0.01]), 70, 1.0)[0]
    cold = yield_study.pnp_shift(np.array([0.01]), 0, 1.0)[0]
    assert hot < at_reference[0] < 0
    assert cold < 0


def test_draws_repeat_with_their_seed():
    first = yield_study.draw(50, 11)
    again = yield_study.draw(50, 11)
    other = yield_study.draw(50, 12)
    assert np.array_equal(first.opamp_offset, again.opamp_offset)
    assert not np.array_equal(first.opamp_offset, other.opamp_offset)
    assert first.ladder.shape == (50, model.CODES)


def flat_part():
    """Ideal diodes whose saturation current puts VBG at 1.24 V at each grid temperature."""
    data = parameters()
    rows = []
    for celsius in data["temperatures"]:
        vt = model.thermal_voltage(celsius)
        current = vt * math.log(8) / 5e5
        saturation = current / (math.exp((1.24 - 6e6 * current) / vt) - 1)
        rows.append({"is_unit": saturation, "n_unit": 1.0, "is_array": 8 * saturation, "n_array": 1.0})
    data["blocks"]["pnp"] = rows
    data["blocks"]["ladder"] = [[(0.6 + (code - 32) * 0.0016) / 1.24 for code in range(model.CODES)]] * 3
    return model.check(data)


def test_study_trims_every_sample_within_half_a_step_at_the_trim_point():
    fitted = flat_part()
    result = yield_study.study(fitted, 200, 11, report=lambda text: None)
    assert result["refused"] == 0
    assert 5e-3 < result["untrimmed"].std() < 9e-3
    draws = yield_study.draw(200, 11)
    trimmed = yield_study.sample_vref(fitted, draws, 27, 1.8, result["codes"])
    assert np.max(np.abs(trimmed - 0.6)) < 0.85e-3
    assert np.all(result["trimmed_mv"] >= np.abs(trimmed - 0.6) * 1e3)
    assert np.median(result["trimmed_mv"]) < 4


def test_part_outside_the_trim_range_counts_as_a_loss():
    data = parameters()
    data["blocks"]["ladder"] = [[0.3] * model.CODES] * 3
    result = yield_study.study(model.check(data), 20, 11, report=lambda text: None)
    assert result["refused"] == 20
    assert np.all(np.isinf(result["trimmed_mv"]))


def test_transistor_spread_reads_the_samples(tmp_path):
    path = tmp_path / "values.csv"
    path.write_text("row,where,value,unit,netlist\n"
                    "untrimmed,tt sample 1,0.6012,V,schematic\n"
                    "untrimmed,tt sample 2,0.5951,V,schematic\n"
                    "line_regulation,tt,0.11,mV,schematic\n")
    values = yield_study.transistor_spread(path)
    assert sorted(values) == [0.5951, 0.6012]


def test_transistor_spread_missing_or_empty_fails(tmp_path):
    with pytest.raises(yield_study.YieldError):
        yield_study.transistor_spread(tmp_path / "values.csv")
    path = tmp_path / "values.csv"
    path.write_text("row,where,value,unit,netlist\nline_regulation,tt,0.11,mV,schematic\n")
    with pytest.raises(yield_study.YieldError):
        yield_study.transistor_spread(path)


def test_garbled_transistor_value_fails(tmp_path):
    path = tmp_path / "values.csv"
    path.write_text("row,where,value,unit,netlist\nuntrimmed,tt sample 1,abc,V,schematic\n"
                    "untrimmed,tt sample 2,0.6,V,schematic\n")
    with pytest.raises(ValueError):
        yield_study.transistor_spread(path)
