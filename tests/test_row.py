"""Sense-row decision figures on decision files of known answer."""

import pathlib

import pytest

from measure import row

CASES = pathlib.Path(__file__).resolve().parent / "cases"


def measure(name):
    print(f"measuring {name}")
    return row.figures(*row.read(CASES / name))


@pytest.mark.parametrize("case", ["row_slow_first.txt", "row_slow_last.txt"])
def test_slow_decision_is_the_worst_in_either_place(case):
    figures = measure(case)
    print(f"  errors {figures['row_errors']}, worst {figures['row_q_worst_pct']:.3f} %")
    assert figures["row_errors"] == 0
    assert figures["row_decisions"] == 16
    assert figures["row_q_worst_pct"] == pytest.approx(1.10 / 1.2 * 100, abs=1e-6)


def test_flipped_and_undecided_decisions_count():
    figures = measure("row_two_wrong.txt")
    print(f"  errors {figures['row_errors']}, worst {figures['row_q_worst_pct']:.3f} %")
    assert figures["row_errors"] == 2
    assert figures["row_q_worst_pct"] == pytest.approx((1 - 1.198 / 1.2) * 100, abs=1e-6)


def test_swapped_expectation_fails_every_decision(tmp_path):
    print("swapping the expected Q of every decision")
    lines = (CASES / "row_slow_first.txt").read_text().splitlines()
    swapped = lines[:2]
    for line in lines[2:]:
        amp, decision, want, q = line.split()
        swapped.append(f"{amp} {decision} {1 - int(want)} {q}")
    (tmp_path / row.DECISIONS).write_text("\n".join(swapped) + "\n")
    figures = row.figures(*row.read(tmp_path / row.DECISIONS))
    assert figures["row_errors"] == 16


def test_missing_decision_fails(tmp_path):
    print("dropping the last decision")
    lines = (CASES / "row_slow_first.txt").read_text().splitlines()
    (tmp_path / row.DECISIONS).write_text("\n".join(lines[:-1]) + "\n")
    with pytest.raises(row.MeasureError, match="no decision 1 of amplifier"):
        row.figures(*row.read(tmp_path / row.DECISIONS))


def test_one_sign_only_fails(tmp_path):
    print("asking amplifier 2 for the same Q twice")
    lines = (CASES / "row_slow_first.txt").read_text().splitlines()
    lines = [line.replace("2 1 0 ", "2 1 1 ") for line in lines]
    (tmp_path / row.DECISIONS).write_text("\n".join(lines) + "\n")
    with pytest.raises(row.MeasureError, match="both signs"):
        row.figures(*row.read(tmp_path / row.DECISIONS))


def test_garbled_line_fails(tmp_path):
    print("garbling one line")
    lines = (CASES / "row_slow_first.txt").read_text().splitlines()
    lines[5] = "3 0 1 nan-ish"
    (tmp_path / row.DECISIONS).write_text("\n".join(lines) + "\n")
    with pytest.raises(row.MeasureError, match="not four numbers"):
        row.read(tmp_path / row.DECISIONS)


def test_missing_file_fails(tmp_path):
    with pytest.raises(row.MeasureError, match="cannot read"):
        row.read(tmp_path / row.DECISIONS)


def test_main_exits_non_zero_without_decisions(tmp_path):
    assert row.main(["row", str(tmp_path)]) == 1


@pytest.mark.parametrize("case", ["row_wave.txt", "row_wave_reversed.txt"])
def test_slowest_delay_in_either_column_order(case):
    print(f"measuring {case}")
    figures = row.delay_figures(1.2, row.read_waves(CASES / case))
    print(f"  slowest {figures['row_sae_to_q_ns']:.3f} ns over {figures['row_q_turns']} turns")
    assert figures["row_sae_to_q_ns"] == pytest.approx(1.75, abs=1e-3)
    assert figures["row_q_turns"] == 15


def test_too_few_sae_pulses_fail():
    columns = row.read_waves(CASES / "row_wave.txt")
    print("judging a fourth read that SAE never gives")
    with pytest.raises(row.MeasureError, match="SAE rises 3 times"):
        row.delay_figures(1.2, columns, judged=(1, 3))


