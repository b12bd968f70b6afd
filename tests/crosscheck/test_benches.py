# ----------------------------------------------------------------------------
# test_benches.py    Each bench's figures against synthetic runs
# ----------------------------------------------------------------------------

import math
import os
import statistics

import pytest

from crosscheck import benches
from crosscheck.tolerances import TOLERANCES
from crosscheck.waveforms import CheckError
from synthetic import (BandwidthRun, EnergyRun, LeakageRun, MismatchRun, PedestalRun, RonRun,
                       by_figure, exact, failed, log_text, printed, wrdata_text, write)

RUNS = {
    "ron": (RonRun, benches.ron),
    "bandwidth": (BandwidthRun, benches.bandwidth),
    "pedestal": (PedestalRun, benches.pedestal),
    "leakage": (LeakageRun, benches.leakage),
    "energy": (EnergyRun, benches.energy),
}

# the first figure of each bench, for the broken logs
FIRST = {"ron": "ron_max_ohm", "bandwidth": "f3db_mhz", "pedestal": "pedestal_mv",
         "leakage": "leakage_na", "energy": "energy_pj"}


def checked(run, folder, figures=None, **options):
    run.write(folder, figures, **options)
    return benches.RUNS[run.bench](str(folder))


def edited(path, change):
    with open(path, encoding="utf-8") as handle:
        lines = change(handle.read().splitlines())
    with open(path, "w", encoding="utf-8") as handle:
        handle.write("".join(line + "\n" for line in lines))


def unmeasured(run, folder):
    """Write the waveforms of a run that its bench could not measure, with stand-in figures."""
    place = os.path.join(str(folder), "worker_0")
    write(os.path.join(place, f"{run.bench}.txt"), wrdata_text(run.blocks()))
    names = {"pedestal": ["pedestal_mv", "pedestal_channel", "pedestal_signed_mv"],
             "energy": ["energy_pj", "energy_from", "energy_to"],
             "bandwidth": ["f3db_mhz", "f3db_channel", "f3db_level_v"]}[run.bench]
    write(os.path.join(place, f"{run.bench}_tt.log"), log_text({name: 1.0 for name in names}))


def indexed(figure):
    return [f"{figure}[{index}]" for index in range(8)]


def replaced(steps, index, name, value):
    """The steps with one value of one step replaced, or left out where None."""
    steps = [dict(step) for step in steps]
    steps[index][name] = value
    return steps


def drawn_with(steps, index, part, value):
    """The steps with the value, from= or to= (part 0, 1 or 2) of one integral replaced."""
    drawn = list(steps[index]["drawn"])
    drawn[part] = value
    return replaced(steps, index, "drawn", tuple(drawn))


def without_last_field(lines):
    """The first block with its last column left empty."""
    ends = [index for index, line in enumerate(lines) if index and line.split()[0][0] not in "-0123456789"]
    stop = ends[0] if ends else len(lines)
    return [lines[0]] + [" ".join(line.split()[:-1]) for line in lines[1:stop]] + lines[stop:]


# ----------------------------------------------------------------------------
# Every bench
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("bench", RUNS)
def test_good_run_passes(tmp_path, bench):
    run = RUNS[bench][0]()
    comparisons = checked(run, tmp_path)
    assert failed(comparisons) == []
    assert len(comparisons) >= 3


@pytest.mark.parametrize("bench", RUNS)
def test_missing_wrdata_fails(tmp_path, bench):
    run = RUNS[bench][0]()
    run.write(tmp_path)
    os.remove(run.data_path(tmp_path))
    with pytest.raises(CheckError, match=rf"{bench}.txt: no such file"):
        RUNS[bench][1](str(tmp_path))


@pytest.mark.parametrize("bench", RUNS)
def test_missing_log_fails(tmp_path, bench):
    run = RUNS[bench][0]()
    run.write(tmp_path)
    os.remove(run.log_path(tmp_path))
    with pytest.raises(CheckError, match=rf"no {bench}_tt.log in it"):
        RUNS[bench][1](str(tmp_path))


@pytest.mark.parametrize("bench", RUNS)
def test_missing_folder_fails(tmp_path, bench):
    with pytest.raises(CheckError, match="no such folder"):
        RUNS[bench][1](str(tmp_path / "none"))


@pytest.mark.parametrize("bench", RUNS)
def test_log_of_two_workers_fails(tmp_path, bench):
    run = RUNS[bench][0]()
    run.write(tmp_path)
    run.write(tmp_path, worker="worker_1")
    with pytest.raises(CheckError, match=rf"2 copies of {bench}_tt.log"):
        RUNS[bench][1](str(tmp_path))


@pytest.mark.parametrize("bench", RUNS)
def test_corners_sharing_a_worker_fail(tmp_path, bench):
    run = RUNS[bench][0]()
    run.write(tmp_path, corner="ss_hot")
    run.write(tmp_path)
    with pytest.raises(CheckError, match=rf"{bench}.txt is shared by {bench}_tt.log and {bench}_ss_hot.log"):
        RUNS[bench][1](str(tmp_path))


# garbles of the first data row (line 2) or of the whole file
GARBLES = {
    "non_numeric_field": (lambda lines: [lines[0], " 0.0x " + lines[1].split(None, 1)[1]] + lines[2:],
                          r":2: '0.0x' is not a number"),
    "nan_field": (lambda lines: [lines[0], " nan " + lines[1].split(None, 1)[1]] + lines[2:],
                  r":2: 'nan' is not a number"),
    "wrong_column_count": (lambda lines: [lines[0], lines[1] + " 1.0"] + lines[2:],
                           r":2: \d+ fields under \d+ names"),
    "empty_column": (without_last_field, r":2: \d+ fields under \d+ names"),
    "empty_block": (lambda lines: [lines[0]] + lines, r":1: block with no rows"),
    "unparsed_header": (lambda lines: [lines[0].replace("_", "-", 1).replace("(", "[", 1)] + lines[1:],
                        r":1: unexpected header"),
    "cut_line": (lambda lines: lines[:-1] + [" ".join(lines[-1].split()[:2])], r":\d+: 2 fields under \d+ names"),
    "blank_line": (lambda lines: lines[:3] + [""] + lines[3:], r":4: blank line"),
    "empty_file": (lambda lines: [], r": no data"),
}


