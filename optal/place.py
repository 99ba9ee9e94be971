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

    @property
    def order(self):
        return [column.gate for column in self.columns]

    def row_order(self, polarity):
        return [column.gate for column in self.columns if column.row(polarity)]


def network(fingers, polarity):
    """Multigraph of one network: nets are nodes, fingers are edges labelled with their gate."""
    graph = nx.MultiGraph()
    for finger in fingers:
        if finger.polarity == polarity:
            graph.add_edge(finger.source, finger.drain, gate=finger.gate, key=(finger.device, finger.index))
    return graph


def least_breaks(fingers):
    """A lower bound on diffusion breaks: each network needs one trail per pair of odd nodes in each component."""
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
class _Row:
    net: str | None = None
    width: int = 0
    position: int = -10
    device: tuple | None = None  # (device, next finger index) still to be laid


@dataclass
class _Search:
    fingers: list
    gap: int
    limit: int
    best: Placement | None = None
    visited: int = 0
    stopped: bool = False
    lower: int = 0
    queues: dict = field(default_factory=dict)


def _choices(search, laid, rows):
    """Next columns: a pair of fingers on one gate, or a lone finger, each in both orientations."""
    heads = {}
    for polarity in "np":
        pending = rows[polarity].device
        if pending:
            heads[polarity] = [finger for finger in search.queues[pending[0]] if finger.index == pending[1]]
        else:
            heads[polarity] = [finger for device, queue in search.queues.items()
                               for finger in queue[:1] if finger.polarity == polarity and finger not in laid]
    options = []
    for n in heads["n"] + [None]:
        for p in heads["p"] + [None]:
            if (n is None and p is None) or (n and p and n.gate != p.gate):
                continue
            if n is None and rows["n"].device or p is None and rows["p"].device:
                continue
            options.append((n, p))
    return options


def _flips(finger, row):
    if finger is None:
        return [None]
    if finger.index > 0 and row.device:
        return [flip for flip in (False, True) if Placed(finger, flip).left == row.net]
    return [False, True]


def place(fingers, gap=2, limit=200_000):
    """Order the fingers into columns with the fewest diffusion breaks, then the fewest columns.

    gap is the count of extra columns that a break costs; limit bounds the candidate orders searched."""
    if not fingers:
        return Placement([], 0, 0)
    queues = {}
    for finger in fingers:
        queues.setdefault(finger.device, []).append(finger)
    for queue in queues.values():
        queue.sort(key=lambda finger: finger.index)
    search = _Search(fingers, gap, limit, queues=queues, lower=least_breaks(fingers))
    _extend(search, [], set(), {"n": _Row(), "p": _Row()}, 0)
    if search.best is None:
        raise PlaceError("no placement was found within the search limit")
    search.best.searched, search.best.complete = search.visited, not search.stopped
    return search.best


def _score(breaks, width):
    return breaks, width


def _extend(search, columns, laid, rows, breaks):
    if search.stopped:
        return
    search.visited += 1
    if search.visited > search.limit:
        search.stopped = True
        return
    width = columns[-1].position + 1 if columns else 0
    if search.best and _score(max(breaks, search.lower), width) >= _score(search.best.breaks, search.best.width):
        return
    if len(laid) == len(search.fingers):
        search.best = Placement(list(columns), breaks, width)
        return
    for n, p in _choices(search, laid, rows):
        for n_flip in _flips(n, rows["n"]):
            for p_flip in _flips(p, rows["p"]):
                column_rows = {"n": n and Placed(n, n_flip), "p": p and Placed(p, p_flip)}
                position, broke = (columns[-1].position + 1 if columns else 0), False
                for polarity, placed in column_rows.items():
                    row = rows[polarity]
                    if placed and row.net is not None and (placed.left != row.net or placed.finger.width != row.width):
                        position, broke = max(position, row.position + 1 + search.gap), True
                column = Column(position, (n or p).gate, column_rows["n"], column_rows["p"])
                saved = {polarity: rows[polarity] for polarity in "np"}
                for polarity, placed in column_rows.items():
                    if placed:
                        finger = placed.finger
                        more = (finger.device, finger.index + 1) if finger.index + 1 < finger.count else None
                        rows[polarity] = _Row(placed.right, finger.width, position, more)
                columns.append(column)
                laid.update(finger for finger in (n, p) if finger)
                _extend(search, columns, laid, rows, breaks + broke)
                columns.pop()
                laid.difference_update(finger for finger in (n, p) if finger)
                rows.update(saved)
