"""Tests of the benches' post scripts on synthetic runs."""

import os
import pathlib
import subprocess
import sys

import numpy as np
import pytest

from benches import feedthrough_post, power_post, sampler_post, stimulus, testmode_post

ROOT = pathlib.Path(__file__).resolve().parents[1]
PERIOD = 1 / 150e6
VDD = 1.2
START = 3.5 * PERIOD


def power_record(frames=2, clocks=(10, 10), valid=(1, 1)):
    """Clock, reset, VALID and comparator clock of a run with the given pulses in each frame."""
    time = np.arange(0, START + (12 * frames + 1) * PERIOD, 25e-12)
    since = (time - PERIOD / 2) % PERIOD
    table = {"time": time, "v(clk)": np.where(since < PERIOD / 2, VDD, 0.0),
             "v(rst_n)": np.where(time > 20e-9, VDD, 0.0)}
    comparator = np.zeros_like(time)
    strobe = np.zeros_like(time)
    for frame in range(frames):
        begin = START + 12 * frame * PERIOD
        for cycle in range(12 - clocks[frame], 12):
            edge = begin + (cycle + 0.5) * PERIOD + 0.4e-9
            comparator[(time >= edge) & (time < edge + 0.3 * PERIOD)] = VDD
        for pulse in range(valid[frame]):
            edge = begin + 12 * PERIOD + 0.5e-9 - 3 * pulse * PERIOD
            strobe[(time >= edge) & (time < edge + PERIOD)] = VDD
    table["v(valid)"] = strobe
    table[power_post.CLOCK] = comparator
    return table


def write_table(path, table):
    names = list(table)
    rows = np.column_stack([table[name] for name in names])
    np.savetxt(path, rows, header=" ".join(names), comments="", fmt="%.9e")


def test_power_frames_with_one_valid_and_ten_clocks_are_counted():
    counts = power_post.count_pulses(power_record(), VDD / 2, 2)
    print("counts:", counts)
    assert counts == [(1, 10), (1, 10)]


@pytest.mark.parametrize("clocks, valid, expected", [
    ((11, 10), (1, 1), [(1, 11), (1, 10)]),
    ((10, 9), (1, 1), [(1, 10), (1, 9)]),
    ((10, 10), (2, 1), [(2, 10), (1, 10)]),
    ((10, 10), (1, 0), [(1, 10), (0, 10)]),
])
def test_power_frames_count_extra_and_missing_pulses(clocks, valid, expected):
    assert power_post.count_pulses(power_record(clocks=clocks, valid=valid), VDD / 2, 2) == expected


def run_post(script, run_dir, *arguments):
    environment = dict(os.environ, SIGNOFF_DIR=str(run_dir), SIGNOFF_VDD=str(VDD))
    return subprocess.run([sys.executable, str(ROOT / "benches" / script), *arguments], capture_output=True,
                          text=True, env=environment, cwd=ROOT)


def test_power_post_prints_bad_frames(tmp_path):
    write_table(tmp_path / "power.txt", power_record(clocks=(10, 11)))
    result = run_post("power_post.py", tmp_path)
    print(result.stdout)
    assert result.returncode == 0
    assert "bad_frames = 1" in result.stdout.splitlines()


def test_power_post_fails_without_a_record(tmp_path):
    result = run_post("power_post.py", tmp_path)
    assert result.returncode != 0
    assert "bad_frames" not in result.stdout
    table = power_record()
    del table["v(valid)"]
    write_table(tmp_path / "power.txt", table)
    assert run_post("power_post.py", tmp_path).returncode != 0


def test_power_post_fails_on_a_record_too_short_for_two_frames(tmp_path):
    table = power_record()
    keep = table["time"] < START + 20 * PERIOD
    write_table(tmp_path / "power.txt", {name: wave[keep] for name, wave in table.items()})
    assert run_post("power_post.py", tmp_path).returncode != 0