@pytest.mark.parametrize("garble", GARBLES)
@pytest.mark.parametrize("bench", RUNS)
def test_garbled_wrdata_fails(tmp_path, bench, garble):
    run = RUNS[bench][0]()
    run.write(tmp_path)
    change, message = GARBLES[garble]
    edited(run.data_path(tmp_path), change)
    with pytest.raises(CheckError, match=f"{bench}.txt" + message):
        RUNS[bench][1](str(tmp_path))


@pytest.mark.parametrize("bench", RUNS)
def test_truncated_wrdata_fails(tmp_path, bench):
    run = RUNS[bench][0]()
    run.write(tmp_path)
    edited(run.data_path(tmp_path), lambda lines: lines[:-3])
    with pytest.raises(CheckError, match=f"{bench}.txt"):
        RUNS[bench][1](str(tmp_path))


# broken figure lines, each written in place of the bench's first figure
FIGURE_LINES = {
    "missing": (None, (), r"figure \w+ is missing"),
    "printed_twice": (None, ("{name} = 1.0", "{name} = 1.0"), r"is printed 2 times"),
    "nan": ("nan", (), r"is not a number: 'nan'"),
    "inf": ("inf", (), r"is not a number: 'inf'"),
    "non_numeric": ("1.0x", (), r"is not a number: '1.0x'"),
    "trailing_text": ("1.0 ohm", (), r"is followed by 'ohm'"),
    "without_equals": (None, ("{name} 1.0",), r"unparsed figure line"),
}


@pytest.mark.parametrize("case", FIGURE_LINES)
@pytest.mark.parametrize("bench", RUNS)
def test_broken_figure_fails(tmp_path, bench, case):
    value, extra, message = FIGURE_LINES[case]
    name = FIRST[bench]
    run = RUNS[bench][0]()
    with pytest.raises(CheckError, match=rf"{bench}_tt.log.*{message}"):
        checked(run, tmp_path, {name: value}, extra=[line.format(name=name) for line in extra])


# ----------------------------------------------------------------------------
# Tolerances
# ----------------------------------------------------------------------------

VALUE_FIGURES = [("ron", "ron_max_ohm"), ("ron", "ron_mid_ohm"), ("bandwidth", "f3db_mhz"),
                 ("pedestal", "pedestal_mv"), ("pedestal", "pedestal_signed_mv"),
                 ("leakage", "leakage_na"), ("leakage", "leakage_signed_na"), ("energy", "energy_pj")]


@pytest.mark.parametrize("share, passes", [(0.9, True), (-0.9, True), (1.1, False), (-1.1, False)])
@pytest.mark.parametrize("bench, figure", VALUE_FIGURES)
def test_value_tolerance_edge(tmp_path, bench, figure, share, passes):
    run = RUNS[bench][0]()
    reference = by_figure(checked(run, tmp_path))[figure]
    assert reference.passed
    shifted = reference.recomputed + share * reference.bound
    comparison = by_figure(checked(run, tmp_path, {figure: shifted}, digits=exact))[figure]
    assert comparison.passed is passes


def test_every_tolerance_has_a_reason():
    for figure, tolerance in TOLERANCES.items():
        assert tolerance.reason, figure
        assert 0 <= tolerance.relative < 0.01, figure


# ----------------------------------------------------------------------------
# ron
# ----------------------------------------------------------------------------

def ron_worst_at(channel, other):
    run = RonRun()
    run.bump = [40.0] * 8
    run.bump[channel] = 80.0
    run.bump[other] = 70.0
    return run


@pytest.mark.parametrize("worst, other", [(1, 6), (6, 1)])
def test_ron_greatest_either_order(tmp_path, worst, other):
    run = ron_worst_at(worst, other)
    comparisons = by_figure(checked(run, tmp_path))
    assert comparisons["ron_max_channel"].measured == worst
    assert comparisons["ron_mid_channel"].measured == worst
    assert all(comparison.passed for comparison in comparisons.values())


@pytest.mark.parametrize("worst, other", [(1, 6), (6, 1)])
def test_ron_runner_up_channel_fails(tmp_path, worst, other):
    run = ron_worst_at(worst, other)
    comparisons = checked(run, tmp_path, {"ron_max_channel": other, "ron_mid_channel": other,
                                          "ron_max_ohm": 50.0 + 70.0})
    assert failed(comparisons) == ["ron_max_channel", "ron_max_level_v", "ron_max_ohm", "ron_mid_channel"]


def test_ron_wrong_level_fails(tmp_path):
    assert failed(checked(RonRun(), tmp_path, {"ron_max_level_v": 1.12})) == ["ron_max_level_v"]


def test_ron_level_off_the_sweep_fails(tmp_path):
    comparison = by_figure(checked(RonRun(), tmp_path, {"ron_max_level_v": 1.105}))["ron_max_level_v"]
    assert not comparison.passed
    assert "not in the data" in comparison.note


@pytest.mark.parametrize("channel", [8, 2.5, -1])
def test_ron_unknown_channel_fails(tmp_path, channel):
    comparisons = checked(RonRun(), tmp_path, {"ron_max_channel": channel})
    assert failed(comparisons) == ["ron_max_channel", "ron_max_level_v"]


def test_ron_tied_channels_pass_either_pick(tmp_path):
    run = RonRun()
    run.bump = [40.0] * 8
    run.base = [50.0] * 8
    run.bump[2] = run.bump[5] = 80.0
    comparisons = by_figure(checked(run, tmp_path, {"ron_max_channel": 5}))
    assert comparisons["ron_max_channel"].passed
    assert comparisons["ron_max_channel"].recomputed == 2


@pytest.mark.parametrize("share, passes", [(0.9, True), (1.1, False)])
def test_ron_pick_tolerance_edge(tmp_path, share, passes):
    run = ron_worst_at(1, 6)
    worst = run.base[1] + run.bump[1]
    run.bump[6] = worst * (1 - share * TOLERANCES["ron_max_ohm"].relative) - run.base[6]
    comparison = by_figure(checked(run, tmp_path, {"ron_max_channel": 6}))["ron_max_channel"]
    assert comparison.passed is passes


