from dataclasses import dataclass, field

import networkx as nx

from .fold import Finger


class PlaceError(ValueError):
    pass


@dataclass(frozen=True)
class Placed:
    finger: Finger
    flipped: bool  # False: source on the left

    @property
    def left(self):
        return self.finger.drain if self.flipped else self.finger.source

    @property
    def right(self):
        return self.finger.source if self.flipped else self.finger.drain

    def shares(self, following):
        """Whether following, in the next column, can share this finger's right diffusion."""
        return self.right == following.left and self.finger.width == following.finger.width


@dataclass(frozen=True)
class Column:
    position: int  # columns from the first gate column
    gate: str
    n: Placed | None
    p: Placed | None

    def row(self, polarity):
        return self.n if polarity == "n" else self.p


@dataclass
class Placement:
    columns: list
    breaks: int
    width: int  # gate columns, breaks included
    searched: int = 0
    complete: bool = True
    crossings: int = 0  # empty columns inserted for the router

    @property
    def order(self):
        return [column.gate for column in self.columns]

    def spread(self, supplies=("VPWR", "VGND")):
        """Sum over the nets of the columns that each spans, from its leftmost to its rightmost terminal: a gate,
        or a diffusion side."""
        places = {}
        for column in self.columns:
            places.setdefault(column.gate, []).append(2 * column.position + 1)
            for placed in (column.n, column.p):
                if placed:
                    places.setdefault(placed.left, []).append(2 * column.position)
                    places.setdefault(placed.right, []).append(2 * column.position + 2)
        return sum(max(found) - min(found) for net, found in places.items() if net not in supplies) / 2

    def widened(self, position):
        """The same order with an empty column before position: a channel crossing for li1, where every diffusion
        that runs past it is bridged."""
        columns = [column if column.position < position else
                   Column(column.position + 1, column.gate, column.n, column.p) for column in self.columns]
        return Placement(columns, self.breaks, self.width + 1, self.searched, self.complete, self.crossings + 1)


def shifts(placement, gap):
    """{position: -1, 0 or +1}: the side to which each gate column moves off its site boundary. A gate next to
    the cell side, or one break's width from the next diffusion of its row, moves away from it; a gate that would
    have to move both ways is refused, since the placer leaves one more column there."""
    wanted = {column.position: set() for column in placement.columns}
    if not placement.columns:
        return {}
    first, last = placement.columns[0].position, placement.columns[-1].position
    if first == 0:
        wanted[first].add(1)
    if last + 1 == placement.width:
        wanted[last].add(-1)
    for polarity in "np":
        laid = [(column.position, column.row(polarity)) for column in placement.columns if column.row(polarity)]
        for (left_at, left), (right_at, right) in zip(laid, laid[1:]):
            if left.shares(right):
                continue
            if right_at - left_at < 1 + gap:
                raise PlaceError(f"columns {left_at} and {right_at} break the {polarity} diffusion "
                                 f"{right_at - left_at - 1} columns apart, under {gap}")
            if right_at - left_at == 1 + gap:
                wanted[left_at].add(-1)
                wanted[right_at].add(1)
    both = [position for position, sides in wanted.items() if len(sides) > 1]
    if both:
        raise PlaceError(f"the gate of column {both[0]} must move away from both of its sides")
    return {position: sum(sides) for position, sides in wanted.items()}


def network(fingers, polarity):
    """Multigraph of one network: nets at one finger width are nodes, since only fingers of equal width share a
    diffusion, and fingers are edges labelled with their gate."""
    graph = nx.MultiGraph()
    for finger in fingers:
        if finger.polarity == polarity:
            ends = [(net, finger.width) for net in (finger.source, finger.drain)]
            graph.add_edge(*ends, key=(finger.device, finger.index), gate=finger.gate, finger=finger)
    return graph


