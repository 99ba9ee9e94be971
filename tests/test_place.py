import dataclasses
from collections import Counter

import pytest

from optal.build import routed_placements
from optal.cells import CELLS, library_cells
from optal.fold import fold
from optal.netlist import read_cdl
from optal.place import Column, PlaceError, least_breaks, place, shifts

from .conftest import LOGIC_CASES

NETLISTS = [path for path in [CELLS / name / f"{name}.cdl" for name in library_cells()] + LOGIC_CASES
            if read_cdl(path).devices]


def placed(path, template):
    netlist = read_cdl(path)
    fingers = fold(netlist, template)
    return netlist, fingers, place(fingers, gap=template.break_columns)


@pytest.mark.parametrize("path", NETLISTS, ids=lambda path: path.stem)
def test_pull_up_and_pull_down_share_one_gate_order(path, template):
    _, fingers, placement = placed(path, template)
    for column in placement.columns:
        gates = {placed.finger.gate for placed in (column.n, column.p) if placed}
        assert gates == {column.gate}
    positions = [column.position for column in placement.columns]
    assert positions == sorted(set(positions))
    key = lambda finger: (finger.device, finger.index)
    assert sorted((placed.finger for column in placement.columns for placed in (column.n, column.p) if placed), key=key) == \
        sorted(fingers, key=key)


@pytest.mark.parametrize("path", NETLISTS, ids=lambda path: path.stem)
def test_neighbours_share_diffusion_or_keep_a_break(path, template):
    _, _, placement = placed(path, template)
    for polarity in "np":
        laid = [(column.position, column.row(polarity)) for column in placement.columns if column.row(polarity)]
        for (left_at, left), (right_at, right) in zip(laid, laid[1:]):
            if not left.shares(right):
                assert right_at - left_at >= 1 + template.break_columns


@pytest.mark.parametrize("path", NETLISTS, ids=lambda path: path.stem)
def test_fingers_of_a_device_come_in_index_order(path, template):
    _, _, placement = placed(path, template)
    for polarity in "np":
        row = [column.row(polarity) for column in placement.columns if column.row(polarity)]
        seen = {}
        for placed_finger in row:
            finger = placed_finger.finger
            assert seen.get(finger.device, -1) == finger.index - 1, (path.stem, finger.device)
            seen[finger.device] = finger.index


def test_fingers_part_where_that_saves_a_break(template):
    # o21ai_2's pull-ups run Y to VPWR, VPWR to pa and pa to Y, two fingers each. Side by side each device's pair
    # ends where it began, so the three pairs cannot join without a break; one Euler circuit through all six takes
    # the fingers apart.
    path = next(path for path in LOGIC_CASES if path.stem == "o21ai_2")
    _, fingers, placement = placed(path, template)
    assert (placement.breaks, placement.width) == (0, 6)
    p_row = [column.row("p").finger.device for column in placement.columns if column.row("p")]
    assert any(p_row[index] != p_row[index + 1] for index in range(0, len(p_row), 2))
    assert least_breaks(fingers) == 0


def test_inverter_and_buffer_take_two_columns(template):
    # The inverter's lone gate moves away from both sides, so it takes an empty column beside it.
    inverter = placed(CELLS / "op12_inv_1" / "op12_inv_1.cdl", template)[2]
    assert (inverter.width, [column.position for column in inverter.columns]) == (2, [0])
    _, fingers, placement = placed(next(path for path in LOGIC_CASES if path.stem == "buf"), template)
    assert (placement.width, placement.breaks) == (2, 0)
    assert least_breaks(fingers) == 0


def test_a_gate_that_must_move_both_ways_is_refused(template):
    _, _, placement = placed(next(path for path in LOGIC_CASES if path.stem == "inv_nand2"), template)
    lone = next(column for column in placement.columns if column.gate == "A")
    order = [lone] + [column for column in placement.columns if column is not lone]

    def laid(gap):
        """The lone gate first, against the cell side, then gap empty columns and the NAND's run."""
        columns = [dataclasses.replace(column, position=index + (gap if index else 0))
                   for index, column in enumerate(order)]
        return dataclasses.replace(placement, columns=columns, width=columns[-1].position + 1)

    assert shifts(laid(2), template.break_columns)[0] == 1
    with pytest.raises(PlaceError, match="both of its sides"):
        shifts(laid(1), template.break_columns)