@pytest.mark.parametrize("share, passes", [(0.9, True), (1.1, False)])
def test_ron_mid_pick_tolerance_edge(tmp_path, share, passes):
    run = ron_worst_at(1, 6)
    middle = math.exp(-((0.9 - 1.1) / 0.25) ** 2)
    worst = run.base[1] + run.bump[1] * middle
    run.base[6] = worst * (1 - share * TOLERANCES["ron_mid_ohm"].relative) - run.bump[6] * middle
    comparison = by_figure(checked(run, tmp_path, {"ron_mid_channel": 6}))["ron_mid_channel"]
    assert comparison.passed is passes


def test_ron_missing_channel_fails(tmp_path):
    run = RonRun()
    run.channels.remove(3)
    with pytest.raises(CheckError, match=r"ron.txt: no block for channel 3"):
        checked(run, tmp_path)


def test_ron_repeated_channel_fails(tmp_path):
    run = RonRun()
    run.channels.append(3)
    with pytest.raises(CheckError, match=r"ron.txt:1457: channel 3 repeats the block at line 547"):
        checked(run, tmp_path)


def test_ron_without_mid_rail_row_fails(tmp_path):
    run = RonRun()
    run.levels = [step / 100 for step in range(1, 181, 2)]
    with pytest.raises(CheckError, match=r"ron.txt:1: 0 rows at 0.9 V"):
        checked(run, tmp_path)


def test_ron_negative_current_fails(tmp_path):
    run = RonRun()
    run.write(tmp_path)
    edited(run.data_path(tmp_path), lambda lines: lines[:5] + [lines[5].replace("  ", " -", 1)] + lines[6:])
    with pytest.raises(CheckError, match=r"ron.txt:6: channel 0 passes no current to out"):
        benches.ron(str(tmp_path))


def test_ron_other_sweep_points_fail(tmp_path):
    run = RonRun()
    run.write(tmp_path)
    edited(run.data_path(tmp_path), lambda lines: lines[:-1])
    with pytest.raises(CheckError, match=r"ron.txt:1275: swept over other points"):
        benches.ron(str(tmp_path))


# ----------------------------------------------------------------------------
# bandwidth
# ----------------------------------------------------------------------------

def bandwidth_least_at(channel, other):
    run = BandwidthRun()
    run.corner[(channel, 0.9)] = 2.0e8
    run.corner[(other, 0.9)] = 2.5e8
    return run


@pytest.mark.parametrize("worst, other", [(1, 6), (6, 1)])
def test_bandwidth_least_either_order(tmp_path, worst, other):
    run = bandwidth_least_at(worst, other)
    comparisons = by_figure(checked(run, tmp_path))
    assert comparisons["f3db_mhz"].recomputed == pytest.approx(200.0, rel=1e-6)
    assert comparisons["f3db_channel"].recomputed == worst
    assert comparisons["f3db_level_v"].recomputed == 0.9
    assert failed(comparisons.values()) == []


@pytest.mark.parametrize("worst, other", [(1, 6), (6, 1)])
def test_bandwidth_runner_up_fails(tmp_path, worst, other):
    run = bandwidth_least_at(worst, other)
    comparisons = checked(run, tmp_path, {"f3db_mhz": 250.0, "f3db_channel": other})
    assert failed(comparisons) == ["f3db_channel", "f3db_level_v", "f3db_mhz"]


def test_bandwidth_wrong_level_fails(tmp_path):
    run = bandwidth_least_at(1, 6)
    assert failed(checked(run, tmp_path, {"f3db_level_v": 1.8})) == ["f3db_level_v"]


@pytest.mark.parametrize("share, passes", [(0.9, True), (1.1, False)])
def test_bandwidth_pick_tolerance_edge(tmp_path, share, passes):
    run = bandwidth_least_at(1, 6)
    run.corner[(6, 0.9)] = 2.0e8 * (1 + share * TOLERANCES["f3db_mhz"].relative)
    comparisons = by_figure(checked(run, tmp_path, {"f3db_channel": 6}))
    assert comparisons["f3db_channel"].passed is passes


@pytest.mark.parametrize("share, passes", [(0.9, True), (1.1, False)])
def test_bandwidth_level_pick_tolerance_edge(tmp_path, share, passes):
    run = bandwidth_least_at(1, 6)
    run.corner[(1, 1.8)] = 2.0e8 * (1 + share * TOLERANCES["f3db_mhz"].relative)
    comparisons = by_figure(checked(run, tmp_path, {"f3db_level_v": 1.8}))
    assert comparisons["f3db_level_v"].passed is passes


def dip(frequency, corner):
    """-6 dB dip near 100 MHz over a roll-off that crosses -3 dB near the corner."""
    notch = -6 * math.exp(-((math.log10(frequency) - 8) / 0.15) ** 2)
    return notch - 3 * (frequency - 1e3) / (corner - 1e3)


def test_bandwidth_dip_passes(tmp_path):
    run = BandwidthRun()
    run.gain = dip
    comparisons = by_figure(checked(run, tmp_path))
    assert comparisons["f3db_mhz"].passed
    assert 70 < comparisons["f3db_mhz"].recomputed < 90


def test_bandwidth_rising_crossing_fails(tmp_path):
    run = BandwidthRun()
    run.gain = dip
    planted = run.figures(edge="rise")
    assert planted["f3db_mhz"] > 110
    assert "f3db_mhz" in failed(checked(run, tmp_path, planted))


def crossing_between_points(side):
    """Least corner halfway between two sweep points, and the point on one side."""
    run = BandwidthRun()
    step = 100
    corner = (run.frequencies[step] * run.frequencies[step + 1]) ** 0.5
    run.corner[(3, 0.9)] = corner
    return run, run.frequencies[step + 1 if side == "far" else step] / 1e6


