"""Known-answer tests of the real-number model and its parameter file."""

import copy
import pathlib

import numpy as np
import pytest

from guibisar import measure, model
from guibisar.measure import MeasurementError

UNIT_V = 0.9 / 512


def ideal_params(attenuation=1.0, offset_v=0.0):
    side = {"poly": [0.55, 1.0, 0.0, 0.0], "slope": [0.0, 0.0], "residue_rms_v": 0.0}
    array = {"step_v": [UNIT_V * 2**group * attenuation for group in range(9)], "top_cap_f": 1.1e-12,
             "other_side_v": [0.0] * 9, "feedthrough": 0.0, "cross_feedthrough": 0.0}
    leakage = {"above_per_s": 0.0, "below_per_s": 0.0}
    return {"corner": "tt_1p20V_27C", "temp_c": 27.0, "vdd": 1.2, "vref": 0.9, "seed": None, "cm_v": 0.55,
            "sampler": {"p": copy.deepcopy(side), "n": copy.deepcopy(side)},
            "array": {"p": copy.deepcopy(array), "n": copy.deepcopy(array)},
            "comparator": {"cm_v": [0.55 + 0.02 * k for k in range(10)], "offset_v": [offset_v] * 10,
                           "noise_v": 0.0},
            "leakage": {"p": dict(leakage), "n": dict(leakage)}}


def run_dc(tmp_path, params, inputs_lsb):
    params_file = model.write_params(params, tmp_path / "model.params")
    image = model.compile_model(tmp_path)
    levels = tmp_path / "inputs.txt"
    levels.write_text("".join(f"{value * measure.LSB_V:.9e}\n" for value in inputs_lsb))
    return model.run(image, params_file, tmp_path, "dc", len(inputs_lsb),
                     {"mode": "dc", "inputs": levels}, noiseless=True)


def test_ideal_model_puts_code_centres_on_their_codes(tmp_path):
    codes = np.array([3, 200, 511, 512, 513, 768, 1000, 1020])
    inputs = measure.code_centre_lsb(codes)
    result = run_dc(tmp_path, ideal_params(), inputs)
    print("ideal model:", list(zip(codes, result)))
    assert list(result) == list(codes)


def test_model_offset_and_attenuation_move_codes_the_right_way(tmp_path):
    # An offset of +2 LSB on the comparator reads 2 codes low; 2% attenuation spreads codes by 2%.
    inputs = measure.code_centre_lsb(np.array([300, 512, 900]))
    shifted = run_dc(tmp_path, ideal_params(offset_v=2 * measure.LSB_V), inputs)
    print("offset of +2 LSB:", shifted)
    assert list(shifted) == [298, 510, 898]
    spread = run_dc(tmp_path, ideal_params(attenuation=0.98), inputs)
    print("attenuation 0.98:", spread)
    assert list(spread) == [296, 512, 908]


def test_coupling_to_the_other_plate_takes_the_step_sign(tmp_path):
    # When side p's 256 group rises (inputs below the middle), the n plate rises 2 LSB with it,
    # so those codes read 2 low and codes above the middle do not move.
    params = ideal_params()
    params["array"]["p"]["other_side_v"][8] = 2 * measure.LSB_V
    inputs = measure.code_centre_lsb(np.array([300, 700]))
    result = run_dc(tmp_path, params, inputs)
    print("p's MSB step couples +2 LSB onto n:", result)
    assert list(result) == [298, 700]


@pytest.mark.parametrize("order", [(330, 930), (930, 330)])
def test_feedthrough_adds_the_next_frames_input_move(tmp_path, order):
    # The next frame's input arrives at cycle 6, before the last six decisions. With 1% feedthrough,
    # a move of 600 LSB puts 6 LSB on the difference of the plates, which those decisions resolve
    # because both codes lie 10 codes or more inside the 64-code window that they leave open.
    params = ideal_params()
    for side in ("p", "n"):
        params["array"][side]["feedthrough"] = 0.01
    first, second = order
    inputs = measure.code_centre_lsb(np.array([first, second]))
    result = run_dc(tmp_path, params, inputs)
    print(f"1% feedthrough, frames {order}:", result)
    shift = 6 if second > first else -6
    assert list(result) == [first + shift, second]


@pytest.mark.parametrize("own, cross, shift", [(0.01, 0.01, 0), (0.0, -0.01, 6), (0.01, -0.01, 12), (0.0, 0.01, -6)])
def test_cross_feedthrough_adds_with_its_sign(tmp_path, own, cross, shift):
    # A replica fed from the other input cancels the own share when both are equal, and a
    # negative cross share adds to the plates' difference as the own share does.
    params = ideal_params()
    for side in ("p", "n"):
        params["array"][side]["feedthrough"] = own
        params["array"][side]["cross_feedthrough"] = cross
    inputs = measure.code_centre_lsb(np.array([330, 930]))
    result = run_dc(tmp_path, params, inputs)
    print(f"own {own}, cross {cross}:", result)
    assert list(result) == [330 + shift, 930]


