# Rows joined straight through the channel at the through slots

import pytest

from epstick import layout, order, sticks
from epstick.template import EP12
from test_breaks import fingers_of
from test_order import LARGER


def geometry(corridors, cell="ep12_tgxor2_1", ports=("A", "B", "Y")):
    fingers = fingers_of(LARGER / f"{cell}.py")
    best = order.search(cell, fingers)[0]
    diagram = sticks.read(sticks.write(best.sticks), f"{cell}.stk")
    shape = layout.Geometry(cell, diagram, best.columns, list(ports), 0, EP12,
                            corridors=corridors)
    shape.place()
    return shape, diagram


MUX = ("ep12_tgmux2_1", ("A0", "A1", "S", "Y"))


@pytest.mark.parametrize("corridors", [1, 2])
def test_through_contacts_carry_one_signal_net_in_both_rows(corridors):
    shape, diagram = geometry(corridors, *MUX)
    print(sticks.write(diagram), shape.through)
    assert shape.through
    for (index, side), net in shape.through.items():
        for row in ("P", "N"):
            slot = diagram.slots[row][index]
            assert net == (slot[0] if side in ("only", "left") else slot[1])
        assert net not in ("VDD", "VSS")


def test_breaks_join_the_rows_only_at_level_two():
    # The mux's best order breaks between its inverter and its gates, with
    # select_n left and A0 right of the break in both rows
    first, _ = geometry(1, *MUX)
    second, diagram = geometry(2, *MUX)
    breaks = {(index, side) for index, side in second.through if side != "only"
              and 0 < index < second.count}
    print(sticks.write(diagram), sorted(breaks))
    assert breaks and not breaks & set(first.through)
    assert second.width >= first.width


def test_no_through_slot_without_corridors():
    shape, _ = geometry(0)
    assert shape.through == {}


@pytest.mark.parametrize("corridors", [1, 2])
def test_through_strip_clears_the_pads_of_both_neighbours(corridors):
    shape, diagram = geometry(corridors, *MUX)
    plain, _ = geometry(0, *MUX)
    assert shape.width >= plain.width
    reach = EP12.licon_size / 2 + EP12.li_licon_enclosure_end
    for index, side in shape.through:
        x = shape.contact_x("P", index, "left" if side == "only" else side)
        for column in (index - 1, index):
            if 0 <= column < shape.count:
                gap = abs(shape.gate_x(column) - x) - reach - EP12.li_width / 2
                assert gap >= EP12.li_space - 1e-6, (index, column, gap)


def test_corridor_offset_is_li3_past_a_pad():
    shape, _ = geometry(1)
    offset = shape.corridor_offset() + EP12.gate_length / 2
    assert offset == pytest.approx(0.085 + 0.08 + 0.17 + 0.085)