def test_bandwidth_far_sample_of_crossing_fails(tmp_path):
    run, planted = crossing_between_points("far")
    assert failed(checked(run, tmp_path, {"f3db_mhz": planted})) == ["f3db_mhz"]


def test_bandwidth_near_sample_of_crossing_fails(tmp_path):
    run, planted = crossing_between_points("near")
    assert failed(checked(run, tmp_path, {"f3db_mhz": planted})) == ["f3db_mhz"]


@pytest.mark.xfail(strict=True, reason="a crossing within 1e-4 of the far point is inside the f3db_mhz tolerance")
def test_bandwidth_far_sample_next_to_crossing_fails(tmp_path):
    run = BandwidthRun()
    lower, upper = run.frequencies[100], run.frequencies[101]
    run.corner[(3, 0.9)] = upper - 5e-5 * (upper - lower)
    assert failed(checked(run, tmp_path, {"f3db_mhz": upper / 1e6})) == ["f3db_mhz"]


def test_bandwidth_interpolated_crossing_passes(tmp_path):
    run, planted = crossing_between_points("far")
    comparisons = by_figure(checked(run, tmp_path))
    assert comparisons["f3db_channel"].recomputed == 3
    assert failed(comparisons.values()) == []


def test_bandwidth_without_crossing_fails(tmp_path):
    run = BandwidthRun()
    run.corner[(2, 1.8)] = 1e12
    unmeasured(run, tmp_path)
    with pytest.raises(CheckError, match=r"bandwidth.txt:\d+: no fall through -3"):
        benches.bandwidth(str(tmp_path))


def test_bandwidth_missing_level_fails(tmp_path):
    run = BandwidthRun()
    del run.corner[(4, 0.9)]
    with pytest.raises(CheckError, match=r"channel 4 is swept over other levels"):
        checked(run, tmp_path)


def test_bandwidth_repeated_block_fails(tmp_path):
    run = BandwidthRun()
    run.write(tmp_path)
    edited(run.data_path(tmp_path), lambda lines: lines + lines[:142])
    with pytest.raises(CheckError, match=r"channel 0 at 0 V repeats the block at line 1"):
        benches.bandwidth(str(tmp_path))


# ----------------------------------------------------------------------------
# pedestal
# ----------------------------------------------------------------------------

def pedestal_worst_at(channel, other, sign):
    run = PedestalRun()
    run.jump = {number: -1.0 for number in range(8)}
    run.jump[channel] = 2.5 * sign
    run.jump[other] = -2.0 * sign
    return run


@pytest.mark.parametrize("sign", [1, -1])
@pytest.mark.parametrize("worst, other", [(1, 6), (6, 1)])
def test_pedestal_greatest_either_order(tmp_path, worst, other, sign):
    run = pedestal_worst_at(worst, other, sign)
    comparisons = by_figure(checked(run, tmp_path))
    assert comparisons["pedestal_channel"].recomputed == worst
    assert (comparisons["pedestal_signed_mv"].recomputed > 0) == (sign > 0)
    assert failed(comparisons.values()) == []


@pytest.mark.parametrize("worst, other", [(1, 6), (6, 1)])
def test_pedestal_greatest_signed_in_place_of_size_fails(tmp_path, worst, other):
    run = pedestal_worst_at(worst, other, -1)
    jumps = run.jumps()
    planted = {"pedestal_mv": jumps[other], "pedestal_channel": other, "pedestal_signed_mv": jumps[other]}
    assert failed(checked(run, tmp_path, planted)) == ["pedestal_channel", "pedestal_mv"]


def test_pedestal_swapped_sign_fails(tmp_path):
    run = PedestalRun()
    planted = run.figures()
    planted["pedestal_signed_mv"] = -planted["pedestal_signed_mv"]
    assert failed(checked(run, tmp_path, planted)) == ["pedestal_signed_mv"]


def reopened():
    """Enable that falls at 2.3 ns and rises again at 3.3 ns."""
    run = PedestalRun()
    run.enable = [(0, 1.8), (2.2e-9, 1.8), (2.4e-9, 0.0), (3.2e-9, 0.0), (3.4e-9, 1.8), (25e-9, 1.8)]
    return run


def test_pedestal_gate_with_later_rise_passes(tmp_path):
    assert failed(checked(reopened(), tmp_path)) == []


def test_pedestal_gate_rising_edge_taken_for_falling_fails(tmp_path):
    run = reopened()
    planted = run.figures(edge="rise")
    assert failed(checked(run, tmp_path, planted)) == ["pedestal_mv", "pedestal_signed_mv"]


def test_pedestal_gate_rising_edge_fails_on_each_channel(tmp_path):
    run = reopened()
    comparisons = checked(run, tmp_path, run.figures(edge="rise"), steps=run.steps(edge="rise"))
    assert failed(comparisons) == sorted(indexed("pedestal_after") + indexed("pedestal_gate")
                                         + ["pedestal_mv", "pedestal_signed_mv"])


def test_pedestal_gate_rising_edge_on_settled_out_fails(tmp_path):
    run = reopened()
    run.settle = 0.5e-9
    comparisons = checked(run, tmp_path, run.figures(edge="rise"), steps=run.steps(edge="rise"))
    assert failed(comparisons) == indexed("pedestal_gate")


def test_pedestal_after_taken_late_fails(tmp_path):
    run = PedestalRun()
    steps = run.steps()
    late = replaced(steps, 4, "after", run.out(4, steps[4]["gate"] + 21e-9))
    assert failed(checked(run, tmp_path, steps=late)) == ["pedestal_after[4]"]


@pytest.mark.parametrize("share, passes", [(0.9, True), (-0.9, True), (1.1, False), (-1.1, False)])
@pytest.mark.parametrize("name", ["gate", "before", "after"])
def test_pedestal_step_tolerance_edge(tmp_path, name, share, passes):
    run = PedestalRun()
    figure = f"pedestal_{name}[5]"
    reference = by_figure(checked(run, tmp_path))[figure]
    if name == "gate":
        assert reference.bound == 1e-12
    shifted = exact(reference.recomputed + share * reference.bound)
    comparisons = checked(run, tmp_path, steps=replaced(run.steps(), 5, name, shifted))
    assert failed(comparisons) == ([] if passes else [figure])


