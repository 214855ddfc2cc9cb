import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from molvga.rf import instance, statements  # noqa: E402

# Each cell brings its loops out as port pairs, which every parent must join.
LOOP_PAIRS = {
    "molvga_bias": [("IREF", "HELPER_GATE"), ("HIGH_ERROR", "HIGH_GATE"), ("CASCODE_ERROR", "CASCODE_GATE"),
                    ("LOW_ERROR", "LOW_GATE")],
    "molvga_in": [("IB", "IB_SENSE")],
    "molvga_out": [("IB", "IB_SENSE")],
}


# NETLIST READING

def subcircuits(path):
    """Every subcircuit in a file as its ports and its statements as words, and the statements outside any."""
    found, top, current = {}, [], None
    for line in statements(Path(path).read_text()):
        words = line.split()
        keyword = words[0].lower()
        if keyword == ".subckt":
            current = words[1].lower()
            found[current] = ([word.upper() for word in words[2:] if "=" not in word], [])
        elif keyword == ".ends":
            current = None
        elif current is not None:
            found[current][1].append(words)
        elif not keyword.startswith("."):
            top.append(words)
    return found, top


def cell_ports():
    ports = {}
    for path in sorted((ROOT / "ip").glob("*.sp")):
        for name, (port_list, _) in subcircuits(path)[0].items():
            ports[name] = port_list
    return ports


def shorted(elements, prefix):
    """Nets joined by the zero-volt sources whose names start with prefix, as a map to one net of each group."""
    parent = {}

    def root(net):
        while parent.get(net, net) != net:
            net = parent[net]
        return net

    for words in elements:
        if words[0].lower().startswith(prefix):
            parent[root(words[1].lower())] = root(words[2].lower())
    return root


# TESTS

def unjoined(path, ports):
    """Every loop pair that an instance in path leaves on two nets, with the number of pairs checked."""
    found, checked = [], 0
    subckts, top = subcircuits(path)
    for elements in [top, *(elements for _, elements in subckts.values())]:
        probe = shorted(elements, "vloop_")
        for words in elements:
            if not words[0].lower().startswith("x"):
                continue
            name, nodes, cell = instance(words)
            for first, second in LOOP_PAIRS.get(cell, []):
                a, b = nodes[ports[cell].index(first)], nodes[ports[cell].index(second)]
                checked += 1
                if probe(a) != probe(b):
                    found.append(f"{path.name}: {name} leaves {cell} {first} and {second} apart ({a}, {b})")
    return found, checked


def test_every_parent_joins_each_loop_pair():
    ports = cell_ports()
    checked = 0
    for path in [ROOT / "ip" / "molvga.sp", *sorted((ROOT / "benches").glob("*.sp"))]:
        found, count = unjoined(path, ports)
        assert found == []
        checked += count
    assert checked >= 20


def test_an_unjoined_pair_is_found(tmp_path):
    deck = tmp_path / "open.sp"
    deck.write_text("open loop\nxbias iref vcc 0 ib_in ib_out vcb1 vhi vlo iref high_gate high_gate cascode_gate\n"
                    "+ cascode_gate low_error low_gate molvga_bias\n")
    found, checked = unjoined(deck, cell_ports())
    assert checked == 4
    assert found == ["open.sp: xbias leaves molvga_bias LOW_ERROR and LOW_GATE apart (low_error, low_gate)"]


def differences(product, probed):
    """Where a probed copy of a subcircuit, each probe shorted, differs from the product's instances."""
    if product[0] != probed[0]:
        return ["ports differ"]
    root = shorted(probed[1], "vloop_")
    copy = sorted((name, [root(node) for node in nodes], cell)
                  for name, nodes, cell in (instance(words) for words in probed[1] if words[0].lower().startswith("x")))
    original = sorted(instance(words) for words in product[1] if words[0].lower().startswith("x"))
    if [(name, cell, len(nodes)) for name, nodes, cell in copy] != [(name, cell, len(nodes)) for name, nodes, cell in original]:
        return ["instances differ"]

    # The copy may name its nets apart from the product, but each must stand for one product net.
    found, mapping = [], {}
    for (name, nodes, _), (_, nodes_product, _) in zip(copy, original):
        for net, net_product in zip(nodes, nodes_product):
            if mapping.setdefault(net, net_product) != net_product:
                found.append(f"{name}: {net} stands for {mapping[net]} and {net_product}")
    reverse = {}
    for net, net_product in mapping.items():
        if reverse.setdefault(net_product, net) != net:
            found.append(f"{net_product} is split into {reverse[net_product]} and {net}")
    return found


def test_loop_bench_copy_is_the_product_top_level():
    product = subcircuits(ROOT / "ip" / "molvga.sp")[0]["molvga"]
    probed = subcircuits(ROOT / "benches" / "bias_loop.sp")[0]["molvga_loops"]
    assert differences(product, probed) == []
    probes = [words for words in probed[1] if words[0].lower().startswith(("vloop_", "iloop_"))]
    assert len(probes) == 12
    assert all(word.lower() in ("dc", "ac", "0") for words in probes for word in words[3:])


@pytest.mark.parametrize("line, first, second", [("xbias", "high_error", "low_error"), ("xin", "ib_in", "vcb1"),
                                                  ("xout", "vhi", "vlo")])
def test_loop_bench_check_finds_a_drifted_copy(line, first, second):
    product = subcircuits(ROOT / "ip" / "molvga.sp")[0]["molvga"]
    ports, body = subcircuits(ROOT / "benches" / "bias_loop.sp")[0]["molvga_loops"]
    drifted = [[{first: second, second: first}.get(word, word) for word in words] if words[0] == line else words
               for words in body]
    assert drifted != body
    assert differences(product, (ports, drifted)) != []
