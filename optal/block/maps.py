import hashlib
import itertools
import json
import math
import tomllib
from dataclasses import dataclass
from pathlib import Path

from .. import ROOT
from .library import WIDTH, BlockError

MAPS = ROOT / "flow" / "chain_maps.toml"
GENERATOR = "optal.block.align"
CORNERS = ("ss_125C_1v60", "ff_n40C_1v95")  # the chain's corners; the maps are fixed, so both choose them


# WORD MAPS

def permute(word, targets):
    return sum(1 << target for source, target in enumerate(targets) if word >> source & 1)


@dataclass(frozen=True)
class Map:
    """Bit i of the word goes to bit targets[i], and then the bits of invert are inverted (op12_inv_1)."""

    targets: tuple
    invert: int = 0

    def __post_init__(self):
        width = len(self.targets)
        for bit in range(width):
            sources = [source for source, target in enumerate(self.targets) if target == bit]
            if len(sources) > 1:
                raise BlockError(f"map {self.describe()} sends bits {sources[0]} and {sources[1]} onto bit {bit}, "
                                 "so it is no automorphism of the word")
            if not sources:
                raise BlockError(f"map {self.describe()} leaves bit {bit} unfed")
        if not 0 <= self.invert < 1 << width:
            raise BlockError(f"map {self.describe()} inverts bits that the word does not have")

    @property
    def width(self):
        return len(self.targets)

    def apply(self, word):
        return permute(word, self.targets) ^ self.invert

    def then(self, other):
        """The map that applies self and then other."""
        return Map(tuple(other.targets[target] for target in self.targets),
                   permute(self.invert, other.targets) ^ other.invert)

    def inverse(self):
        sources = tuple(self.targets.index(bit) for bit in range(self.width))
        return Map(sources, permute(self.invert, sources))

    def wires(self):
        """[(source bit, target bit, inverted)] in target order."""
        return [(self.targets.index(bit), bit, bool(self.invert >> bit & 1)) for bit in range(self.width)]

    def describe(self):
        return f"targets {list(self.targets)}, invert {self.invert:0{len(self.targets)}b}"


def identity(width=WIDTH):
    return Map(tuple(range(width)))


@dataclass(frozen=True)
class Transition:
    """The word goes from word to word with bit changed."""

    word: int
    bit: int

    @property
    def after(self):
        return self.word ^ 1 << self.bit

    @property
    def rising(self):
        return not self.word >> self.bit & 1

    def describe(self, width=WIDTH):
        return f"{self.word:0{width}b} to {self.after:0{width}b}"


def between_options(first, second, width=WIDTH):
    """The maps that take the transition first of one block's Out to the transition second of the next block's In:
    the changed bit goes to the changed bit, the other bits are placed either way, and the inversions make the
    words meet. The map that keeps the order of the other bits comes first."""
    sources = [bit for bit in range(width) if bit != first.bit]
    options = []
    for placed in itertools.permutations([bit for bit in range(width) if bit != second.bit]):
        targets = [None] * width
        targets[first.bit] = second.bit
        for source, target in zip(sources, placed):
            targets[source] = target
        options.append(Map(tuple(targets), permute(first.word, targets) ^ second.word))
    return options


def between(first, second, width=WIDTH):
    return between_options(first, second, width)[0]


def restoring(maps, width=WIDTH):
    """The map after the last block, which undoes every map before it."""
    composed = identity(width)
    for step in maps:
        composed = composed.then(step)
    return composed.inverse()


def chain_maps(choices, width=WIDTH):
    """The order-keeping maps after every block but the last, and the one after the last that restores the word."""
    maps = [between(first, second, width) for first, second in zip(choices, choices[1:])]
    return maps, restoring(maps, width)


def carries(word_map, first, second):
    return word_map.apply(first.word) == second.word and word_map.apply(first.after) == second.after


# ARRANGEMENT

@dataclass(frozen=True)
class Timing:
    """OpenSTA's delays at one corner: {cell under test: paths[i][j] of its block alone from In[i] to Out[j], None
    where there is no path}, and the delays of the inverter and the buffer of the maps."""

    paths: dict
    inverter: float
    buffer: float


