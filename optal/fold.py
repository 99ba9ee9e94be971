import math
from dataclasses import dataclass

from .netlist import Netlist


class FoldError(ValueError):
    pass


@dataclass(frozen=True)
class Finger:
    device: str
    index: int
    count: int
    polarity: str
    model: str
    gate: str
    drain: str
    source: str
    width: int
    length: int


def split_width(width, count, grid):
    """Widths on the grid that sum to width exactly and differ by at most one grid step."""
    steps, extra = divmod(width // grid, count)
    return [(steps + (index < extra)) * grid for index in range(count)]


def finger_count(device, widest, grid, least_width=0):
    """The fewest fingers of equal width on the grid, none wider than widest.

    Fingers share their diffusion at the poly pitch, where a step between unequal widths cannot keep both poly.7
    and poly.4, so every finger of a device gets the same width."""
    least = math.ceil(device.width / widest)
    for count in range(least, 4 * least + 1):
        if device.width // grid % count == 0 and device.width // count >= least_width:
            return count
    raise FoldError(f"{device.name}: {device.width} nm does not split into up to {4 * least} equal fingers on the "
                    f"{grid} nm grid; choose a width with more factors")


def fold(netlist: Netlist, template):
    fingers = []
    for device in netlist.devices:
        polarity, grid = template.polarity(device.model), template.grid
        if device.width % grid or device.length % grid:
            raise FoldError(f"{device.name}: width or length is off the {grid} nm grid")
        if device.length < template.min_length:
            raise FoldError(f"{device.name}: length {device.length} nm is under {template.min_length} nm")
        if device.width < template.min_width(device.model):
            raise FoldError(f"{device.name}: width {device.width} nm is under the {device.model} minimum")
        count = finger_count(device, template.widest(polarity), grid, template.min_width(device.model))
        widths = split_width(device.width, count, grid)
        if min(widths) < template.min_width(device.model):
            raise FoldError(f"{device.name}: a finger of {min(widths)} nm is under the {device.model} minimum")
        fingers += [Finger(device.name, index, count, polarity, device.model, device.gate, device.drain, device.source,
                           finger_width, device.length) for index, finger_width in enumerate(widths)]
    return fingers