def test_missing_column_fails(tmp_path):
    print("dropping Q7 from the header and rows")
    lines = [" ".join(line.split()[:-1]) for line in (CASES / "row_wave.txt").read_text().splitlines()]
    (tmp_path / row.WAVES).write_text("\n".join(lines) + "\n")
    with pytest.raises(row.MeasureError, match="no column v\\(q7\\)"):
        row.read_waves(tmp_path / row.WAVES)


def test_garbled_waveform_fails(tmp_path):
    print("garbling one row")
    lines = (CASES / "row_wave.txt").read_text().splitlines()
    lines[40] = lines[40].replace("e", "x", 1)
    (tmp_path / row.WAVES).write_text("\n".join(lines) + "\n")
    with pytest.raises(row.MeasureError, match="not numbers"):
        row.read_waves(tmp_path / row.WAVES)


@pytest.mark.parametrize("case", ["row_offset.txt", "row_offset_reversed.txt"])
def test_offsets_in_either_order(case):
    print(f"measuring {case}")
    figures = row.offset_figures(row.read_offsets(CASES / case))
    print(f"  largest {figures['row_offset_max_mv']:.3f} mV, spread {figures['row_offset_spread_mv']:.3f} mV")
    assert figures["row_offset_max_mv"] == pytest.approx(4.25, abs=1e-6)
    assert figures["row_offset_spread_mv"] == pytest.approx(7.0, abs=1e-6)
    assert figures["row_offset0_mv"] == pytest.approx(1.0, abs=1e-6)
    assert figures["row_offset3_mv"] == pytest.approx(-4.25, abs=1e-6)
    assert figures["row_offset7_mv"] == pytest.approx(2.75, abs=1e-6)
    assert figures["row_offset_out_of_reach"] == 0


def test_offset_at_the_end_of_the_search_counts(tmp_path):
    print("moving amplifier 5's bracket to the top of the search")
    lines = (CASES / "row_offset.txt").read_text().splitlines()
    lines = [f"5 {row.OFFSET_RANGE - 0.0005} {row.OFFSET_RANGE}" if line.startswith("5 ") else line for line in lines]
    (tmp_path / row.OFFSETS).write_text("\n".join(lines) + "\n")
    figures = row.offset_figures(row.read_offsets(tmp_path / row.OFFSETS))
    assert figures["row_offset_out_of_reach"] == 1
    assert figures["row_offset_max_mv"] == pytest.approx(row.OFFSET_RANGE * 1e3 - 0.25, abs=1e-6)


def test_garbled_offset_fails(tmp_path):
    print("garbling one bracket")
    lines = (CASES / "row_offset.txt").read_text().splitlines()
    lines[4] = "3 -0.0045 x0.004"
    (tmp_path / row.OFFSETS).write_text("\n".join(lines) + "\n")
    with pytest.raises(row.MeasureError, match="not three numbers"):
        row.read_offsets(tmp_path / row.OFFSETS)


def test_inverted_bracket_fails(tmp_path):
    print("swapping low and high of amplifier 2")
    lines = (CASES / "row_offset.txt").read_text().splitlines()
    lines[3] = "2 0.00125 0.00075"
    (tmp_path / row.OFFSETS).write_text("\n".join(lines) + "\n")
    with pytest.raises(row.MeasureError, match="higher high"):
        row.read_offsets(tmp_path / row.OFFSETS)


def test_missing_or_repeated_offset_fails(tmp_path):
    lines = (CASES / "row_offset.txt").read_text().splitlines()
    print("dropping amplifier 7")
    (tmp_path / row.OFFSETS).write_text("\n".join(lines[:-1]) + "\n")
    with pytest.raises(row.MeasureError, match="no offset of amplifier 7"):
        row.read_offsets(tmp_path / row.OFFSETS)
    print("listing amplifier 0 twice")
    (tmp_path / row.OFFSETS).write_text("\n".join(lines + [lines[1]]) + "\n")
    with pytest.raises(row.MeasureError, match="listed twice"):
        row.read_offsets(tmp_path / row.OFFSETS)


def test_offsets_without_header_fail(tmp_path):
    lines = (CASES / "row_offset.txt").read_text().splitlines()
    (tmp_path / row.OFFSETS).write_text("\n".join(lines[1:]) + "\n")
    with pytest.raises(row.MeasureError, match="no column header"):
        row.read_offsets(tmp_path / row.OFFSETS)


