import pytest

from optal.geometry import Shape
from optal.route import Layers, Problem, RouteError, Router, fill_gaps, node_box
from optal.geometry import Box

LAYERS = Layers(li_width=170, li_space=170, m1_width=140, m1_space=140, via=170, via_space=190, pad_x=115, pad_y=145)


def crossing_problem():
    """On li1 alone, net A's straight path cuts net B in two; A has a longer way round through the top row."""
    problem = Problem(columns=range(0, 5), rows=range(0, 4), pitch_x=340, pitch_y=340, first_y=0, layers=LAYERS,
                      fixed=[], nets=["A", "B"], met1_rows=range(0, 0))
    for net, (m, j) in (("A", (0, 1)), ("A", (4, 1)), ("B", (2, 0)), ("B", (2, 2))):
        problem.fixed.append(Shape("li1", node_box(problem, "li1", m, j), net))
    return problem


def test_crossing_needs_one_rip_up():
    result = Router(crossing_problem(), passes=1).run()
    assert result.passes == 1
    top = max(shape.box.y1 for shape in result.wires if shape.net == "A")
    assert top == node_box(crossing_problem(), "li1", 0, 3).y1


def test_crossing_just_past_the_pass_limit_fails_cleanly():
    with pytest.raises(RouteError, match="after 0 rip-up passes"):
        Router(crossing_problem(), passes=0).run()


def test_a_net_walled_in_fails_cleanly():
    problem = crossing_problem()
    problem.fixed.append(Shape("li1", node_box(problem, "li1", 2, 1), "C"))
    problem.rows = range(0, 3)
    with pytest.raises(RouteError, match="even with every other wire removed"):
        Router(problem, passes=5).run()


@pytest.mark.parametrize("name", ["op12_inv_1", "op12_a21oi_1", "op12_maj3_1", "op12_fa_1", "op12_conb_1"])
def test_library_cell_routes_to_closure(name, library, capsys):
    cell, netlist = library[name]
    met1 = [shape for shape in cell.shapes if shape.layer == "met1" and shape.box.width != cell.width]
    tracks = [template_track for template_track in range(1, 11)
              if not any(shape.box.y0 < 170 + 340 * template_track + 70 and shape.box.y1 > 170 + 340 * template_track - 70
                         for shape in met1)]
    with capsys.disabled():
        print(f"\n{name}: {cell.met1_jumpers} met1 jumpers, {len(met1)} met1 shapes besides the rails; "
              f"met1 tracks left free over the whole cell: {tracks}")
    for net in netlist.signals:
        assert cell.net_shapes(net, "li1")


@pytest.mark.parametrize("first, second", [
    (Box(0, 0, 170, 500), Box(230, 0, 400, 500)),  # side by side, 60 apart
    (Box(0, 0, 500, 170), Box(0, 230, 500, 400)),  # one above the other
    (Box(0, 0, 170, 170), Box(230, 230, 400, 400)),  # corner to corner
])
def test_fill_gaps_closes_narrow_gaps_in_both_orders(first, second):
    for pair in ((first, second), (second, first)):
        fills = fill_gaps(list(pair), 170)
        assert len(fills) == 1
        assert fills[0].distance(first) == 0 and fills[0].distance(second) == 0


def test_fill_gaps_leaves_wide_gaps_and_touching_boxes():
    assert fill_gaps([Box(0, 0, 170, 500), Box(340, 0, 510, 500)], 170) == []
    assert fill_gaps([Box(0, 0, 170, 500), Box(170, 0, 340, 500)], 170) == []
    assert len(fill_gaps([Box(0, 0, 170, 500), Box(339, 0, 509, 500)], 170)) == 1


def test_pins_keep_room_for_the_block_routers_via(library, template):
    from optal.route import access_keepouts
    for name, (cell, _) in library.items():
        for keepout in access_keepouts(template, {net: boxes[0] for net, boxes in cell.pins.items()}):
            space = {"met1": 140, "mcon": 190}[keepout.layer]
            crowding = [shape for shape in cell.shapes if shape.layer == keepout.layer and shape.net != keepout.net
                        and shape.box.distance(keepout.box) < space]
            assert crowding == [], (name, keepout)
