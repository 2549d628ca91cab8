import pytest

from towpath.netlist import Circuit, to_spice


def test_repeated_instances_get_their_own_lines():
    leaf = Circuit("leaf", ["A", "B"])
    leaf.add_device("sg13_lv_nmos", ("A", "A", "B", "B"), w="2u", l="0.13u", ng=2)
    top = Circuit("top", ["IN", "OUT"])
    top.add_instance(leaf, ("IN", "MID"))
    top.add_instance(leaf, ("MID", "OUT"))
    text = to_spice(top)

    instance_lines = [line for line in text.splitlines() if line.startswith("X") and line.endswith(" leaf")]
    assert len(instance_lines) == 2
    assert "m=" not in text
    assert text.count(".subckt leaf ") == 1
    assert text.index(".subckt leaf") < text.index(".subckt top")


def test_kit_device_line_carries_w_l_ng():
    circuit = Circuit("one", ["D", "G", "S"])
    circuit.add_device("sg13_lv_nmos", ("D", "G", "S", "S"), w="16u", l="0.13u", ng=8)
    line = [line for line in to_spice(circuit).splitlines() if "sg13_lv_nmos" in line][0]
    assert line.split()[1:6] == ["D", "G", "S", "S", "sg13_lv_nmos"]
    assert {"w=16u", "l=0.13u", "ng=8"} <= set(line.split())


def test_m_is_refused():
    with pytest.raises(ValueError, match="m="):
        Circuit("one", ["D"]).add_device("sg13_lv_nmos", ("D", "D", "D", "D"), w="1u", l="0.13u", ng=1, m=2)


@pytest.mark.parametrize("model, nodes", [("nokit_nmos", ("D", "G", "S", "B")), ("sg13_lv_nmos", ("D", "G", "S"))])
def test_bad_device_is_refused(model, nodes):
    with pytest.raises(ValueError):
        Circuit("one", ["D"]).add_device(model, nodes, w="1u", l="0.13u", ng=1)


def test_instance_node_count_is_checked():
    leaf = Circuit("leaf", ["A", "B"])
    with pytest.raises(ValueError, match="takes 2 nodes"):
        Circuit("top", ["A"]).add_instance(leaf, ("A",))


def test_two_circuits_of_one_name_are_refused():
    top = Circuit("top", ["A"])
    top.add_instance(Circuit("leaf", ["A"]), ("A",))
    top.add_instance(Circuit("leaf", ["A"]), ("A",))
    with pytest.raises(ValueError, match="two different circuits"):
        to_spice(top)


@pytest.mark.parametrize("name", ["my pair", "", "1pair", "pair.a", "inductor2", "SG13_LV_NMOS", None])
def test_circuit_name_that_is_not_a_spice_name_is_refused(name):
    with pytest.raises(ValueError, match="circuit name"):
        Circuit(name, ["A"])


@pytest.mark.parametrize("node", ["A B", "", "A;B"])
def test_node_that_is_not_a_spice_name_is_refused(node):
    with pytest.raises(ValueError, match="not a SPICE node name"):
        Circuit("one", [node])
    with pytest.raises(ValueError, match="not a SPICE node name"):
        Circuit("one", ["D"]).add_device("sg13_lv_nmos", ("D", node, "D", "D"), w="1u", l="0.13u", ng=1)