def trim(name):
    print(f"measuring {name}")
    return row.trim_figures(row.read_trims(CASES / name), row.read_offsets(CASES / "row_offset.txt"))


def test_linear_trim_gives_its_step():
    figures = trim("row_trim_linear.txt")
    print(f"  step {figures['row_trim_step_mv']:.3f} mV, ratio {figures['row_step_ratio']:.3f}")
    assert figures["row_trim_step_mv"] == pytest.approx(1.5, abs=1e-4)
    assert figures["row_step_ratio"] == pytest.approx(1.0, abs=1e-4)
    assert figures["row_trim_nonmonotonic"] == 0
    assert figures["row_trim_out_of_reach"] == 0
    assert figures["row_trim_shift+15_mv"] == pytest.approx(-22.5, abs=1e-4)
    assert figures["row_trim_shift-1_mv"] == pytest.approx(1.5, abs=1e-4)


@pytest.mark.parametrize("case", ["row_trim_heavy8.txt", "row_trim_heavy8_reversed.txt"])
def test_heavy_weight8_gives_the_largest_step_in_either_order(case):
    figures = trim(case)
    print(f"  step {figures['row_trim_step_mv']:.3f} mV, ratio {figures['row_step_ratio']:.3f}")
    assert figures["row_trim_step_mv"] == pytest.approx(1.7, abs=1e-4)
    assert figures["row_step_ratio"] == pytest.approx(4.5 / 1.7, abs=1e-4)
    assert figures["row_trim_nonmonotonic"] == 0


def test_light_weight8_is_non_monotonic():
    figures = trim("row_trim_light8.txt")
    print(f"  step {figures['row_trim_step_mv']:.3f} mV, {figures['row_trim_nonmonotonic']} steps back")
    assert figures["row_trim_step_mv"] == pytest.approx(1.3, abs=1e-4)
    assert figures["row_trim_nonmonotonic"] == 2
    assert figures["row_step_ratio"] == pytest.approx(1.5 / 1.3, abs=1e-4)


def test_trim_bracket_at_the_end_of_reach_counts(tmp_path):
    print("moving amplifier 0 to the end of the trim search")
    lines = (CASES / "row_trim_linear.txt").read_text().splitlines()
    lines[1] = f"0 -15 {row.TRIM_RANGE - 0.0001875} {row.TRIM_RANGE}"
    (tmp_path / row.TRIMS).write_text("\n".join(lines) + "\n")
    figures = row.trim_figures(row.read_trims(tmp_path / row.TRIMS), row.read_offsets(CASES / "row_offset.txt"))
    assert figures["row_trim_out_of_reach"] == 1


def test_trim_without_movement_fails(tmp_path):
    print("giving every amplifier its offset at code 0")
    lines = ["amplifier code low high"]
    for amp, (low, high) in row.read_offsets(CASES / "row_offset.txt").items():
        lines.append(f"{amp} {amp + 1} {low} {high}")
    (tmp_path / row.TRIMS).write_text("\n".join(lines) + "\n")
    with pytest.raises(row.MeasureError, match="does not move"):
        row.trim_figures(row.read_trims(tmp_path / row.TRIMS), row.read_offsets(CASES / "row_offset.txt"))


def test_garbled_or_doubled_trim_line_fails(tmp_path):
    lines = (CASES / "row_trim_linear.txt").read_text().splitlines()
    for bad, match in ((lines[:3] + ["4 1 0.001"], "not four numbers"),
                       (lines + [lines[2]], "listed twice"),
                       (lines[:2] + [lines[2].replace("-8", "-15")], "same code"),
                       (lines[:2] + [lines[2].replace("-8", "0")], "out of range")):
        print(f"expecting: {match}")
        (tmp_path / row.TRIMS).write_text("\n".join(bad) + "\n")
        with pytest.raises(row.MeasureError, match=match):
            row.read_trims(tmp_path / row.TRIMS)


def test_missing_trim_file_fails(tmp_path):
    with pytest.raises(row.MeasureError, match="cannot read"):
        row.read_trims(tmp_path / row.TRIMS)
