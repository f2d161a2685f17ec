import re

import pytest

from pegref.blocks.bandgap.netlist import CORE_PORTS, INNER_NETS, PORTS, BandgapBlock, block
from pegref.cells import MATRIX


def subcircuits(text):
    """Name: (ports, body lines) of every subcircuit in a netlist."""
    found = {}
    for match in re.finditer(r"^\.subckt (\S+) ([^\n]*)\n(.*?)^\.ends \1$", text, flags=re.M | re.S):
        lines = [line for line in match.group(3).splitlines() if line]
        found[match.group(1)] = (match.group(2).split(), lines)
    return found


@pytest.fixture(scope="module", params=["bandgap", "bandgap_core"])
def written(request):
    return request.param, subcircuits(block(request.param).netlist())


def own_instances(name, found):
    """(instance, nets, cell) of the block's own lines."""
    rows = []
    for line in found[name][1]:
        words = line.split()
        rows.append((words[0], words[1:-1], words[-1]))
    return rows


def test_ports_and_order():
    assert subcircuits(block("bandgap").netlist())["bandgap"][0] == [
        "VDDA", "VSSA", "VREF", "IPTAT", "EN", "TRIM3", "TRIM2", "TRIM1", "TRIM0"]
    assert subcircuits(block("bandgap_core").netlist())["bandgap_core"][0] == PORTS + ["LPO", "LPI"]
    assert CORE_PORTS[-2:] == ["LPO", "LPI"]


def test_only_primitive_subcircuits(written):
    name, found = written
    assert set(found) - {name} <= set(MATRIX)
    for instance, _, used in own_instances(name, found):
        assert used in MATRIX, instance
        assert used in found, f"{used} is used but not written"


def test_every_element_is_a_subcircuit_instance(written):
    # a V, I, E, F, G, H, B source or an ideal R or C would start with its own letter
    name, found = written
    for subcircuit, (_, lines) in found.items():
        for line in lines:
            assert line[0] in "xX", f"{subcircuit}: {line}"


def test_no_multiplier(written):
    _, found = written
    for _, lines in found.values():
        assert not any(re.search(r"\bm\s*=", line, flags=re.I) for line in lines)


def test_port_counts_match_the_subcircuits(written):
    name, found = written
    for instance, nets, used in own_instances(name, found):
        assert len(nets) == len(found[used][0]), instance


def test_contract_nets_exist(written):
    name, found = written
    nets = {net for _, row, _ in own_instances(name, found) for net in row}
    expected = set(INNER_NETS) - ({"bus"} if name == "bandgap_core" else set())
    assert expected <= nets


def test_core_leaves_the_loop_open():
    found = subcircuits(block("bandgap_core").netlist())
    rows = own_instances("bandgap_core", found)
    drivers = {used for _, nets, used in rows if "LPO" in nets}
    loads = {used for _, nets, used in rows if "LPI" in nets}
    assert "mirror_bg_pmos" in loads and "mirror_bg_pmos" not in drivers
    assert {"cmim_miller", "mirror_bias_nmos"} <= drivers and not {"cmim_miller", "mirror_bias_nmos"} & loads
    assert not any("bus" in nets for _, nets, _ in rows)


def test_bandgap_joins_the_loop_on_the_upper_bus():
    found = subcircuits(block("bandgap").netlist())
    rows = own_instances("bandgap", found)
    on_bus = {used for _, nets, used in rows if "bus" in nets}
    assert {"mirror_bg_pmos", "cmim_miller", "mirror_bias_nmos", "switch_pmos"} <= on_bus


def test_amplifier_senses_x_on_its_a_side():
    found = subcircuits(block("bandgap").netlist())
    pair = next(nets for _, nets, used in own_instances("bandgap", found) if used == "pair_bg")
    assert pair[:2] == ["x", "y"]


def test_pass_tree_well_on_the_ladder_top():
    found = subcircuits(block("bandgap").netlist())
    ports = found["pass_tree"][0]
    nets = next(nets for _, nets, used in own_instances("bandgap", found) if used == "pass_tree")
    assert nets[ports.index("NW")] == "t15"
    assert nets[ports.index("T15")] == "t15"


def test_a_cell_whose_ports_no_longer_fit_is_refused():
    tree = dict(MATRIX["pass_tree"][1], switch_ports=[port for port in MATRIX["pass_tree"][1]["switch_ports"]
                                                       if port != "S3B"])
    with pytest.raises(ValueError, match="unknown ports"):
        BandgapBlock("bandgap", overrides={"pass_tree": tree}).netlist()


def test_unknown_block_is_refused():
    with pytest.raises(KeyError):
        block("noblock")


# the benches start from a seeded power-up, so the netlist chooses no starting point of its own
@pytest.mark.parametrize("name", ["bandgap", "bandgap_core"])
def test_netlist_holds_no_nodeset(name):
    text = block(name).netlist()
    assert "npn_m4n24" in subcircuits(text)
    assert not re.findall(r"^\s*\.nodeset", text, flags=re.M | re.I)
