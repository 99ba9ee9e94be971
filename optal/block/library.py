from dataclasses import dataclass
from pathlib import Path

from .. import ROOT
from ..cells import CELLS, describe, library_cells
from ..char.liberty import children, parse
from ..logic import evaluate
from ..netlist import read_cdl
from ..views.lef import macro_size

WIDTH = 3  # bits of the input word In of every proof block
LIBERTY = ROOT / "lib" / "op12_tt_027C_1v80.lib"
LEF = ROOT / "lef"


class BlockError(ValueError):
    pass


@dataclass(frozen=True)
class LibraryCell:
    name: str
    inputs: tuple
    outputs: tuple
    functions: dict  # output: Liberty function
    area: float  # um2, from the LEF

    def outputs_at(self, levels):
        """{output: 0 or 1} for {input: 0 or 1}."""
        return {pin: evaluate(self.functions[pin], levels) for pin in self.outputs}


def cell_functions(liberty=LIBERTY):
    """{cell: {output: Liberty function}} for every cell of the Liberty file."""
    library = parse(Path(liberty).read_text())
    return {cell["name"]: {pin["name"]: pin["attributes"]["function"] for pin in children(cell, "pin")
                           if "function" in pin["attributes"]}
            for cell in children(library, "cell")}


def read_library(liberty=LIBERTY, lef=LEF, names=None):
    """Every row cell with logic, as its Liberty file and LEF view give it: {name: LibraryCell}. A cell that the
    Liberty file lacks, or an output with no function, is refused by name."""
    functions_of = cell_functions(liberty)
    found = {}
    for name in names or library_cells():
        if describe(name).kind != "core":
            continue
        netlist = read_cdl(CELLS / name / f"{name}.cdl")
        if not netlist.inputs or not netlist.outputs:
            continue
        if name not in functions_of:
            raise BlockError(f"{name} is not in {liberty}")
        functions = {}
        for output in netlist.outputs:
            function = functions_of[name].get(output)
            if not function:
                raise BlockError(f"{name} has no Liberty function for its output {output}")
            functions[output] = function
        width, height = macro_size((Path(lef) / f"{name}.lef").read_text(), name)
        found[name] = LibraryCell(name, tuple(netlist.inputs), tuple(netlist.outputs), functions, width * height)
    return found
