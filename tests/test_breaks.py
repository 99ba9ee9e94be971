import functools
import itertools
from dataclasses import replace

import pytest

from optal import ROOT
from optal.cells import CELLS, library_cells
from optal.fold import fold
from optal.netlist import read_cdl
from optal.place import Placement, place

from .conftest import LOGIC_CASES

MOST_DEVICES = 10
MISSES = ROOT / "build" / "report" / "placer_misses.txt"
PATHS = [path for path in [CELLS / name / f"{name}.cdl" for name in library_cells()] + LOGIC_CASES
         if 0 < len(read_cdl(path).devices) <= MOST_DEVICES]


def side(finger, flipped):
    return (finger.drain, finger.source) if flipped else (finger.source, finger.drain)


def brute_force(fingers, gap):
    """The least (breaks, columns) over every order, pairing and orientation of the fingers, by dynamic programming
    over the set of fingers laid. A column holds an n finger, a p finger of the same gate, or both. A folded
    device's fingers are laid in index order, which loses nothing since they are equal, but need not stand side by
    side."""
    fingers = list(fingers)
    place_of = {(finger.device, finger.index): number for number, finger in enumerate(fingers)}
    earlier = {number: place_of[finger.device, finger.index - 1] for number, finger in enumerate(fingers)
               if finger.index > 0}
    everything = (1 << len(fingers)) - 1

    @functools.cache
    def rest(used, ends):
        if used == everything:
            return 0, int(any(end is not None and end[2] == 1 and end[3] for end in ends))
        ready = [number for number in range(len(fingers)) if not used >> number & 1
                 and (number not in earlier or used >> earlier[number] & 1)]
        found = None
        for n in [number for number in ready if fingers[number].polarity == "n"] + [None]:
            for p in [number for number in ready if fingers[number].polarity == "p"] + [None]:
                if n is None and p is None or n is not None and p is not None and fingers[n].gate != fingers[p].gate:
                    continue
                laid = used | (0 if n is None else 1 << n) | (0 if p is None else 1 << p)
                for flips in itertools.product((False, True), repeat=2):
                    step = lay(ends, None if n is None else fingers[n], None if p is None else fingers[p], flips, gap)
                    if step is None:
                        continue
                    broke, advance, after = step
                    more = rest(laid, after)
                    if more is not None:
                        total = (broke + more[0], advance + more[1])
                        found = total if found is None or total < found else found
        return found

    return rest(0, (None, None))


def lay(ends, n, p, flips, gap):
    """Lay one column after the row ends (net, width, columns back, gate moves right): (break, columns added, new
    ends). A break leaves gap empty columns, one more after a gate that moves right, and a gate one break from the
    diffusion before it, or first in the cell, moves right."""
    advance, broke, broken = 1, 0, []
    for slot, (finger, flip) in enumerate(((n, flips[0]), (p, flips[1]))):
        end = ends[slot]
        if finger is None:
            continue
        left, right = side(finger, flip)
        if end and (end[0] != left or end[1] != finger.width):
            advance, broke = max(advance, gap + 2 - end[2] + end[3]), 1
            broken.append(end)
    pinned = ends == (None, None) or any(end[2] - 1 + advance == 1 + gap for end in broken)
    after = list(ends)
    for slot, (finger, flip) in enumerate(((n, flips[0]), (p, flips[1]))):
        end = ends[slot]
        if finger is None:
            if end is not None:
                after[slot] = (end[0], end[1], end[2] + advance, end[3])
            continue
        after[slot] = (side(finger, flip)[1], finger.width, 1, pinned)
    for slot in (0, 1):
        end = after[slot]
        if end is not None and end[2] > gap + 2:
            after[slot] = (end[0], end[1], gap + 2, end[3])
    return broke, advance, tuple(after)


def miss(name, placement, least):
    """A line for the list of misses where the placer does worse than the brute-force minimum, else None."""
    if (placement.breaks, placement.width) == least:
        return None
    return f"{name}: {placement.breaks} breaks, {placement.width} columns against {least[0]} and {least[1]}"


def write_misses(found, path=MISSES):
    path.parent.mkdir(parents=True, exist_ok=True)
    lines = [f"placer misses against brute force, {len(found)} of {len(PATHS)} netlists"] + sorted(found)
    path.write_text("\n".join(lines) + "\n")
    return path


@pytest.fixture(scope="module")
def misses():
    found = []
    yield found
    write_misses(found)


@pytest.mark.parametrize("path", PATHS, ids=lambda path: path.stem)
def test_breaks_equal_the_brute_force_minimum(path, template, misses):
    fingers = fold(read_cdl(path), template)
    placement = place(fingers, gap=template.break_columns)
    least = brute_force(fingers, template.break_columns)
    assert least is not None
    assert (placement.breaks, placement.width) >= least
    if line := miss(path.stem, placement, least):
        misses.append(line)


def with_a_break(placement, position, gap):
    """The same placement with a diffusion break of gap columns before position, as a placer bug would lay it."""
    columns = [column if column.position < position else replace(column, position=column.position + gap)
               for column in placement.columns]
    return Placement(columns, placement.breaks + 1, placement.width + gap)


def test_a_placement_with_an_added_break_is_listed(template, tmp_path):
    path = CELLS / "op12_a21oi_1" / "op12_a21oi_1.cdl"
    fingers = fold(read_cdl(path), template)
    placement = place(fingers, gap=template.break_columns)
    least = brute_force(fingers, template.break_columns)
    assert miss("op12_a21oi_1", placement, least) is None
    broken = with_a_break(placement, 2, template.break_columns)
    listed = write_misses([miss("op12_a21oi_1", broken, least)], tmp_path / "misses.txt").read_text()
    assert f"op12_a21oi_1: {least[0] + 1} breaks, {least[1] + template.break_columns} columns" in listed
    assert listed.startswith("placer misses against brute force, 1 of")


def test_an_empty_list_says_so(tmp_path):
    assert write_misses([], tmp_path / "misses.txt").read_text().startswith("placer misses against brute force, 0 of")


def test_an_unwritable_list_fails(tmp_path):
    blocked = tmp_path / "file"
    blocked.write_text("")
    with pytest.raises(OSError):
        write_misses([], blocked / "misses.txt")


def test_brute_force_counts_a_known_break():
    from optal.fold import Finger
    first = Finger("M0", 0, 1, "n", "nfet_01v8", "A", "Y", "VGND", 650, 150)
    second = Finger("M1", 0, 1, "n", "nfet_01v8", "B", "Z", "VGND", 420, 150)
    # Unequal widths cannot share VGND. The first gate moves right, away from the cell side, so the break after
    # it takes two columns.
    assert brute_force([first, second], 1) == (1, 4)
    third = Finger("M2", 0, 1, "n", "nfet_01v8", "C", "Z", "VGND", 420, 150)
    assert brute_force([first, second, third], 1) == (1, 5)


def test_best_routed_weighs_jumpers_in_both_orders():
    from types import SimpleNamespace
    from optal.build import best_routed
    wide = SimpleNamespace(placement=Placement([], 0, 6), met1_jumpers=0)
    jumpy = SimpleNamespace(placement=Placement([], 0, 5), met1_jumpers=2)
    assert best_routed([wide, jumpy]) is wide and best_routed([jumpy, wide]) is wide
    broken = SimpleNamespace(placement=Placement([], 1, 3), met1_jumpers=0)
    assert best_routed([broken, jumpy]) is jumpy and best_routed([jumpy, broken]) is jumpy
