# ----------------------------------------------------------------------------
# test_waveforms.py    Readers of wrdata files, logs and the summary
# ----------------------------------------------------------------------------

import pytest

from crosscheck.waveforms import CheckError, read_blocks, read_figures, read_samples, read_steps, read_summary
from synthetic import summary_text, write

HEADER = [r"time", r"v\(out\)", r"step_channel"]
GOOD = """ time            v(out)          step_channel
 0.00000000e+00  9.00000000e-01  0.00000000e+00
 1.00000000e-09  8.99000000e-01  0.00000000e+00
 time            v(out)          step_channel
 0.00000000e+00  9.00000000e-01  1.00000000e+00
 1.00000000e-09 -8.99000000e-01  1.00000000e+00
"""


def blocks_of(tmp_path, text):
    return read_blocks(write(str(tmp_path / "wave.txt"), text), HEADER)


def figures_of(tmp_path, lines, names=("ron_max_ohm",)):
    path = write(str(tmp_path / "bench_tt.log"), "\n".join(lines) + "\n")
    return read_figures(path, list(names))


# ----------------------------------------------------------------------------
# wrdata
# ----------------------------------------------------------------------------

def test_blocks_are_split_at_each_header(tmp_path):
    blocks = blocks_of(tmp_path, GOOD)
    assert [block.line for block in blocks] == [1, 4]
    assert blocks[1].column(1).tolist() == [0.9, -0.899]
    assert blocks[1].constant(2) == 1
    assert blocks[1].where(1) == f"{tmp_path / 'wave.txt'}:6"


def test_complex_column_names_repeat(tmp_path):
    text = " frequency v(out) v(out)\n 1.0e+03 1.0e+00 -2.0e-06\n"
    path = write(str(tmp_path / "ac.txt"), text)
    blocks = read_blocks(path, [r"frequency", r"v\(out\)", r"v\(out\)"])
    assert blocks[0].data.shape == (1, 3)


@pytest.mark.parametrize("text, message", [
    (GOOD.replace("8.99000000e-01  0.0", "abc  0.0", 1), r"wave.txt:3: 'abc' is not a number"),
    (GOOD.replace("8.99000000e-01  0.0", "nan  0.0", 1), r"wave.txt:3: 'nan' is not a number"),
    (GOOD.replace("8.99000000e-01  0.0", "inf  0.0", 1), r"wave.txt:3: 'inf' is not a number"),
    (GOOD.replace(" 8.99000000e-01 ", " ", 1), r"wave.txt:3: 2 fields under 3 names"),
    (GOOD.replace("9.00000000e-01  0.0", "9.00000000e-01 1.0 0.0", 1), r"wave.txt:2: 4 fields under 3 names"),
    (GOOD.replace("v(out)", "v(in)", 1), r"wave.txt:1: unexpected header"),
    (GOOD.replace("step_channel", "step_channel extra", 1), r"wave.txt:1: unexpected header"),
    (GOOD.split("\n", 1)[1], r"wave.txt:1: numbers before the first header"),
    (GOOD.replace("0.00000000e+00\n time", "0.00000000e+00\n\n time", 1), r"wave.txt:4: blank line"),
    (" time v(out) step_channel\n" + GOOD, r"wave.txt:1: block with no rows"),
    (GOOD + " time v(out) step_channel\n", r"wave.txt:7: block with no rows"),
    ("", r"wave.txt: no data"),
    (GOOD.replace("1.00000000e-09  8.99", "1e999  8.99", 1), r"wave.txt:3: value out of range"),
])
def test_broken_wrdata_fails(tmp_path, text, message):
    with pytest.raises(CheckError, match=message):
        blocks_of(tmp_path, text)


def test_empty_column_fails(tmp_path):
    rows = GOOD.splitlines()
    cut = [rows[0]] + [" ".join(row.split()[:2]) for row in rows[1:3]] + rows[3:]
    with pytest.raises(CheckError, match=r"wave.txt:2: 2 fields under 3 names"):
        blocks_of(tmp_path, "\n".join(cut) + "\n")


def test_missing_wrdata_fails(tmp_path):
    with pytest.raises(CheckError, match=r"wave.txt: no such file"):
        read_blocks(str(tmp_path / "wave.txt"), HEADER)


def test_channel_changing_within_block_fails(tmp_path):
    blocks = blocks_of(tmp_path, GOOD.replace("8.99000000e-01  0.00000000e+00", "8.99000000e-01  2.00000000e+00"))
    with pytest.raises(CheckError, match=r"wave.txt:3: step_channel changes within the block"):
        blocks[0].constant(2)


