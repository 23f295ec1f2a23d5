import json
import math

import numpy as np
import pytest

from bandgap import blocks, model

TEMPERATURES = [0, 27, 70]
SUPPLIES = [1.6, 1.8, 1.95]


def parameters(**change):
    """Ideal diodes and resistors whose working point can be computed by hand."""
    values = {"is_unit": 1e-17, "n_unit": 1.0, "is_array": 8e-17, "n_array": 1.0,
              "r2a": 6e6, "r2b": 6e6, "r1": 5e5, "offset": 0.0, "gain": 1e12, "level": 1.2,
              "ratio": 0.5, "buffer_gain": 1.0, "buffer_offset": 0.0}
    values.update(change)
    pnp = {key: values[key] for key in ("is_unit", "n_unit", "is_array", "n_array")}
    res = {key: values[key] for key in ("r2a", "r2b", "r1")}
    amp = {"offset": values["offset"], "gain": values["gain"], "level": values["level"]}
    buffer = {"gain": values["buffer_gain"], "offset": values["buffer_offset"]}
    return {"corner": "test", "temperatures": TEMPERATURES, "supplies": SUPPLIES,
            "blocks": {"pnp": [pnp] * 3, "res": [res] * 3, "opamp": [[amp] * 3] * 3,
                       "ladder": [[values["ratio"]] * model.CODES] * 3, "buffer": [[buffer] * 3] * 3},
            "noise": {"temperature": 27, "supply": 1.8,
                      "rms_v": {name: 0.0 for name in model.NOISE_SOURCES}}}


def vbg(**change):
    point = model.check(parameters(**change)).point(27, 1.8)
    return float(model.solve_core(point).vbg)


def test_hand_computed_working_point():
    vt = model.thermal_voltage(27)
    current = vt * math.log(8) / 5e5
    va = vt * math.log(current / 1e-17 + 1)
    expected = va + current * 6e6
    print(f"hand: I = {current * 1e9:.3f} nA, VBG = {expected:.6f} V")
    assert vbg() == pytest.approx(expected, abs=1e-6)
    assert expected == pytest.approx(1.24288, abs=1e-4)


def test_output_through_tap_and_buffer():
    fitted = model.check(parameters(ratio=0.4851, buffer_gain=0.999, buffer_offset=0.5e-3))
    assert float(fitted.vref(27, 1.8)) == pytest.approx(0.999 * 0.4851 * vbg() + 0.5e-3, abs=1e-9)


def test_offset_lowers_vbg_by_one_plus_r2_over_r1():
    shift = vbg(offset=1e-3) - vbg()
    print(f"offset gain {shift / 1e-3:.2f}")
    assert -16 < shift / 1e-3 < -10


@pytest.mark.parametrize("change, sign", [
    ({"r2a": 6.06e6, "r2b": 6.06e6}, +1),
    ({"r1": 5.05e5}, -1),
    ({"is_unit": 1.1e-17}, -1),
    ({"is_array": 8.8e-17}, +1),
    ({"gain": 1e3, "level": 1.0}, -1),
    ({"gain": 1e3, "level": 1.5}, +1),
])
def test_sign_of_each_core_term(change, sign):
    assert math.copysign(1, vbg(**change) - vbg()) == sign


@pytest.mark.parametrize("name, sign", [
    ("offset", -1), ("pnp_unit", +1), ("pnp_array", -1), ("r2a", -1), ("r2b", +1), ("r1", -1)])
def test_sign_of_each_series_error(name, sign):
    point = model.check(parameters()).point(27, 1.8)
    shifted = float(model.solve_core(point, **{name: 1e-4}).vbg)
    assert math.copysign(1, shifted - float(model.solve_core(point).vbg)) == sign


@pytest.mark.parametrize("change, sign", [
    ({"ratio": 0.51}, +1), ({"buffer_gain": 0.99}, -1), ({"buffer_offset": 1e-3}, +1)])
def test_sign_of_each_output_term(change, sign):
    base = float(model.check(parameters()).vref(27, 1.8))
    moved = float(model.check(parameters(**change)).vref(27, 1.8))
    assert math.copysign(1, moved - base) == sign