PEDESTAL_LINES = {
    "gate_missing": (lambda steps: replaced(steps, 7, "gate", None), (),
                     r"figure gate is printed 7 times, 8 expected"),
    "after_missing_everywhere": (lambda steps: [dict(step, after=None) for step in steps], (),
                                 r"figure after is missing"),
    "after_doubled": (lambda steps: steps, ("after               =  8.981260e-01",),
                      r"figure after is printed 9 times, 8 expected"),
    "out_of_order": (lambda steps: steps[:2] + [{"before": steps[2]["before"], "gate": steps[2]["gate"],
                                                 "after": steps[2]["after"]}] + steps[3:], (),
                     r":\d+: figure before in place of gate of step 3"),
    "after_with_at": (lambda steps: replaced(steps, 1, "after", "8.981260e-01 at=  2.229469e-08"), (),
                      r":\d+: figure after is followed by 'at=  2.229469e-08', nothing expected"),
    "gate_not_a_number": (lambda steps: replaced(steps, 0, "gate", "nan"), (),
                          r":\d+: figure gate is not a number: 'nan'"),
    "gate_with_unit": (lambda steps: replaced(steps, 0, "gate", "2.300000e-09 s"), (),
                       r":\d+: figure gate is followed by 's'"),
}


@pytest.mark.parametrize("case", PEDESTAL_LINES)
def test_pedestal_broken_step_line_fails(tmp_path, case):
    change, extra, message = PEDESTAL_LINES[case]
    run = PedestalRun()
    with pytest.raises(CheckError, match=r"pedestal_tt.log.*" + message):
        checked(run, tmp_path, steps=change(run.steps()), extra=extra)


@pytest.mark.parametrize("share, passes", [(0.9, True), (1.1, False)])
def test_pedestal_pick_tolerance_edge(tmp_path, share, passes):
    run = pedestal_worst_at(1, 6, -1)
    worst = abs(run.jumps()[1])
    allowed = max(TOLERANCES["pedestal_mv"].relative * worst, TOLERANCES["pedestal_mv"].floor)
    run.jump[6] = run.jump[1] * (1 - share * allowed / worst)
    comparison = by_figure(checked(run, tmp_path, {"pedestal_channel": 6}))["pedestal_channel"]
    assert comparison.passed is passes


def test_pedestal_edge_at_other_time_fails(tmp_path):
    run = PedestalRun()
    run.edge = [(0, 1.8), (3e-9, 1.8), (3.2e-9, 0.0), (25e-9, 0.0)]
    with pytest.raises(CheckError, match=r"pedestal.txt:\d+: v\(edge\) starts to fall after 3e-09 s, not at 2e-09 s"):
        checked(run, tmp_path)


def test_pedestal_rising_select_edge_fails(tmp_path):
    run = PedestalRun()
    run.edge = [(0, 0.0), (2e-9, 0.0), (2.2e-9, 1.8), (25e-9, 1.8)]
    with pytest.raises(CheckError, match=r"v\(edge\) rises"):
        checked(run, tmp_path)


def test_pedestal_gate_without_fall_fails(tmp_path):
    run = PedestalRun()
    run.enable = [(0, 1.8), (25e-9, 1.8)]
    unmeasured(run, tmp_path)
    with pytest.raises(CheckError, match=r"pedestal.txt:1: no fall through 0.9"):
        benches.pedestal(str(tmp_path))


def test_pedestal_settling_past_the_run_fails(tmp_path):
    run = PedestalRun()
    run.times = [time for time in run.times if time <= 22e-9]
    unmeasured(run, tmp_path)
    with pytest.raises(CheckError, match=r"pedestal.txt:1: .* lies outside the scale"):
        benches.pedestal(str(tmp_path))


def test_pedestal_enable_of_other_channel_fails(tmp_path):
    run = PedestalRun()
    run.write(tmp_path)
    edited(run.data_path(tmp_path), lambda lines: [lines[0].replace("xch0", "xch5")] + lines[1:])
    with pytest.raises(CheckError, match=r"pedestal.txt:1: v\(xdut.xmux.xch5.en\) in the block of channel 0"):
        benches.pedestal(str(tmp_path))


def test_pedestal_missing_channel_fails(tmp_path):
    run = PedestalRun()
    del run.jump[7]
    with pytest.raises(CheckError, match=r"no block for channel 7"):
        checked(run, tmp_path)


# ----------------------------------------------------------------------------
# leakage
# ----------------------------------------------------------------------------

def leakage_worst_at(first, second):
    run = LeakageRun()
    run.current[first] = -9e-11
    run.current[second] = 8e-11
    return run


@pytest.mark.parametrize("worst, other", [((1, 0.0), (6, 1.8)), ((6, 1.8), (1, 0.0))])
def test_leakage_greatest_either_order(tmp_path, worst, other):
    run = leakage_worst_at(worst, other)
    comparisons = by_figure(checked(run, tmp_path))
    assert comparisons["leakage_channel"].recomputed == worst[0]
    assert comparisons["leakage_level_v"].recomputed == worst[1]
    assert comparisons["leakage_signed_na"].recomputed == pytest.approx(-0.09)
    assert failed(comparisons.values()) == []


@pytest.mark.parametrize("worst, other", [((1, 0.0), (6, 1.8)), ((6, 1.8), (1, 0.0))])
def test_leakage_greatest_signed_in_place_of_size_fails(tmp_path, worst, other):
    run = leakage_worst_at(worst, other)
    planted = {"leakage_na": 0.08, "leakage_channel": other[0], "leakage_level_v": other[1],
               "leakage_signed_na": 0.08}
    assert failed(checked(run, tmp_path, planted)) == ["leakage_channel", "leakage_level_v", "leakage_na"]


def test_leakage_swapped_sign_fails(tmp_path):
    run = LeakageRun()
    planted = run.figures()
    planted["leakage_signed_na"] = -planted["leakage_signed_na"]
    assert failed(checked(run, tmp_path, planted)) == ["leakage_signed_na"]