def test_channel_not_whole_fails(tmp_path):
    blocks = blocks_of(tmp_path, GOOD.replace("1.00000000e+00", "1.50000000e+00"))
    with pytest.raises(CheckError, match=r"wave.txt:5: step_channel 1.5 is not a whole number"):
        blocks[1].constant(2)


# ----------------------------------------------------------------------------
# Log figures
# ----------------------------------------------------------------------------

NOISE = ["Doing analysis at TEMP = 27.000000 and TNOM = 27.000000",
         "crossing            =  5.142375e+08",
         "Warning: ron_max_ohm is printed below"]


def test_figure_is_read_among_other_lines(tmp_path):
    found = figures_of(tmp_path, NOISE + ["ron_max_ohm = 1.171362e+02"])
    assert found["ron_max_ohm"].value == pytest.approx(117.1362)
    assert found["ron_max_ohm"].line == 4


def test_meas_trailer_is_accepted(tmp_path):
    found = figures_of(tmp_path, ["drawn               =  1.39128e-12 from=  1.10000e-09 to=  2.31000e-08"],
                       ["drawn"])
    assert found["drawn"].value == pytest.approx(1.39128e-12)


@pytest.mark.parametrize("lines, message", [
    (NOISE, r"bench_tt.log: figure ron_max_ohm is missing"),
    (["ron_max_ohm = 1.0", "ron_max_ohm = 1.0"], r"bench_tt.log: figure ron_max_ohm is printed 2 times \(lines 1, 2\)"),
    (["ron_max_ohm = nan"], r"bench_tt.log:1: figure ron_max_ohm is not a number: 'nan'"),
    (["ron_max_ohm = -inf"], r"bench_tt.log:1: figure ron_max_ohm is not a number: '-inf'"),
    (["ron_max_ohm = 1e999"], r"bench_tt.log:1: figure ron_max_ohm is out of range"),
    (["ron_max_ohm = abc"], r"bench_tt.log:1: figure ron_max_ohm is not a number: 'abc'"),
    (["ron_max_ohm ="], r"bench_tt.log:1: figure ron_max_ohm is not a number: ''"),
    (["ron_max_ohm = 1.0 ohm"], r"bench_tt.log:1: figure ron_max_ohm is followed by 'ohm'"),
    (["ron_max_ohm 1.0"], r"bench_tt.log:1: unparsed figure line"),
])
def test_broken_figure_fails(tmp_path, lines, message):
    with pytest.raises(CheckError, match=message):
        figures_of(tmp_path, lines)


def test_missing_log_fails(tmp_path):
    with pytest.raises(CheckError, match=r"none_tt.log: no such file"):
        read_figures(str(tmp_path / "none_tt.log"), ["ron_max_ohm"])


# ----------------------------------------------------------------------------
# Figures of each step
# ----------------------------------------------------------------------------

STEP = ["falling             =  2.100000e-09",
        "rising              =  3.100000e-09",
        "drawn               =  1.39128e-12 from=  1.10000e-09 to=  2.31000e-08"]


def steps_of(tmp_path, lines, count=2):
    path = write(str(tmp_path / "energy_tt.log"), "\n".join(lines) + "\n")
    return read_steps(path, ["falling", "rising", "drawn"], count, {"drawn": ["from", "to"]})


def test_steps_are_read_in_turn(tmp_path):
    steps = steps_of(tmp_path, NOISE + STEP + NOISE + STEP)
    assert len(steps) == 2
    assert steps[1]["falling"].line == 10
    assert steps[1]["drawn"].value == pytest.approx(1.39128e-12)
    assert steps[1]["drawn"].trailer == {"from": pytest.approx(1.1e-9), "to": pytest.approx(2.31e-8)}
    assert steps[0]["rising"].trailer == {}


@pytest.mark.parametrize("lines, message", [
    (STEP, r"energy_tt.log: figure falling is printed once, 2 expected \(lines 1\)"),
    (STEP * 3, r"energy_tt.log: figure falling is printed 3 times, 2 expected"),
    (NOISE, r"energy_tt.log: figure falling is missing"),
    (STEP + STEP[1:2] + STEP[0:1] + STEP[2:], r"energy_tt.log:4: figure rising in place of falling of step 2"),
    (STEP + [STEP[0], STEP[1], "drawn = 1.4e-12"], r"energy_tt.log:6: figure drawn is not followed by from= and to="),
    (STEP + [STEP[0], STEP[1], "drawn = 1.4e-12 from= 1e-09 to= 2e-08 at= 3e-08"],
     r"energy_tt.log:6: figure drawn is followed by 'from= 1e-09 to= 2e-08 at= 3e-08', from= and to= expected"),
    (STEP + [STEP[0], STEP[1], "drawn = 1.4e-12 from= 1e-09 to= x"], r"energy_tt.log:6: to= of figure drawn is not a number: 'x'"),
    (STEP + [STEP[0] + " at= 2e-09", STEP[1], STEP[2]],
     r"energy_tt.log:4: figure falling is followed by 'at= 2e-09', nothing expected"),
])
def test_broken_steps_fail(tmp_path, lines, message):
    with pytest.raises(CheckError, match=message):
        steps_of(tmp_path, lines)