def test_model_clips_over_range_inputs_without_wrap(tmp_path):
    result = run_dc(tmp_path, ideal_params(), [600.0, -600.0, 700.0, -700.0])
    assert list(result) == [1023, 0, 1023, 0]


def test_parameters_are_refused_when_missing_or_garbled():
    params = ideal_params()
    pairs = model.flatten(params)
    assert pairs["array.n.step8"] == pytest.approx(0.45)
    assert pairs["comparator.offset9"] == 0.0
    broken = copy.deepcopy(params)
    del broken["leakage"]["n"]
    with pytest.raises(MeasurementError):
        model.flatten(broken)
    broken = copy.deepcopy(params)
    broken["array"]["p"]["step_v"] = broken["array"]["p"]["step_v"][:8]
    with pytest.raises(MeasurementError):
        model.flatten(broken)
    broken = copy.deepcopy(params)
    del broken["array"]["p"]["feedthrough"]
    with pytest.raises(MeasurementError):
        model.flatten(broken)
    for name, value in (("feedthrough", -0.06), ("feedthrough", 0.06), ("cross_feedthrough", 0.06),
                        ("cross_feedthrough", -0.06)):
        broken = copy.deepcopy(params)
        broken["array"]["n"][name] = value
        with pytest.raises(MeasurementError):
            model.flatten(broken)
    broken = copy.deepcopy(params)
    del broken["array"]["n"]["cross_feedthrough"]
    with pytest.raises(MeasurementError):
        model.flatten(broken)
    signed = copy.deepcopy(params)
    signed["array"]["n"]["feedthrough"] = -0.0001
    signed["array"]["p"]["cross_feedthrough"] = -0.0024
    pairs = model.flatten(signed)
    assert pairs["array.n.feedthrough"] == -0.0001 and pairs["array.p.cross_feedthrough"] == -0.0024
    broken = copy.deepcopy(params)
    broken["comparator"]["noise_v"] = "nan"
    with pytest.raises(MeasurementError):
        model.flatten(broken)
    broken = copy.deepcopy(params)
    broken["array"]["n"]["step_v"][3] = -1e-3
    with pytest.raises(MeasurementError):
        model.flatten(broken)


def test_codes_are_refused_when_garbled_or_short(tmp_path):
    path = tmp_path / "x.codes"
    path.write_text("12\n1023\n")
    assert list(model.read_codes(path, 2)) == [12, 1023]
    with pytest.raises(MeasurementError):
        model.read_codes(path, 3)
    path.write_text("12\nx\n")
    with pytest.raises(MeasurementError):
        model.read_codes(path, 2)
    path.write_text("1024\n")
    with pytest.raises(MeasurementError):
        model.read_codes(path, 1)
    with pytest.raises(MeasurementError):
        model.read_codes(tmp_path / "none.codes", 1)


def test_sweep_follows_each_swept_frame_with_the_next_input():
    frames = model.sweep_sequence([10.0, -20.0, 30.0], [-1.0, 1.0])
    assert list(frames) == [9.0, -20.0, 11.0, -20.0, -21.0, 30.0, -19.0, 30.0, 29.0, 30.0, 31.0, 30.0]
    with pytest.raises(MeasurementError):
        model.sweep_sequence([], [1.0])
    with pytest.raises(MeasurementError):
        model.sweep_sequence([[1.0]], [1.0])


def test_dc_inputs_beyond_the_bench_table_are_refused(tmp_path):
    # The bench holds 16384 DC levels; one more must stop the run, not drop frames.
    params_file = model.write_params(ideal_params(), tmp_path / "model.params")
    image = model.compile_model(tmp_path)
    levels = tmp_path / "inputs.txt"
    levels.write_text("0.0\n" * 16385)
    with pytest.raises(MeasurementError):
        model.run(image, params_file, tmp_path, "dc", 2, {"mode": "dc", "inputs": levels}, noiseless=True)


def test_the_agreement_bench_drops_the_offset_frames_code(tmp_path):
    import sys
    sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1] / "benches"))
    from benches import agreement_bench

    codes = np.array([300, 700, 129, 895])
    params_file = model.write_params(ideal_params(), tmp_path / "model.params")
    image = model.compile_model(tmp_path)
    result = agreement_bench.judged_codes(image, params_file, tmp_path, measure.code_centre_lsb(codes))
    print("judged codes behind the offset frame:", result)
    assert list(result) == list(codes)
