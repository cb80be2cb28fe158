"""Tile Monte Carlo summary on values of known answer."""

import importlib.util
import pathlib
import shutil
import subprocess
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"

spec = importlib.util.spec_from_file_location("summary", ROOT / "montecarlo" / "summary.py")
summary = importlib.util.module_from_spec(spec)
spec.loader.exec_module(summary)

SS_COLD = {"samples": 5, "mean": 1.0, "sigma": 2.0, "largest": 3.0, "step": 1.77,
           "step_least": 1.65, "range": 24.0, "side": "-", "ratio": 12.0, "covered": 11.5}
SF_COLD = {"samples": 5, "mean": -2.0, "sigma": 5.0, "largest": 7.0, "step": 1.4,
           "step_least": 1.4, "range": 20.0, "side": "+", "ratio": 4.0, "covered": 3.6}


def results(name):
    print(f"summarising {name}")
    corners = summary.read_values(CASES / name)
    return {corner: summary.summarise(corner, samples) for corner, samples in corners.items()}


def check(result, expected):
    for name, value in expected.items():
        print(f"  {result['corner']} {name}: {result[name]} against {value}")
        assert result[name] == pytest.approx(value, abs=1e-9), name


@pytest.mark.parametrize("case", ["tile_montecarlo_values.csv", "tile_montecarlo_values_reversed.csv"])
def test_known_corners_in_either_order(case):
    found = results(case)
    check(found["ss_cold"], SS_COLD)
    check(found["sf_cold"], SF_COLD)
    sentence = summary.table(list(found.values()))[-1]
    print(f"  {sentence}")
    assert "4.00 at sf_cold" in sentence and "does not cover 5 sigma" in sentence


def test_page_gets_the_table(tmp_path):
    page = tmp_path / "page.rst"
    shutil.copy(CASES / "tile_montecarlo_page.rst", page)
    summary.replace_block(page, summary.table(list(results("tile_montecarlo_values.csv").values())))
    text = page.read_text()
    print(text)
    assert "an old table" not in text
    assert "Text after the table." in text
    assert "24.0 (-)" in text and "20.0 (+)" in text


def test_page_without_markers_fails(tmp_path):
    page = tmp_path / "page.rst"
    page.write_text("Results\n=======\n")
    with pytest.raises(ValueError, match="needs one"):
        summary.replace_block(page, ["table"])


def garble(tmp_path, old, new):
    text = (CASES / "tile_montecarlo_values.csv").read_text()
    assert old in text
    path = tmp_path / "values.csv"
    path.write_text(text.replace(old, new, 1))
    return path


@pytest.mark.parametrize("old, new, message", [
    ("tile_step,sf_cold sample 2,1.4", "tile_other,sf_cold sample 2,1.4", "no step"),
    ("tile_offset,ss_cold sample 4,3.0", "tile_offset,ss_cold sample 4,nan", "value nan"),
    ("tile_offset,ss_cold sample 4,3.0", "tile_offset,ss_cold sample 4,three", "unread value"),
    ("tile_offset,ss_cold sample 4", "tile_offset,ss_cold run 4", "unread place"),
])
def test_garbled_values_fail(tmp_path, old, new, message):
    print(f"replacing '{old}' with '{new}'")
    path = garble(tmp_path, old, new)
    with pytest.raises(ValueError, match=message):
        for corner, samples in summary.read_values(path).items():
            summary.summarise(corner, samples)


def test_missing_file_fails(tmp_path):
    print("running the script on a missing file")
    run = subprocess.run([sys.executable, str(ROOT / "montecarlo" / "summary.py"), str(tmp_path / "values.csv")],
                         capture_output=True, text=True)
    print(run.stderr)
    assert run.returncode == 1 and "error" in run.stderr


def test_one_sample_fails(tmp_path):
    path = tmp_path / "values.csv"
    lines = (CASES / "tile_montecarlo_values.csv").read_text().splitlines()
    path.write_text("\n".join(line for line in lines
                              if "sf_cold" not in line and ("sample 1," in line or line.startswith("row,"))) + "\n")
    with pytest.raises(ValueError, match="a sigma needs two"):
        for corner, samples in summary.read_values(path).items():
            summary.summarise(corner, samples)


def test_empty_file_fails(tmp_path):
    path = tmp_path / "values.csv"
    path.write_text("")
    with pytest.raises(ValueError, match="no row"):
        summary.read_values(path)