def test_leakage_wrong_level_fails(tmp_path):
    run = leakage_worst_at((1, 0.0), (6, 1.8))
    comparisons = checked(run, tmp_path, {"leakage_level_v": 1.8})
    assert failed(comparisons) == ["leakage_level_v", "leakage_signed_na"]


@pytest.mark.parametrize("share, passes", [(0.9, True), (1.1, False)])
def test_leakage_pick_tolerance_edge(tmp_path, share, passes):
    run = leakage_worst_at((1, 0.0), (6, 1.8))
    run.current[(6, 1.8)] = 9e-11 * (1 - share * TOLERANCES["leakage_na"].relative)
    comparisons = by_figure(checked(run, tmp_path, {"leakage_channel": 6, "leakage_level_v": 1.8}))
    assert comparisons["leakage_channel"].passed is passes
    assert comparisons["leakage_level_v"].passed is passes


def test_leakage_missing_pair_fails(tmp_path):
    run = LeakageRun()
    del run.current[(5, 1.8)]
    with pytest.raises(CheckError, match=r"leakage.txt: no row for channel 5 at 1.8 V"):
        checked(run, tmp_path)


def test_leakage_out_on_same_rail_fails(tmp_path):
    run = LeakageRun()
    run.out[(2, 0.0)] = 0.0
    with pytest.raises(CheckError, match=r"leakage.txt:10: out at 0 V with the pin at 0 V, not on the opposite rail"):
        checked(run, tmp_path)


def test_leakage_pin_between_rails_fails(tmp_path):
    run = LeakageRun()
    run.current[(3, 0.9)] = run.current.pop((3, 1.8))
    with pytest.raises(CheckError, match=r"leakage.txt:\d+: pin at 0.9 V, 0 or 1.8 V expected"):
        checked(run, tmp_path)


def test_leakage_repeated_pair_fails(tmp_path):
    run = LeakageRun()
    run.write(tmp_path)
    edited(run.data_path(tmp_path), lambda lines: lines + lines[:2])
    with pytest.raises(CheckError, match=r"leakage.txt:34: channel 0 at 0 V repeats"):
        benches.leakage(str(tmp_path))


def test_leakage_block_of_two_rows_fails(tmp_path):
    run = LeakageRun()
    run.write(tmp_path)
    edited(run.data_path(tmp_path), lambda lines: lines[:2] + lines[1:])
    with pytest.raises(CheckError, match=r"leakage.txt:1: 2 rows, one expected"):
        benches.leakage(str(tmp_path))


def test_leakage_corner_is_chosen(tmp_path):
    hot = leakage_worst_at((1, 0.0), (6, 1.8))
    hot.write(tmp_path, corner="ff_hot")
    LeakageRun().write(tmp_path, corner="tt", worker="worker_1")
    assert failed(benches.leakage(str(tmp_path), "ff_hot")) == []
    assert by_figure(benches.leakage(str(tmp_path), "ff_hot"))["leakage_channel"].recomputed == 1
    assert by_figure(benches.leakage(str(tmp_path), "tt"))["leakage_channel"].recomputed == 7


# ----------------------------------------------------------------------------
# energy
# ----------------------------------------------------------------------------

def energy_worst_at(channel, other):
    run = EnergyRun()
    run.scale = {number: 1.0 for number in range(8)}
    run.scale[channel] = 2.0
    run.scale[other] = 1.8
    return run


@pytest.mark.parametrize("worst, other", [(1, 6), (6, 1)])
def test_energy_greatest_either_order(tmp_path, worst, other):
    run = energy_worst_at(worst, other)
    comparisons = by_figure(checked(run, tmp_path))
    assert comparisons["energy_from"].recomputed == worst
    assert comparisons["energy_to"].recomputed == worst + 1
    assert failed(comparisons.values()) == []


@pytest.mark.parametrize("worst, other", [(1, 6), (6, 1)])
def test_energy_runner_up_fails(tmp_path, worst, other):
    run = energy_worst_at(worst, other)
    planted = {"energy_from": other, "energy_to": other + 1}
    assert failed(checked(run, tmp_path, planted)) == ["energy_from", "energy_to"]


def test_energy_doubled_integral_fails(tmp_path):
    run = EnergyRun()
    assert failed(checked(run, tmp_path, run.figures(factor=2.0))) == ["energy_pj"]


def test_energy_rising_edge_taken_for_falling_fails(tmp_path):
    run = EnergyRun()
    run.old = [(0, 1.8), (2e-9, 1.8), (2.2e-9, 0.0), (12e-9, 0.0), (12.2e-9, 1.8), (24e-9, 1.8)]
    assert failed(checked(run, tmp_path)) == []
    assert failed(checked(run, tmp_path, run.figures(opening=("old", "rise")))) == ["energy_pj"]


def test_energy_window_opened_on_new_select_fails(tmp_path):
    run = EnergyRun()
    assert failed(checked(run, tmp_path, run.figures(opening=("new", "rise")))) == ["energy_pj"]


def test_energy_window_opened_half_a_nanosecond_late_fails(tmp_path):
    run = EnergyRun()
    comparisons = checked(run, tmp_path, run.figures(lead=0.5e-9), steps=run.steps(lead=0.5e-9))
    assert failed(comparisons) == indexed("energy_window_start")


def test_energy_falling_measured_on_new_select_fails(tmp_path):
    run = EnergyRun()
    opening = ("new", "rise")
    comparisons = checked(run, tmp_path, run.figures(opening=opening), steps=run.steps(opening=opening))
    assert failed(comparisons) == sorted(indexed("energy_falling") + indexed("energy_window_start")
                                         + ["energy_pj"])


def test_energy_window_started_on_new_select_fails(tmp_path):
    run = EnergyRun()
    opening = ("new", "rise")
    steps = [dict(step, drawn=swapped["drawn"])
             for step, swapped in zip(run.steps(), run.steps(opening=opening))]
    comparisons = checked(run, tmp_path, run.figures(opening=opening), steps=steps)
    assert failed(comparisons) == sorted(indexed("energy_window_start") + ["energy_pj"])


