# Rows joined straight through the channel at the through slots

import pytest

from epstick import layout, order, sticks
from epstick.template import EP12
from test_breaks import fingers_of
from test_order import LARGER


def geometry(corridors):
    fingers = fingers_of(LARGER / "ep12_tgxor2_1.py")
    best = order.search("ep12_tgxor2_1", fingers)[0]
    diagram = sticks.read(sticks.write(best.sticks), "ep12_tgxor2_1.stk")
    shape = layout.Geometry("ep12_tgxor2_1", diagram, best.columns, ["A", "B", "Y"], 0, EP12,
                            corridors=corridors)
    shape.place()
    return shape, diagram


def test_through_slots_carry_one_signal_net_in_both_rows():
    shape, diagram = geometry(True)
    print(sticks.write(diagram), shape.through)
    assert shape.through
    for index, net in shape.through.items():
        nets = set()
        for row in ("P", "N"):
            slot = diagram.slots[row][index]
            nets.update(name for name in slot if name is not None)
        assert nets == {net} and net not in ("VDD", "VSS")


def test_no_through_slot_without_corridors():
    shape, _ = geometry(False)
    assert shape.through == {}


def test_through_strip_clears_the_pads_of_both_neighbours():
    shape, diagram = geometry(True)
    plain, _ = geometry(False)
    assert shape.width >= plain.width
    reach = EP12.licon_size / 2 + EP12.li_licon_enclosure_end
    for index in shape.through:
        x = shape.contact_x("P", index, "right" if index == 0 else "left")
        for column in (index - 1, index):
            if 0 <= column < shape.count:
                gap = abs(shape.gate_x(column) - x) - reach - EP12.li_width / 2
                assert gap >= EP12.li_space - 1e-6, (index, column, gap)


def test_corridor_offset_is_li3_past_a_pad():
    shape, _ = geometry(True)
    offset = shape.corridor_offset() + EP12.gate_length / 2
    assert offset == pytest.approx(0.085 + 0.08 + 0.17 + 0.085)