def least_breaks(fingers):
    """Euler's bound: a network whose components hold k odd nodes needs at least k / 2 trails, one per component
    at least, so it breaks at least trails - 1 times."""
    bound = 0
    for polarity in "np":
        graph = network(fingers, polarity)
        trails = 0
        for nodes in nx.connected_components(graph):
            odd = sum(1 for node in nodes if graph.degree(node) % 2)
            trails += max(1, odd // 2)
        bound = max(bound, trails - 1)
    return bound


@dataclass
class _Walk:
    """Where one network's trail stands: the node it ends on, the finger width there and its column."""

    node: str | None = None
    width: int = 0
    position: int = -10


@dataclass
class _Search:
    fingers: list
    order: dict  # polarity: ids of its fingers
    earlier: dict  # id: id of the finger before it in its device
    ends: list  # id: the (net, width) nodes at its two ends
    masks: dict  # polarity: mask of its fingers
    gap: int
    limit: int
    ties: int
    breaks: int = 0  # budget of this pass
    width: int = 0  # budget of this pass
    found: list = field(default_factory=list)
    failed: set = field(default_factory=set)
    visited: int = 0
    stopped: bool = False
    pinned: set = field(default_factory=set)  # columns whose gate moves right, away from a side or break

    @property
    def everything(self):
        return (1 << len(self.fingers)) - 1


def place(fingers, gap=1, limit=200_000, ties=1):
    """Search for a common trail of the pull-down and pull-up multigraphs: one gate order that both networks can
    follow, after Uehara and van Cleemput. Where a network cannot continue its trail, the next finger starts a new
    one across a virtual edge, which is drawn as a diffusion break of gap columns.

    Budgets of breaks and then of columns rise from Euler's lower bound, and each budget is searched depth first
    with the trail's own edges tried first and failed states remembered. limit bounds the states searched over all
    passes. Up to ties placements of the best score are returned."""
    if not fingers:
        empty = Placement([], 0, 0)
        return [empty] if ties > 1 else empty
    fingers = list(fingers)
    ids = {(finger.device, finger.index): number for number, finger in enumerate(fingers)}
    order = {polarity: [number for number, finger in enumerate(fingers) if finger.polarity == polarity]
             for polarity in "np"}
    earlier = {number: ids[finger.device, finger.index - 1] for number, finger in enumerate(fingers)
               if finger.index > 0}
    ends = [((finger.source, finger.width), (finger.drain, finger.width)) for finger in fingers]
    masks = {polarity: sum(1 << number for number, finger in enumerate(fingers) if finger.polarity == polarity)
             for polarity in "np"}
    search = _Search(fingers, order, earlier, ends, masks, gap, limit, ties)
    narrowest = max(sum(1 for finger in fingers if finger.polarity == polarity) for polarity in "np")
    for breaks in range(least_breaks(fingers), len(fingers)):
        for width in range(narrowest + gap * breaks, len(fingers) * (2 + gap) + 1):
            search.breaks, search.width, search.failed = breaks, width, set()
            _extend(search, [], 0, {"n": _Walk(), "p": _Walk()}, 0)
            if search.found or search.stopped:
                break
        if search.found or search.stopped:
            break
    if not search.found:
        # Past the limit, the first leaf of an unbounded pass is kept: the trail's own edges come first, so it is a
        # fair order, though not a proven best.
        search.breaks, search.width, search.failed, search.stopped = len(fingers), len(fingers) * (2 + gap), set(), False
        search.limit = search.visited + len(fingers) + 1
        _extend(search, [], 0, {"n": _Walk(), "p": _Walk()}, 0)
        search.stopped = True
    if not search.found:
        raise PlaceError(f"no placement was found within {limit} states")
    for placement in search.found:
        placement.searched, placement.complete = search.visited, not search.stopped
    return search.found if ties > 1 else search.found[0]


def _breaks_ahead(search, polarity, used, walk):
    """Euler's bound on the breaks that the fingers not yet laid still force in one network, given the node that
    its trail now ends on."""
    left = search.masks[polarity] & ~used
    if not left:
        return 0
    parent, degree = {}, {}

    def find(node):
        while parent[node] != node:
            parent[node] = parent[parent[node]]
            node = parent[node]
        return node

    number = 0
    while left:
        if left & 1:
            first, second = search.ends[number]
            for node in (first, second):
                parent.setdefault(node, node)
                degree[node] = degree.get(node, 0) + 1
            parent[find(first)] = find(second)
        left >>= 1
        number += 1
    odd, components = {}, set()
    for node, count in degree.items():
        root = find(node)
        components.add(root)
        odd[root] = odd.get(root, 0) + count % 2
    trails = sum(max(1, odd.get(root, 0) // 2) for root in components)
    end = (walk.node, walk.width)
    if walk.node is None or end in degree and (degree[end] % 2 or not odd.get(find(end), 0)):
        trails -= 1  # the first trail starts here, or the trail goes on from its end, without a break
    return trails


def _edges(search, polarity, walk, used):
    """Fingers that may come next in one network: every finger not yet laid whose device's earlier fingers are
    laid, edges from the trail's end node first. The fingers of a folded device are one device's equal edges, so
    laying them in index order loses no placement, but they need not stand side by side."""
    free = [number for number in search.order[polarity] if not used >> number & 1
            and (search.earlier.get(number) is None or used >> search.earlier[number] & 1)]
    fingers = search.fingers
    return sorted(free, key=lambda number: walk.node not in (fingers[number].source, fingers[number].drain))


def _flips(finger, walk):
    if finger is None:
        return [None]
    return sorted((False, True), key=lambda flip: Placed(finger, flip).left != walk.node)


def _extend(search, columns, used, walks, breaks):
    if search.stopped or len(search.found) >= search.ties:
        return
    position = columns[-1].position if columns else -1
    left = {polarity: (search.masks[polarity] & ~used).bit_count() for polarity in "np"}
    if breaks > search.breaks or position + 1 + max(left.values()) > search.width:
        return
    if used == search.everything:
        width = position + 1 + (position in search.pinned)
        if width <= search.width:
            search.found.append(Placement(list(columns), breaks, width))
        return
    key = (used, breaks, position, *((walk.node, walk.width, position - walk.position,
                                      walk.position in search.pinned) for walk in walks.values()))
    if key in search.failed:
        return
    if breaks + max(_breaks_ahead(search, polarity, used, walks[polarity]) for polarity in "np") > search.breaks:
        search.failed.add(key)
        return
    search.visited += 1
    if search.visited > search.limit:
        search.stopped = True
        return
    before = len(search.found)
    fingers, options = search.fingers, []
    for n in _edges(search, "n", walks["n"], used) + [None]:
        for p in _edges(search, "p", walks["p"], used) + [None]:
            if (n is None and p is None) or (n is not None and p is not None and fingers[n].gate != fingers[p].gate):
                continue
            options.append((n, p))
    options.sort(key=lambda pair: pair[0] is None or pair[1] is None)
    for n, p in options:
        n_finger = None if n is None else fingers[n]
        p_finger = None if p is None else fingers[p]
        for n_flip in _flips(n_finger, walks["n"]):
            for p_flip in _flips(p_finger, walks["p"]):
                rows = {"n": n_finger and Placed(n_finger, n_flip), "p": p_finger and Placed(p_finger, p_flip)}
                _try(search, columns, used | (0 if n is None else 1 << n) | (0 if p is None else 1 << p), walks,
                     breaks, rows, {"n": n, "p": p})
    if len(search.found) == before and not search.stopped:
        search.failed.add(key)


def _try(search, columns, used, walks, breaks, rows, numbers):
    """Lay one column after the last. A break leaves gap empty columns, and one more where the gate before it
    already moves right, since a gate cannot move away from both of its sides."""
    position, broken = (columns[-1].position + 1 if columns else 0), []
    for polarity, placed in rows.items():
        walk = walks[polarity]
        if placed and walk.node is not None and (placed.left != walk.node or placed.finger.width != walk.width):
            closest = walk.position + 1 + search.gap + (walk.position in search.pinned)
            position = max(position, closest)
            broken.append(walk.position)
    pinned = position == 0 or any(position == before + 1 + search.gap for before in broken)
    gate = (rows["n"] or rows["p"]).finger.gate
    saved = dict(walks)
    for polarity, placed in rows.items():
        if placed:
            walks[polarity] = _Walk(placed.right, placed.finger.width, position)
    columns.append(Column(position, gate, rows["n"], rows["p"]))
    if pinned:
        search.pinned.add(position)
    _extend(search, columns, used, walks, breaks + bool(broken))
    search.pinned.discard(position)
    columns.pop()
    walks.update(saved)