def test_energy_window_closed_on_old_select_fails(tmp_path):
    run = EnergyRun()
    steps = run.steps()
    planted = drawn_with(steps, 6, 2, steps[6]["falling"] + 20e-9)
    assert failed(checked(run, tmp_path, steps=planted)) == ["energy_window_stop[6]"]


ENERGY_STEPS = {"energy_falling": ("falling", None), "energy_rising": ("rising", None),
                "energy_window_start": ("drawn", 1), "energy_window_stop": ("drawn", 2)}


@pytest.mark.parametrize("share, passes", [(0.9, True), (-0.9, True), (1.1, False), (-1.1, False)])
@pytest.mark.parametrize("figure", ENERGY_STEPS)
def test_energy_step_tolerance_edge(tmp_path, figure, share, passes):
    run = EnergyRun()
    reference = by_figure(checked(run, tmp_path))[f"{figure}[3]"]
    assert reference.bound == 1e-12
    shifted = exact(reference.recomputed + share * reference.bound)
    name, part = ENERGY_STEPS[figure]
    if part is None:
        steps = replaced(run.steps(), 3, name, shifted)
    else:
        steps = drawn_with(run.steps(), 3, part, shifted)
    comparisons = checked(run, tmp_path, steps=steps)
    assert failed(comparisons) == ([] if passes else [f"{figure}[3]"])


DRAWN = "drawn               =  1.39128e-12 from=  1.10000e-09 to=  2.31000e-08"

ENERGY_LINES = {
    "drawn_count_7": (lambda steps: replaced(steps, 7, "drawn", None), (),
                      r"figure drawn is printed 7 times, 8 expected"),
    "drawn_missing_in_between": (lambda steps: replaced(steps, 2, "drawn", None), (),
                                 r"figure drawn is printed 7 times, 8 expected"),
    "drawn_doubled": (lambda steps: steps, (DRAWN,), r"figure drawn is printed 9 times, 8 expected"),
    "rising_missing_everywhere": (lambda steps: [dict(step, rising=None) for step in steps], (),
                                  r"figure rising is missing"),
    "out_of_order": (lambda steps: steps[:4] + [{"rising": steps[4]["rising"], "falling": steps[4]["falling"],
                                                 "drawn": steps[4]["drawn"]}] + steps[5:], (),
                     r":\d+: figure rising in place of falling of step 5"),
    "trailer_missing": (lambda steps: replaced(steps, 3, "drawn", "1.39128e-12"), (),
                        r":\d+: figure drawn is not followed by from= and to="),
    "to_missing": (lambda steps: replaced(steps, 3, "drawn", "1.39128e-12 from=  1.10000e-09"), (),
                   r":\d+: figure drawn is followed by 'from=  1.10000e-09', from= and to= expected"),
    "trailer_swapped": (lambda steps: replaced(steps, 3, "drawn", "1.39128e-12 to=  2.31000e-08 from=  1.10000e-09"),
                        (), r":\d+: figure drawn is followed by 'to=.*', from= and to= expected"),
    "from_not_a_number": (lambda steps: drawn_with(steps, 3, 1, "nan"), (),
                          r":\d+: from= of figure drawn is not a number: 'nan'"),
    "to_out_of_range": (lambda steps: drawn_with(steps, 3, 2, "1e999"), (),
                        r":\d+: to= of figure drawn is not a number: '1e999'"),
    "trailer_without_equals": (lambda steps: replaced(steps, 3, "drawn", "1.39128e-12 from 1.1e-09 to 2.31e-08"), (),
                               r":\d+: figure drawn is followed by 'from 1.1e-09 to 2.31e-08'"),
    "trailer_on_falling": (lambda steps: replaced(steps, 0, "falling", "2.100000e-09 at=  2.100000e-09"), (),
                           r":\d+: figure falling is followed by 'at=  2.100000e-09', nothing expected"),
    "falling_not_a_number": (lambda steps: replaced(steps, 0, "falling", "-nan"), (),
                             r":\d+: figure falling is not a number: '-nan'"),
}


@pytest.mark.parametrize("case", ENERGY_LINES)
def test_energy_broken_step_line_fails(tmp_path, case):
    change, extra, message = ENERGY_LINES[case]
    run = EnergyRun()
    with pytest.raises(CheckError, match=r"energy_tt.log.*" + message):
        checked(run, tmp_path, steps=change(run.steps()), extra=extra)


def test_energy_wrong_pair_fails(tmp_path):
    run = energy_worst_at(1, 6)
    assert failed(checked(run, tmp_path, {"energy_to": 5})) == ["energy_to"]


@pytest.mark.parametrize("share, passes", [(0.9, True), (1.1, False)])
def test_energy_pick_tolerance_edge(tmp_path, share, passes):
    run = energy_worst_at(1, 6)
    run.scale[6] = 2.0 * (1 - share * TOLERANCES["energy_pj"].relative)
    comparisons = by_figure(checked(run, tmp_path, {"energy_from": 6, "energy_to": 7}))
    assert comparisons["energy_from"].passed is passes
    assert comparisons["energy_to"].passed is passes


def test_energy_missing_change_fails(tmp_path):
    run = EnergyRun()
    run.changes.remove((7, 0))
    with pytest.raises(CheckError, match=r"energy.txt: no block for the change from 7 to 0"):
        checked(run, tmp_path)


def test_energy_foreign_change_fails(tmp_path):
    run = EnergyRun()
    run.changes.append((3, 5))
    with pytest.raises(CheckError, match=r"energy.txt:\d+: change from 3 to 5 is not one of the bench's"):
        checked(run, tmp_path)


def test_energy_new_select_without_rise_fails(tmp_path):
    run = EnergyRun()
    run.new = [(0, 0.0), (24e-9, 0.0)]
    unmeasured(run, tmp_path)
    with pytest.raises(CheckError, match=r"energy.txt:1: no rise through 0.9"):
        benches.energy(str(tmp_path))


