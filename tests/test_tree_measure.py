"""Measurement code of the tree path bench."""

import pytest

from spice_cases import simulate


@pytest.mark.parametrize("name, resistance_kohm", [("tree_known.sp", 120.0), ("tree_leaky.sp", 40.0)])
def test_tree_path_known(name, resistance_kohm, tmp_path):
    # The leaky case reads 20 kohm if the 5 nA leak is not taken out by the slope
    code, printed = simulate(name, tmp_path)
    assert code == 0
    (value,) = printed["path_kohm"]
    assert float(value) == pytest.approx(resistance_kohm, rel=1e-4)


@pytest.mark.parametrize("name", ["tree_missing_sel.sp", "tree_open_sel.sp", "tree_reversed.sp"])
def test_tree_path_bad_input_fails(name, tmp_path):
    code, printed = simulate(name, tmp_path)
    assert code != 0
    assert "path_kohm" not in printed
