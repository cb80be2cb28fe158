"""Power-up check on initial solutions of known answer."""

import pathlib

import pytest

from measure import power_up

CASES = pathlib.Path(__file__).resolve().parent / "cases" / "power_up"


def test_defined_state_has_no_node_near_middle():
    assert power_up.count(CASES / "defined.txt", 1.2) == 0


def test_metastable_latch_counts_both_nodes():
    names = power_up.near_middle(power_up.initial_values(CASES / "one_metastable.txt"), 1.2)
    print(names)
    assert names == ["xcore.xsense.xamp3.qbi", "xcore.xsense.xamp3.qi"]


def test_extracted_row_latch_is_found_under_its_flat_name():
    names = power_up.near_middle(power_up.initial_values(CASES / "extracted_metastable.txt"), 1.2)
    print(names)
    assert names == ["xcore.xsense.xamp3_qbi", "xcore.xsense.xamp3_qi"]


def test_band_edge_and_supply():
    # At 1.2 V only 0.719 V lies within 0.6 V +- 0.12 V, at 1.0 V only 0.479 V within 0.5 V +- 0.1 V
    values = power_up.initial_values(CASES / "cell_at_edge.txt")
    assert power_up.near_middle(values, 1.2) == ["xcore.xarray.xcell_7_9.qb"]
    assert power_up.near_middle(values, 1.0) == ["xcore.xarray.xcell_7_9.q"]


def test_time_columns_are_not_nodes():
    values = power_up.initial_values(CASES / "defined.txt")
    assert "time" not in values
    assert values["xcore.xarray.xcell_0_1.q"] == pytest.approx(1.2)


def test_missing_storage_nodes_fail():
    with pytest.raises(power_up.PowerUpError, match="sense latch"):
        power_up.count(CASES / "no_sense_latch.txt", 1.2)


def test_missing_file_fails():
    with pytest.raises(power_up.PowerUpError):
        power_up.count(CASES / "absent.txt", 1.2)


def test_zero_supply_fails():
    with pytest.raises(power_up.PowerUpError):
        power_up.count(CASES / "defined.txt", 0.0)