def test_energy_select_of_other_channel_fails(tmp_path):
    run = EnergyRun()
    run.write(tmp_path)
    edited(run.data_path(tmp_path), lambda lines: [lines[0].replace("v(sel1)", "v(sel2)")] + lines[1:])
    with pytest.raises(CheckError, match=r"energy.txt:1: v\(sel2\) in the block of channel 1"):
        benches.energy(str(tmp_path))


def test_energy_window_past_the_run_fails(tmp_path):
    run = EnergyRun()
    run.times = [time for time in run.times if time <= 23e-9]
    unmeasured(run, tmp_path)
    with pytest.raises(CheckError, match=r"energy.txt:1: .* lies outside the scale"):
        benches.energy(str(tmp_path))


def test_energy_time_stepping_back_fails(tmp_path):
    run = EnergyRun()
    run.write(tmp_path)
    edited(run.data_path(tmp_path), lambda lines: lines[:10] + [lines[11], lines[10]] + lines[12:])
    with pytest.raises(CheckError, match=r"energy.txt:12: time steps back"):
        benches.energy(str(tmp_path))


# ----------------------------------------------------------------------------
# mismatch
# ----------------------------------------------------------------------------

def mismatch_checked(tmp_path, run, summary=None, head=()):
    folder, path = run.write(tmp_path, summary, head)
    return benches.mismatch(folder, path)


def test_mismatch_good_run_passes(tmp_path):
    comparisons = mismatch_checked(tmp_path, MismatchRun())
    assert failed(comparisons) == []
    assert len(comparisons) == 43


def test_mismatch_population_sigma_fails(tmp_path):
    run = MismatchRun()
    population = statistics.pstdev([float(printed(run.delta(seed))) for seed in run.seeds])
    comparisons = mismatch_checked(tmp_path, run, run.summary(sigma=population))
    assert failed(comparisons) == ["delta_sigma_pct"]


@pytest.mark.parametrize("share, passes", [(0.9, True), (-0.9, True), (1.1, False), (-1.1, False)])
@pytest.mark.parametrize("figure, key", [("delta_sigma_pct", "sigma"), ("delta_mean_pct", "mean")])
def test_mismatch_tolerance_edge(tmp_path, figure, key, share, passes):
    run = MismatchRun()
    reference = by_figure(mismatch_checked(tmp_path, run))[figure]
    shifted = reference.recomputed + share * reference.bound
    comparison = by_figure(mismatch_checked(tmp_path, run, run.summary(**{key: shifted})))[figure]
    assert comparison.passed is passes


@pytest.mark.parametrize("share, passes", [(0.9, True), (1.1, False)])
def test_mismatch_sample_tolerance_edge(tmp_path, share, passes):
    run = MismatchRun()
    reference = by_figure(mismatch_checked(tmp_path, run))["ron_delta_pct[5]"]
    run.sample_figures[5] = {"ron_delta_pct": exact(reference.recomputed + share * reference.bound)}
    assert by_figure(mismatch_checked(tmp_path, run))["ron_delta_pct[5]"].passed is passes


def test_mismatch_swapped_sign_of_sample_fails(tmp_path):
    run = MismatchRun()
    run.sample_figures[9] = {"ron_delta_pct": printed(-run.delta(9))}
    assert failed(mismatch_checked(tmp_path, run)) == ["ron_delta_pct[9]"]


@pytest.mark.parametrize("count", [39, 41])
def test_mismatch_count_fails(tmp_path, count):
    run = MismatchRun()
    assert failed(mismatch_checked(tmp_path, run, run.summary(count=count))) == ["sample_count"]


def test_mismatch_repeated_seed_fails(tmp_path):
    run = MismatchRun()
    run.seeds[20] = 3
    with pytest.raises(CheckError, match=r"share_1.log:\d+: sample 3 is given twice"):
        mismatch_checked(tmp_path, run)


def test_mismatch_lost_seed_fails(tmp_path):
    run = MismatchRun()
    run.seeds.remove(12)
    with pytest.raises(CheckError, match=r"seeds run from 1 to 40 without 12"):
        mismatch_checked(tmp_path, run)


def test_mismatch_sample_without_figure_fails(tmp_path):
    run = MismatchRun()
    run.sample_figures[17] = {"ron7_ohm": None}
    with pytest.raises(CheckError, match=r"share_1.log:\d+ \(sample 17\): figure ron7_ohm is missing"):
        mismatch_checked(tmp_path, run)


def test_mismatch_sample_figure_twice_fails(tmp_path):
    run = MismatchRun()
    run.extra[30] = ["ron0_ohm = 5.46e+01"]
    with pytest.raises(CheckError, match=r"\(sample 30\): figure ron0_ohm is printed 2 times"):
        mismatch_checked(tmp_path, run)


def test_mismatch_figure_before_first_sample_fails(tmp_path):
    with pytest.raises(CheckError, match=r"share_0.log:\d+: figure ron0_ohm before the first sample"):
        mismatch_checked(tmp_path, MismatchRun(), head=["ron0_ohm = 5.46e+01"])


def test_mismatch_nan_sample_fails(tmp_path):
    run = MismatchRun()
    run.sample_figures[2] = {"ron_delta_pct": "nan"}
    with pytest.raises(CheckError, match=r"share_0.log:\d+: figure ron_delta_pct is not a number: 'nan'"):
        mismatch_checked(tmp_path, run)


def test_mismatch_missing_summary_fails(tmp_path):
    folder, path = MismatchRun().write(tmp_path)
    os.remove(path)
    with pytest.raises(CheckError, match=r"mismatch.out: no such file"):
        benches.mismatch(folder, path)


def test_mismatch_without_shares_fails(tmp_path):
    os.makedirs(tmp_path / "mismatch")
    with pytest.raises(CheckError, match=r"no share_\*.log"):
        benches.mismatch(str(tmp_path / "mismatch"), str(tmp_path / "mismatch.out"))


def test_mismatch_single_sample_fails(tmp_path):
    run = MismatchRun(samples=1, shares=1)
    row = {"count": 1, "mean": 0.0, "sigma": 0.5, "least": 0.0, "greatest": 0.0}
    with pytest.raises(CheckError, match=r"1 values, at least 2 needed"):
        mismatch_checked(tmp_path, run, row)
