"""The integrator's vcm filter: one on vcm wherever the bias runs with the modulator."""

import pytest

from alstherm import model_params

ROOT = model_params.ROOT


def instances(text, subckt):
    """Node lists of the instances of subckt in a netlist's top level or its subcircuits."""
    return [line.split()[1:-1] for line in model_params.logical_lines(text)
            if line.split()[0].lower().startswith("x") and line.split()[-1].lower() == subckt]


def filter_and_integrators(text):
    filters = instances(text, "vcm_filter")
    integrators = instances(text, "sc_integrator")
    return filters, [nodes[4] for nodes in integrators]


@pytest.mark.parametrize("text", [
    (ROOT / "spice" / "alstherm_afe.sp").read_text(),
    (ROOT / "benches" / "stability.sp").read_text(),
    model_params.INTEGRATOR_COPIES,
], ids=["alstherm_afe", "stability", "model_integrator"])
def test_one_filter_feeds_every_integrator(text):
    filters, references = filter_and_integrators(text)
    # the filter's load on vcm is part of the bias loop, so a bench with a filter in each copy is wrong
    assert len(filters) == 1
    assert filters[0][0] == "vcm"
    assert references and all(reference == filters[0][1] for reference in references)


def test_startup_bench_loads_vcm_with_the_filter_closed():
    text = (ROOT / "benches" / "startup.sp").read_text()
    filters = instances(text, "vcm_filter")
    assert len(filters) == 1 and filters[0][0] == "vcm"
    switch_gate = filters[0][2]
    assert any(line.split()[0].lower().startswith("r") and set(line.split()[1:3]) == {"vdd", switch_gate}
               for line in model_params.logical_lines(text))


def test_a_copy_with_its_own_filter_is_caught():
    text = model_params.INTEGRATOR_COPIES + "xfilter2 vcm vcm_second 0 0 vcm_filter\n"
    filters, _ = filter_and_integrators(text)
    assert len(filters) == 2
    text = model_params.INTEGRATOR_COPIES.replace("xint_p2 vdd 0 e1q e5q vcm_filtered", "xint_p2 vdd 0 e1q e5q vcm")
    filters, references = filter_and_integrators(text)
    assert references != [filters[0][1]] * len(references)
