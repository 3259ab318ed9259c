"""Committed generated files against their generators."""
import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]


def load(path):
    spec = importlib.util.spec_from_file_location(path.stem, path)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def test_tree_netlist_is_current():
    generator = load(ROOT / "netlist" / "gen_tree.py")
    assert (ROOT / "netlist" / "divtap_tree.sp").read_text() == generator.netlist()


def test_hv_tree_netlist_is_current():
    generator = load(ROOT / "netlist" / "gen_tree.py")
    assert (ROOT / "netlist" / "divtap_hv_tree.sp").read_text() == generator.netlist(generator.HV)


def test_step_drive_is_current():
    generator = load(ROOT / "benches" / "include" / "gen_step.py")
    assert (ROOT / "benches" / "include" / "step.sp").read_text() == generator.text()


@pytest.mark.parametrize("name, text", sorted(load(ROOT / "tests" / "cases" / "gen_measure_cases.py").cases().items()))
def test_measure_case_is_current(name, text):
    assert (ROOT / "tests" / "cases" / name).read_text() == text


@pytest.mark.parametrize("name, text", sorted(load(ROOT / "tests" / "cases" / "gen_hv_cases.py").cases().items()))
def test_hv_case_is_current(name, text):
    assert (ROOT / "tests" / "cases" / name).read_text() == text


@pytest.mark.parametrize("name, text", sorted(load(ROOT / "tests" / "cases" / "gen_seq_cases.py").cases().items()))
def test_seq_case_is_current(name, text):
    assert (ROOT / "tests" / "cases" / name).read_text() == text