SWITCH_CELL = """.subckt bootstrap VINP VINN TOPP TOPN SAMPLE VDD VSS
XMS_P TOPP GATE_P VINP VSS sg13_lv_nmos w=7.5u l=0.13u ng=4 m=1
XMT_P GATE_P BOOST_HI_P CASCODE_P VSS sg13_lv_nmos w=4u l=0.13u ng=2 m=1
XMS_N TOPN GATE_N VINN VSS sg13_lv_nmos w=7.5u l=0.13u ng=4 m=1
XMT_N GATE_N BOOST_HI_N CASCODE_N VSS sg13_lv_nmos w=4u l=0.13u ng=2 m=1
.ends
"""
SAMPLER_DECK = ("sampler\nXsw inp inn outp outn sample vdd_sw 0 bootstrap\n"
                "Xmon mon_p mon_n mon_tp mon_tn sample_mon vdd_mon 0 bootstrap\n")


def stress_table(negative_gate_in=1.1, monitor_gate_in=1.1):
    """Both switches of both pairs at 1.25 V gate to output, with two gate-to-input figures set."""
    lines = ["net_a net_b max_v"]
    for prefix, sides in (("xsw", (("p", "inp", "outp"), ("n", "inn", "outn"))),
                          ("xmon", (("p", "mon_p", "mon_tp"), ("n", "mon_n", "mon_tn")))):
        for side, vin, vout in sides:
            gate = f"{prefix}.gate_{side}"
            gate_in = {("xsw", "n"): negative_gate_in, ("xmon", "p"): monitor_gate_in}.get((prefix, side), 1.2)
            lines += [f"{vout} {vin} 0.9", f"{gate} {vin} {gate_in}", f"{gate} {vout} 1.25",
                      f"{gate} {prefix}.boost_hi_{side} 0.05", f"{gate} {prefix}.cascode_{side} 0.6",
                      f"{prefix}.boost_hi_{side} {prefix}.cascode_{side} 0.55"]
    return "\n".join(lines) + "\n"


@pytest.mark.parametrize("negative_gate_in, expected", [(1.1, (1.25, "MS_P", "gd", "Xsw")),
                                                        (1.3, (1.3, "MS_N", "gs", "Xsw"))])
def test_sampler_stress_names_the_worst_device_of_either_switch(tmp_path, negative_gate_in, expected):
    (tmp_path / "cells.spice").write_text(SWITCH_CELL)
    (tmp_path / "run.sp").write_text(SAMPLER_DECK)
    (tmp_path / "stress.txt").write_text(stress_table(negative_gate_in))
    worst = sampler_post.switch_stress(tmp_path)
    print("worst:", worst)
    assert worst == expected


@pytest.mark.parametrize("monitor_gate_in, expected", [(1.1, (1.25, "MS_P", "gd", "Xsw")),
                                                       (1.4, (1.4, "MS_P", "gs", "Xmon"))])
def test_sampler_stress_names_the_worst_of_the_listed_pairs(tmp_path, monitor_gate_in, expected):
    (tmp_path / "cells.spice").write_text(SWITCH_CELL)
    (tmp_path / "run.sp").write_text(SAMPLER_DECK)
    (tmp_path / "stress.txt").write_text(stress_table(monitor_gate_in=monitor_gate_in))
    worst = sampler_post.switch_stress(tmp_path, ("Xsw", "Xmon"))
    print("worst:", worst)
    assert worst == expected


def test_sampler_stress_fails_on_a_net_the_deck_did_not_measure(tmp_path):
    (tmp_path / "cells.spice").write_text(SWITCH_CELL.replace("CASCODE_N VSS", "TAP_N VSS"))
    (tmp_path / "run.sp").write_text(SAMPLER_DECK)
    (tmp_path / "stress.txt").write_text(stress_table())
    with pytest.raises(sampler_post.measure.MeasurementError):
        sampler_post.switch_stress(tmp_path)


