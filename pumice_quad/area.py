# ----------------------------------------------------------------------
# area.py   drawn and estimated area of the IP
# ----------------------------------------------------------------------
"""Area of each leaf cell and of the two top cells.

    python3 -m pumice_quad.area [--gds build/gds] [--markdown]

A drawn cell counts with its bounding box. Every other cell is estimated
from the footprints of its devices: each MIM with its plate enclosure,
each poly resistor with its heads, each MOS finger with its diffusion
contacts. The MOS and resistor footprints are then spread by the largest
ratio that the drawn cells show between their box and their own device
footprints, so the estimate leans to the large side. Routing between the
cells and the pads is not counted.
"""
import argparse
import re
import sys
from dataclasses import dataclass, field
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
TOPS = ("rx_mixer", "rx_mixer_iq")

# ----------------------------------------------------------------------
# footprints, um
# ----------------------------------------------------------------------
# The MIM's bottom plate encloses it by 0.6 um (Mim.c), a poly resistor
# carries a contact head at each end, and a MOS finger takes its gate
# length plus a shared source or drain strip beside it.
MIM_MARGIN = 0.6
RESISTOR_HEAD = 0.9
RESISTOR_SIDE = 0.4
FINGER_STRIP = 0.52
WELL_MARGIN = 0.3


class AreaError(ValueError):
    """A netlist or layout that cannot give an area."""


@dataclass
class Footprint:
    mim: float = 0.0
    devices: float = 0.0            # MOS and resistors

    def add(self, other, times=1):
        self.mim += times * other.mim
        self.devices += times * other.devices


@dataclass
class Subcircuit:
    name: str
    instances: list = field(default_factory=list)     # (model, parameters)


def _value(text):
    scale = {"u": 1.0, "n": 1e-3, "m": 1e3, "p": 1e-6}
    match = re.fullmatch(r"([-+0-9.eE]+)([unmp]?)", text)
    if not match:
        raise AreaError(f"cannot read the size {text!r}")
    return float(match.group(1)) * scale.get(match.group(2), 1e6)


def read_subcircuits(text):
    """Every .subckt of a SPICE text, with its x instances."""
    circuits = {}
    current = None
    for raw in text.splitlines():
        line = raw.split("$", 1)[0].strip()
        if not line or line.startswith("*"):
            continue
        words = line.split()
        head = words[0].lower()
        if head == ".subckt":
            current = Subcircuit(words[1])
            circuits[current.name] = current
        elif head == ".ends":
            current = None
        elif head.startswith("x") and current is not None:
            plain = [word for word in words[1:] if "=" not in word]
            parameters = dict(word.split("=", 1) for word in words[1:] if "=" in word)
            current.instances.append((plain[-1], parameters))
    return circuits


def device_footprint(model, parameters):
    if model == "cap_cmim":
        width, length = _value(parameters["w"]), _value(parameters["l"])
        return Footprint(mim=(width + 2 * MIM_MARGIN) * (length + 2 * MIM_MARGIN))
    if model in ("rppd", "rhigh", "rsil"):
        width, length = _value(parameters["w"]), _value(parameters["l"])
        return Footprint(devices=(width + 2 * RESISTOR_SIDE) * (length + 2 * RESISTOR_HEAD))
    if model.startswith("sg13_"):
        width, length = _value(parameters["w"]), _value(parameters["l"])
        fingers = int(parameters.get("ng", 1))
        finger_width = width / fingers
        pitch = length + FINGER_STRIP
        return Footprint(devices=(finger_width + 2 * WELL_MARGIN) * (fingers * pitch + FINGER_STRIP))
    return None


def own_footprint(circuits, name):
    """Footprint of the devices placed directly in one cell, children left out."""
    total = Footprint()
    for model, parameters in circuits[name].instances:
        device = device_footprint(model, parameters)
        if device is not None:
            total.add(device)
        elif model not in circuits:
            raise AreaError(f"{name}: unknown device or cell {model}")
    return total


def children(circuits, name):
    """Counts of the subcircuits placed in one cell."""
    counts = {}
    for model, _ in circuits[name].instances:
        if model in circuits:
            counts[model] = counts.get(model, 0) + 1
    return counts