def chain_delays(order, timing, transitions, maps, width=WIDTH):
    """(longest In-to-Out path, the path of the aligned transition) of a chain at one corner, from each block's
    paths and the maps' cells. A path may change bits inside a block, as OpenSTA's does."""
    arrival = [0.0] * width
    aligned = 0.0
    last = restoring(maps, width)
    for index, cell in enumerate(order):
        paths, bit = timing.paths[cell], transitions[cell].bit
        arrival = [max((arrival[source] + paths[source][target] for source in range(width)
                        if paths[source][target] is not None), default=-math.inf) for target in range(width)]
        aligned += paths[bit][bit]
        word_map = maps[index] if index < len(maps) else last
        moved = [-math.inf] * width
        for source, target, inverted in word_map.wires():
            cell_delay = timing.inverter if inverted else (timing.buffer if index == len(maps) else 0.0)
            moved[target] = arrival[source] + cell_delay
            if source == bit:
                aligned += cell_delay
                bit = target
        arrival = moved
    return max(arrival), aligned


def arrange(cells, one_input, timings, transitions, width=WIDTH):
    """The order of the blocks (those of one-input cells first, in the order given) and the maps between them whose
    longest path exceeds the aligned one least, as a share of the aligned one, at the worse corner: (order, maps,
    {corner: (longest, aligned)}). Ties keep the first order and the order-keeping maps."""
    best = None
    head = [cell for cell in cells if cell in one_input]
    for rest in itertools.permutations([cell for cell in cells if cell not in one_input]):
        order = head + list(rest)
        options = [between_options(transitions[first], transitions[second], width)
                   for first, second in zip(order, order[1:])]
        for maps in itertools.product(*options):
            figures = {corner: chain_delays(order, timing, transitions, list(maps), width)
                       for corner, timing in timings.items()}
            gap = max((longest - aligned) / aligned for longest, aligned in figures.values())
            if best is None or gap < best[0] - 1e-12:
                best = (gap, order, list(maps), figures)
    return best[1:]


# RANKING

@dataclass(frozen=True)
class Rank:
    transition: Transition
    delays: dict  # corner: s from the changed In bit's 50 % crossing to its Out bit's last one; nan where unread
    pulsed: tuple  # corners at which another Out bit of the block crossed 50 % in the step

    def usable(self, corner_names):
        return not self.pulsed and all(math.isfinite(self.delays.get(corner, math.nan)) for corner in corner_names)


def aligned_bits(checking, wired, width=WIDTH):
    """The Out bits that an aligned transition may change: those through the cell under test, which are not wires
    from In, and of those the ones that carry no checking where there are any."""
    through = [bit for bit in range(width) if bit not in wired]
    return [bit for bit in through if bit not in checking] or through


def choose(ranks, corner_names, name="block", allowed=None):
    """The transition whose changed bit is slowest at both corners, each taken against that corner's slowest, among
    those where no other Out bit pulses and, where allowed is given, those in it; ties keep the lowest word and
    bit."""
    usable = [rank for rank in ranks if rank.usable(corner_names) and (allowed is None or rank.transition in allowed)]
    if not usable:
        raise BlockError(f"{name}: every single-bit transition that it may align pulses another Out bit or gives no "
                         "delay")
    slowest = {corner: max(rank.delays[corner] for rank in usable) for corner in corner_names}

    def share(rank):
        return min(rank.delays[corner] / slowest[corner] if slowest[corner] > 0 else 1.0 for corner in corner_names)

    return max(usable, key=lambda rank: (share(rank), -rank.transition.word, -rank.transition.bit))


# MAPS FILE

@dataclass(frozen=True)
class Choice:
    name: str  # block module
    stage1: str  # cell under test
    digest: str  # of the block's Verilog body, so that a changed block is not aligned by an old ranking
    transition: Transition
    ranks: list
    after: Map | None = None  # the map to the next block; None after the last


@dataclass(frozen=True)
class Maps:
    corners: tuple
    loads: str
    blocks: list  # [Choice] in the chain's order

    @property
    def choices(self):
        return [block.transition for block in self.blocks]

    def maps(self):
        """The maps after every block but the last, and the one after the last that restores the word."""
        between_maps = [block.after for block in self.blocks[:-1]]
        return between_maps, restoring(between_maps)


def module_digest(lines):
    """Of a module's lines after its first, which names it, so that a block keeps its digest in any place."""
    return hashlib.sha256("\n".join(line.strip() for line in lines[1:]).encode()).hexdigest()[:16]


def number(value):
    return "nan" if not math.isfinite(value) else f"{value * 1e9:.4f}"