def sampler_run(run_dir, frames, signal_bin, spur_dbc, monitor_gate_in=1.1):
    """A sampler run folder whose held samples carry a third harmonic at spur_dbc."""
    phase = 2 * np.pi * signal_bin * np.arange(frames) / frames
    differential = 0.85 * np.sin(phase) + 0.85 * 10 ** (-spur_dbc / 20) * np.sin(3 * phase + 0.4)
    table = {"held_p": 0.55 + differential / 2, "held_n": 0.55 - differential / 2, "track_cm": np.full(frames, 0.56)}
    write_table(run_dir / "held.txt", table)
    (run_dir / "cells.spice").write_text(SWITCH_CELL)
    (run_dir / "run.sp").write_text(SAMPLER_DECK)
    (run_dir / "stress.txt").write_text(stress_table(monitor_gate_in=monitor_gate_in))


def figure(output, name):
    for line in output.splitlines():
        if line.startswith(f"{name} = "):
            return float(line.split("=")[1])
    raise AssertionError(f"{name} not printed")


@pytest.mark.parametrize("frames, signal_bin, spur_dbc", [(64, 31, 60.0), (12, 5, 72.0), (16, 7, 70.0)])
def test_sampler_post_measures_a_known_spur_on_each_record(tmp_path, frames, signal_bin, spur_dbc):
    sampler_run(tmp_path, frames, signal_bin, spur_dbc)
    arguments = [] if frames == 12 else ["--frames", str(frames), "--signal-bin", str(signal_bin)]
    result = run_post("sampler_post.py", tmp_path, *arguments)
    print(result.stdout, result.stderr)
    assert result.returncode == 0
    assert figure(result.stdout, "sfdr_dbc") == pytest.approx(spur_dbc, abs=0.01)
    assert figure(result.stdout, "pedestal_mv") == pytest.approx(10.0, abs=1e-6)
    assert figure(result.stdout, "stress_max_v") == pytest.approx(1.25)


def test_sampler_post_counts_the_stress_of_the_listed_switches_only(tmp_path):
    sampler_run(tmp_path, 12, 5, 72.0, monitor_gate_in=1.4)
    record = ["--frames", "12", "--signal-bin", "5"]
    both = run_post("sampler_post.py", tmp_path, *record, "--switches", "Xsw", "Xmon")
    sampled = run_post("sampler_post.py", tmp_path, *record)
    print(both.stdout, sampled.stdout)
    assert figure(both.stdout, "stress_max_v") == pytest.approx(1.4)
    assert figure(sampled.stdout, "stress_max_v") == pytest.approx(1.25)
    assert run_post("sampler_post.py", tmp_path, *record, "--switches", "Xswq").returncode != 0


def test_sampler_post_fails_on_a_record_of_another_length(tmp_path):
    sampler_run(tmp_path, 16, 7, 70.0)
    assert run_post("sampler_post.py", tmp_path).returncode != 0
    assert run_post("sampler_post.py", tmp_path, "--frames", "32", "--signal-bin", "15").returncode != 0


def test_sampler_post_fails_on_a_missing_or_garbled_record(tmp_path):
    sampler_run(tmp_path, 16, 7, 70.0)
    arguments = ["--frames", "16", "--signal-bin", "7"]
    (tmp_path / "held.txt").write_text("held_p held_n track_cm\n0.5 0.6\n0.5 0.6 0.55\n")
    assert run_post("sampler_post.py", tmp_path, *arguments).returncode != 0
    (tmp_path / "held.txt").unlink()
    result = run_post("sampler_post.py", tmp_path, *arguments)
    assert result.returncode != 0
    assert "sfdr_dbc" not in result.stdout


@pytest.mark.parametrize("frames, signal_bin, expected", [(64, 31, [2, 29, 4, 27]), (12, 5, [2, 3, 4, 1]),
                                                         (16, 7, [2, 5, 4, 3])])
def test_sampler_harmonics_fold_into_bins_of_their_own(frames, signal_bin, expected):
    assert sampler_post.harmonic_bins(frames, signal_bin) == expected


@pytest.mark.parametrize("frames, signal_bin", [(8, 3), (16, 8), (9, 4)])
def test_sampler_rejects_a_record_whose_harmonics_share_a_bin(frames, signal_bin):
    with pytest.raises(sampler_post.measure.MeasurementError):
        sampler_post.harmonic_bins(frames, signal_bin)