def test_arrays_solve_together():
    point = model.check(parameters()).point(27, 1.8)
    offsets = np.array([-1e-3, 0.0, 2e-3])
    together = model.solve_core(point, offset=offsets).vbg
    alone = [float(model.solve_core(point, offset=value).vbg) for value in offsets]
    assert np.allclose(together, alone, atol=1e-9)


def test_interpolates_between_temperatures_and_refuses_outside():
    data = parameters()
    data["blocks"]["res"] = [{"r2a": 6e6, "r2b": 6e6, "r1": r1} for r1 in (4e5, 5e5, 6e5)]
    point = model.check(data).point(13.5, 1.8)
    assert point.r1 == pytest.approx(4.5e5)
    with pytest.raises(model.ModelError):
        model.check(data).point(80, 1.8)
    with pytest.raises(model.ModelError):
        model.check(data).point(27, 2.0)


def test_noise_sums_each_source_through_its_gain():
    data = parameters()
    data["noise"]["rms_v"]["opamp"] = 3e-6
    data["noise"]["rms_v"]["buffer"] = 4e-6
    fitted = model.check(data)
    total, shares = fitted.noise_rms()
    gain = fitted.noise_gains(27, 1.8)["offset"]
    assert shares["opamp"] == pytest.approx(abs(gain) * 3e-6, rel=1e-3)
    assert total == pytest.approx(math.hypot(gain * 3e-6, 4e-6), rel=1e-3)


def test_missing_parameter_file_fails(tmp_path):
    with pytest.raises(model.ModelError, match="not found"):
        model.load(tmp_path / "model_params.json")


def test_garbled_parameter_file_fails(tmp_path):
    path = tmp_path / "model_params.json"
    path.write_text('{"corner": "tt", "temperatures": [0, 27')
    with pytest.raises(model.ModelError, match="not a parameter file"):
        model.load(path)


@pytest.mark.parametrize("spoil", [
    lambda data: data["blocks"].pop("res"),
    lambda data: data["blocks"]["pnp"][1].pop("n_unit"),
    lambda data: data["blocks"]["res"][0].update(r1=float("nan")),
    lambda data: data["blocks"]["res"][0].update(r1="5e5"),
    lambda data: data["blocks"]["ladder"][2].pop(),
    lambda data: data["blocks"]["opamp"][0].pop(),
    lambda data: data.update(temperatures=[27, 0, 70]),
])
def test_incomplete_parameters_fail(tmp_path, spoil):
    data = parameters()
    spoil(data)
    path = tmp_path / "model_params.json"
    path.write_text(json.dumps(data))
    with pytest.raises(model.ModelError):
        model.load(path)


def test_saved_parameters_read_back(tmp_path):
    path = tmp_path / "model_params.json"
    model.check(parameters()).save(path)
    assert float(model.load(path).vref(27, 1.8)) == pytest.approx(0.5 * vbg(), abs=1e-9)


def test_emitter_fit_recovers_ideality_and_saturation():
    currents = np.array([50e-9, 100e-9, 200e-9])
    volts = 1.02 * model.thermal_voltage(40) * np.log(currents / 3e-17)
    ideality, saturation, residual = blocks.fit_emitter(currents, volts, 40)
    assert ideality == pytest.approx(1.02, rel=1e-6)
    assert saturation == pytest.approx(3e-17, rel=1e-4)
    assert residual < 1e-9


def test_emitter_fit_refuses_a_wrong_temperature():
    currents = np.array([50e-9, 100e-9, 200e-9])
    volts = model.thermal_voltage(300) * np.log(currents / 3e-17)
    with pytest.raises(blocks.BlockError):
        blocks.fit_emitter(currents, volts, 27)


def test_core_feedback_is_positive_and_near_r1_over_r2():
    point = model.check(parameters()).point(27, 1.8)
    feedback = blocks.core_feedback(point, vbg())
    assert 0.06 < feedback < 0.08


def test_columns_missing_and_garbled(tmp_path):
    path = tmp_path / "sweep.dat"
    path.write_text("v-sweep v(out)\n0 1.2\n1 1.3\n")
    sweep, out = blocks.columns(path)
    assert list(out) == [1.2, 1.3]
    path.write_text("v-sweep v(out)\n0 1.2\n1 nan\n")
    with pytest.raises(blocks.BlockError):
        blocks.columns(path)
    path.write_text("v-sweep v(out)\n")
    with pytest.raises(blocks.BlockError):
        blocks.columns(path)