# ----------------------------------------------------------------------------
# Sample logs
# ----------------------------------------------------------------------------

NAMES = ["ron0_ohm", "ron7_ohm"]


def sample(seed, first=54.3, second=54.7):
    return [f"@sample {seed}", f"ron0_ohm = {first}", f"ron7_ohm = {second}"]


def samples_of(tmp_path, *shares):
    paths = [write(str(tmp_path / f"share_{index}.log"), "\n".join(lines) + "\n")
             for index, lines in enumerate(shares)]
    return read_samples(paths, NAMES)


def test_samples_are_read_over_shares(tmp_path):
    found = samples_of(tmp_path, sample(1) + sample(2, 55.0), sample(3))
    assert sorted(found) == [1, 2, 3]
    assert found[2]["ron0_ohm"].value == 55.0


@pytest.mark.parametrize("shares, message", [
    ((sample(1), sample(1)), r"share_1.log:1: sample 1 is given twice"),
    ((sample(1) + sample(1),), r"share_0.log:4: sample 1 is given twice"),
    ((sample(1)[:2],), r"share_0.log:1 \(sample 1\): figure ron7_ohm is missing"),
    ((sample(1) + ["ron7_ohm = 54.7"],), r"share_0.log:1 \(sample 1\): figure ron7_ohm is printed 2 times"),
    ((["ron0_ohm = 54.3"] + sample(1),), r"share_0.log:1: figure ron0_ohm before the first sample"),
    ((["@sample one"] + sample(1)[1:],), r"share_0.log:1: sample marker 'one' is not a whole number"),
    ((sample(1)[:2] + ["ron7_ohm = nan"],), r"share_0.log:3: figure ron7_ohm is not a number"),
    ((["no samples here"],), r"no samples"),
])
def test_broken_samples_fail(tmp_path, shares, message):
    with pytest.raises(CheckError, match=message):
        samples_of(tmp_path, *shares)


def test_no_sample_logs_fails():
    with pytest.raises(CheckError, match="no sample logs"):
        read_samples([], NAMES)


# ----------------------------------------------------------------------------
# Summary
# ----------------------------------------------------------------------------

ROW = {"count": 40, "mean": -0.101823, "sigma": 0.538932, "least": -1.06104, "greatest": 1.05483}


def test_summary_row_is_read(tmp_path):
    entry = read_summary(write(str(tmp_path / "mc.out"), summary_text(ROW)), "ron_delta_pct")
    assert entry["count"] == 40
    assert entry["sigma"] == pytest.approx(0.538932)


@pytest.mark.parametrize("text, message", [
    (summary_text(None), r"mc.out:1: figure ron_delta_pct has 0 rows"),
    (summary_text(ROW).replace("figure", "name", 1), r"mc.out: 0 summary tables"),
    (summary_text(ROW) + summary_text(ROW), r"mc.out: 2 summary tables"),
    (summary_text(dict(ROW, count=40.5)), r"mc.out:2: unreadable row"),
    (summary_text(ROW).replace("0.538932", "nan"), r"mc.out:1: figure ron_delta_pct has 0 rows"),
])
def test_broken_summary_fails(tmp_path, text, message):
    with pytest.raises(CheckError, match=message):
        read_summary(write(str(tmp_path / "mc.out"), text), "ron_delta_pct")


def test_summary_row_twice_fails(tmp_path):
    text = summary_text(ROW)
    lines = text.splitlines()
    text = "\n".join(lines[:2] + lines[1:]) + "\n"
    with pytest.raises(CheckError, match=r"mc.out:1: figure ron_delta_pct has 2 rows"):
        read_summary(write(str(tmp_path / "mc.out"), text), "ron_delta_pct")


def test_missing_summary_fails(tmp_path):
    with pytest.raises(CheckError, match=r"mc.out: no such file"):
        read_summary(str(tmp_path / "mc.out"), "ron_delta_pct")