def synthetic_testmode(edges, deck_edge, drop_edge=None):
    """Controller outputs of one testmode deck's frame plan for a converter with the given transitions."""
    frames = stimulus.testmode_frames(deck_edge)
    cycles = 12 * len(frames) + 1
    time = np.arange(0, START + (cycles + 0.5) * PERIOD, 25e-12)
    since = (time - PERIOD / 2) % PERIOD
    clock = np.where(since < PERIOD / 2, VDD, 0.0)
    if drop_edge is not None:
        clock[np.abs(time - (START + drop_edge * PERIOD)) < PERIOD / 4] = 0.0
    table = {"time": time, "v(clk)": clock, "v(rst_n)": np.where(time > 20e-9, VDD, 0.0)}
    waves = {name: np.zeros_like(time) for name in ("v(valid)", "v(bit)", "v(data9)", "v(data8)", "v(tm)")}
    difference = np.zeros_like(time)
    for frame, (mode, code, level) in enumerate(frames):
        begin = START + 12 * frame * PERIOD
        difference[time >= begin - 6 * PERIOD] = level * power_post.measure.LSB_V
        above = level > edges[(mode, 768 if level > 100 else 512)]
        launch = 1e-9
        if mode == "normal":
            out = (time >= begin + 12 * PERIOD + launch) & (time < begin + 24 * PERIOD + launch)
            waves["v(valid)"][out & (time < begin + 13 * PERIOD + launch)] = VDD
            msb = level > edges[("normal", 512)] if level < 100 else True
            waves["v(data9)"][out] = VDD * msb
            waves["v(data8)"][out] = VDD * (above if level > 100 else 0)
        else:
            # held decisions on BIT in cycles 4 to 11 and cycle 0 of the next frame; cycle 3 shows the MSB
            waves["v(bit)"][(time >= begin + 3 * PERIOD + launch) & (time < begin + 4 * PERIOD + launch)] = VDD
            held = (time >= begin + 4 * PERIOD + launch) & (time < begin + 13 * PERIOD + launch)
            waves["v(bit)"][held] = VDD * above
    table.update(waves)
    table["v(inp_source)"] = 0.55 + difference / 2
    table["v(inn_source)"] = 0.55 - difference / 2
    return table


CENTRE = stimulus.edge_768(stimulus.NOMINAL_SUPPLY)
EDGES = {("normal", 512): 0.3, ("test", 512): -0.2, ("normal", 768): CENTRE + 0.3, ("test", 768): CENTRE - 0.4}


def test_testmode_transitions_of_a_known_converter():
    found = testmode_post.transitions(synthetic_testmode(EDGES, 512), VDD / 2, 512)
    found.update(testmode_post.transitions(synthetic_testmode(EDGES, 768), VDD / 2, 768))
    print("transitions:", found)
    assert found[("normal", 512)] == pytest.approx(0.25, abs=1e-6)
    assert found[("test", 512)] == pytest.approx(-0.25, abs=1e-6)
    assert found[("normal", 768)] == pytest.approx(CENTRE + 0.25, abs=1e-3)
    assert found[("test", 768)] == pytest.approx(CENTRE - 0.25, abs=1e-3)


def test_testmode_swapped_modes_read_in_both_orders():
    swapped = {("normal", 512): -0.2, ("test", 512): 0.3, ("normal", 768): CENTRE - 0.4, ("test", 768): CENTRE + 0.3}
    found = testmode_post.transitions(synthetic_testmode(swapped, 512), VDD / 2, 512)
    found.update(testmode_post.transitions(synthetic_testmode(swapped, 768), VDD / 2, 768))
    assert found[("test", 512)] - found[("normal", 512)] == pytest.approx(0.5, abs=1e-6)
    assert found[("test", 768)] - found[("normal", 768)] == pytest.approx(0.5, abs=1e-3)


def test_testmode_deck_of_one_edge_is_refused_for_the_other():
    with pytest.raises(testmode_post.measure.MeasurementError):
        testmode_post.transitions(synthetic_testmode(EDGES, 768), VDD / 2, 512)