def maps_text(maps):
    lines = [f"# Written by {GENERATOR} (make maps): the blocks in the chain's order, each block's single-bit transitions "
             "simulated", "# alone with its extracted cells and the loads of the routed chain, the one chosen for it, "
             "and the map to the", "# next block. Delays in ns.",
             f"width = {WIDTH}", f"corners = {json.dumps(list(maps.corners))}", f"loads = {json.dumps(maps.loads)}"]
    for block in maps.blocks:
        lines += ["", "[[block]]", f'name = "{block.name}"', f'stage1 = "{block.stage1}"',
                  f'digest = "{block.digest}"',
                  f"transition = {{ word = {block.transition.word}, bit = {block.transition.bit} }}"]
        if block.after is not None:
            lines.append(f"after = {{ targets = {list(block.after.targets)}, invert = {block.after.invert} }}")
        lines.append("ranking = [")
        for rank in block.ranks:
            delays = ", ".join(f"{corner} = {number(rank.delays.get(corner, math.nan))}" for corner in maps.corners)
            lines.append(f"  {{ word = {rank.transition.word}, bit = {rank.transition.bit}, {delays}, "
                         f"pulsed = {json.dumps(list(rank.pulsed))} }},")
        lines.append("]")
    return "\n".join(lines) + "\n"


def write_maps(maps, path=MAPS):
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(maps_text(maps))
    return path


def read_maps(path=MAPS):
    """The committed maps file. A missing, garbled or inconsistent one fails."""
    path = Path(path)
    if not path.exists():
        raise BlockError(f"no maps at {path}; make maps writes them from the routed chain")
    text = path.read_text()
    if not text.startswith(f"# Written by {GENERATOR}"):
        raise BlockError(f"{path} does not name its generator {GENERATOR} on its first line")
    try:
        data = tomllib.loads(text)
    except tomllib.TOMLDecodeError as error:
        raise BlockError(f"{path} is not TOML: {error}") from None
    try:
        if data["width"] != WIDTH:
            raise BlockError(f"{path} is for a word of {data['width']} bits, and the chain has {WIDTH}")
        corner_names = tuple(data["corners"])
        blocks = []
        for entry in data["block"]:
            transition = read_transition(entry["transition"], f"{path}: {entry['name']}")
            ranks = []
            for row in entry["ranking"]:
                delays = {corner: float(row[corner]) * 1e-9 for corner in corner_names}
                ranks.append(Rank(read_transition(row, f"{path}: {entry['name']}"), delays, tuple(row["pulsed"])))
            if transition not in [rank.transition for rank in ranks]:
                raise BlockError(f"{path}: {entry['name']}'s transition {transition.describe()} is not in its ranking")
            after = None
            if "after" in entry:
                after = Map(tuple(entry["after"]["targets"]), entry["after"]["invert"])
            blocks.append(Choice(str(entry["name"]), str(entry["stage1"]), str(entry["digest"]), transition, ranks,
                                 after))
        maps = Maps(corner_names, str(data["loads"]), blocks)
    except (KeyError, TypeError, ValueError) as error:
        if isinstance(error, BlockError):
            raise
        raise BlockError(f"{path} is garbled: {type(error).__name__} {error}") from None
    if not maps.blocks:
        raise BlockError(f"{path} holds no block")
    for block, following in zip(maps.blocks, maps.blocks[1:] + [None]):
        if (block.after is None) != (following is None):
            raise BlockError(f"{path}: {block.name} {'lacks' if following else 'has'} a map after it")
        if following and not carries(block.after, block.transition, following.transition):
            raise BlockError(f"{path}: the map after {block.name} ({block.after.describe()}) does not take its "
                             f"{block.transition.describe()} to {following.name}'s {following.transition.describe()}")
    return maps


def read_transition(entry, where):
    word, bit = entry["word"], entry["bit"]
    if not isinstance(word, int) or not isinstance(bit, int) or not 0 <= word < 1 << WIDTH or not 0 <= bit < WIDTH:
        raise BlockError(f"{where}: transition word {word!r}, bit {bit!r} is off the {WIDTH}-bit word")
    return Transition(word, bit)


def check_blocks(maps, blocks):
    """Refuse maps chosen for other blocks: [(module name, cell under test, digest)] in the chain's order."""
    chosen = [(block.name, block.stage1, block.digest) for block in maps.blocks]
    if chosen != list(blocks):
        for had, has in zip(chosen + [None] * len(blocks), list(blocks) + [None] * len(chosen)):
            if had != has:
                raise BlockError(f"the maps were chosen for {had[0] + ' of ' + had[1] if had else 'no block'} where "
                                 f"the chain now has {has[0] + ' of ' + has[1] if has else 'no block'}"
                                 f"{' with another netlist' if had and has and had[:2] == has[:2] else ''}; "
                                 "make maps chooses them again")
    return maps