def drawn_box(path):
    import klayout.db as db
    layout = db.Layout()
    layout.read(str(path))
    tops = list(layout.top_cells())
    if len(tops) != 1:
        raise AreaError(f"{path} has {len(tops)} top cells")
    box = tops[0].dbbox()
    if box.empty():
        raise AreaError(f"{path} is empty")
    return box.width(), box.height()


# ----------------------------------------------------------------------
# the estimate
# ----------------------------------------------------------------------
@dataclass
class CellArea:
    name: str
    footprint: Footprint
    box: tuple = None                # drawn width and height, um
    area: float = 0.0
    parent: bool = False             # devices that a parent places beside its cells

    @property
    def drawn(self):
        return self.box is not None


def estimate(circuits, gds_folder):
    """Leaf cells and the devices that parents place directly, as CellArea rows."""
    cells = {}
    spreads = []
    for name in circuits:
        cell = CellArea(name, own_footprint(circuits, name), parent=bool(children(circuits, name)))
        if cell.footprint.mim == 0 and cell.footprint.devices == 0:
            continue
        path = Path(gds_folder) / f"{name}.gds"
        if path.exists():
            if cell.parent:
                raise AreaError(f"{name} is drawn but places other cells")
            cell.box = drawn_box(path)
            cell.area = cell.box[0] * cell.box[1]
            if cell.footprint.devices > 0:
                spreads.append((cell.area - cell.footprint.mim) / cell.footprint.devices)
        cells[name] = cell
    if not spreads:
        raise AreaError(f"no drawn cell in {gds_folder}: run make gds first")
    spread = max(spreads)
    for cell in cells.values():
        if not cell.drawn:
            cell.area = cell.footprint.mim + spread * cell.footprint.devices

    def total(name, trail=()):
        if name in trail:
            raise AreaError(f"{name} contains itself")
        own = cells[name].area if name in cells else 0.0
        return own + sum(count * total(child, trail + (name,))
                         for child, count in children(circuits, name).items())

    tops = {name: total(name) for name in TOPS if name in circuits}
    return cells, spread, tops


def read_cells(folder):
    circuits = {}
    for path in sorted(Path(folder).glob("*.sp")):
        circuits.update(read_subcircuits(path.read_text()))
    return circuits


def markdown(cells, spread, tops):
    lines = ["| Cell | Drawn box (um) | Area (um2) | MIM footprint (um2) | Device footprint (um2) |",
             "| --- | --- | ---: | ---: | ---: |"]
    for cell in sorted(cells.values(), key=lambda item: (not item.drawn, item.name)):
        box = (f"{cell.box[0]:.1f} x {cell.box[1]:.1f}" if cell.drawn
               else "estimated, beside its cells" if cell.parent else "estimated")
        lines.append(f"| {cell.name} | {box} | {cell.area:.0f} | {cell.footprint.mim:.0f} "
                     f"| {cell.footprint.devices:.0f} |")
    lines.append("")
    lines.append(f"Device footprints of the cells not drawn are spread by {spread:.2f}.")
    lines.append("")
    lines.append("| Top cell | Sum of its cells (um2) | (mm2) |")
    lines.append("| --- | ---: | ---: |")
    for name, area in tops.items():
        lines.append(f"| {name} | {area:.0f} | {area / 1e6:.3f} |")
    return "\n".join(lines)


def main(arguments=None):
    parser = argparse.ArgumentParser(prog="python3 -m pumice_quad.area")
    parser.add_argument("--gds", default=str(ROOT / "build" / "gds"))
    parser.add_argument("--cells", default=str(ROOT / "cells"))
    parser.add_argument("--markdown", action="store_true")
    options = parser.parse_args(arguments)
    try:
        cells, spread, tops = estimate(read_cells(options.cells), options.gds)
    except (AreaError, KeyError, OSError) as error:
        print(f"area: {error}", file=sys.stderr)
        return 1
    if options.markdown:
        print(markdown(cells, spread, tops))
        return 0
    for cell in cells.values():
        print(f"{cell.name}_um2 = {cell.area:.6g}")
    print(f"spread = {spread:.6g}")
    for name, area in tops.items():
        print(f"{name}_um2 = {area:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