def test_testmode_fails_on_a_lost_clock_edge_or_a_short_record():
    with pytest.raises(testmode_post.measure.MeasurementError):
        testmode_post.transitions(synthetic_testmode(EDGES, 512, drop_edge=100), VDD / 2, 512)
    table = synthetic_testmode(EDGES, 512)
    keep = table["time"] < START + 150 * PERIOD
    with pytest.raises(testmode_post.measure.MeasurementError):
        testmode_post.transitions({name: wave[keep] for name, wave in table.items()}, VDD / 2, 512)


def feedthrough_levels(own=(0.0016, 0.0015), cross=(0.0015, 0.0016), drift=(2e-5, -1e-5), step=(0.4, 0.4)):
    """Inputs and plates at the three reads for known shares, each plate drifting alike in both runs."""
    inp = np.array([0.55, 0.55 + step[0], 0.55 + step[0]])
    inn = np.array([0.55, 0.55, 0.55 + step[1]])
    creep = np.array([0.0, 1.0, 1.6])
    still_outp = 0.54 + drift[0] * creep
    still_outn = 0.54 + drift[1] * creep
    outp = still_outp.copy()
    outn = still_outn.copy()
    outp[1:] += own[0] * step[0]
    outp[2:] += cross[0] * step[1]
    outn[1:] += cross[1] * step[0]
    outn[2:] += own[1] * step[1]
    return {"time": np.array([14e-9, 17.5e-9, 21e-9]), "inp": inp, "inn": inn, "outp": outp, "outn": outn,
            "still_outp": still_outp, "still_outn": still_outn}


def test_feedthrough_shares_have_their_known_values_and_signs():
    result = feedthrough_post.shares(feedthrough_levels(own=(0.0016, -0.0004), cross=(0.0015, 0.0002), step=(0.4, -0.2)))
    print(result)
    assert result["p"] == pytest.approx((0.0016, 0.0015), abs=1e-9)
    assert result["n"] == pytest.approx((-0.0004, 0.0002), rel=1e-6)


@pytest.mark.parametrize("own, expected", [((0.0020, 0.0015), 0.05), ((0.0015, 0.0017), 0.01)])
def test_feedthrough_post_prints_the_worse_side(tmp_path, own, expected):
    write_table(tmp_path / "levels.txt", feedthrough_levels(own=own))
    result = run_post("feedthrough_post.py", tmp_path)
    print(result.stdout, result.stderr)
    assert result.returncode == 0
    assert figure(result.stdout, "feedthrough_pct") == pytest.approx(expected, abs=1e-6)


def test_feedthrough_post_prints_a_magnitude_when_the_replica_is_larger(tmp_path):
    write_table(tmp_path / "levels.txt", feedthrough_levels(own=(0.0010, 0.0016), cross=(0.0030, 0.0016)))
    result = run_post("feedthrough_post.py", tmp_path)
    assert figure(result.stdout, "feedthrough_pct") == pytest.approx(0.2, abs=1e-6)
    assert figure(result.stdout, "cross_p_pct") == pytest.approx(0.3, abs=1e-6)


@pytest.mark.parametrize("change", ["no step", "both step", "swapped order", "two reads", "no still run", "garbled"])
def test_feedthrough_post_fails_on_a_bad_record(tmp_path, change):
    levels = feedthrough_levels()
    if change == "no step":
        levels["inn"] = np.full(3, 0.55)
    elif change == "both step":
        levels["inn"] = levels["inp"].copy()
    elif change == "swapped order":
        levels["time"] = levels["time"][::-1].copy()
    elif change == "two reads":
        levels = {name: column[:2] for name, column in levels.items()}
    elif change == "no still run":
        del levels["still_outn"]
    write_table(tmp_path / "levels.txt", levels)
    if change == "garbled":
        (tmp_path / "levels.txt").write_text("time inp inn outp outn\n1 2 3\n")
    assert run_post("feedthrough_post.py", tmp_path).returncode != 0
    assert run_post("feedthrough_post.py", tmp_path / "missing").returncode != 0
