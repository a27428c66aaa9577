# ----------------------------------------------------------------------
# fingers.py   extracted fingers gathered into the schematic's devices
# ----------------------------------------------------------------------
"""Netlist of a drawn cell with its MOS fingers joined as the schematic has them.

    python3 -m pumice_quad.fingers CELL SCHEMATIC EXTRACTED OUTPUT

Magic returns every finger of a multi-finger PCell as a device of its own.
The kit draws length and width mismatch once per device, and the model
evaluates every device, so a 140-finger tail simulated finger by finger is
both slower and less mismatched than the schematic's fourteen instances.
This joins the fingers that share nets, model, length and finger width
into the schematic's instances of that kind, each with its own finger
count, and sums their junction areas and perimeters by net. Fingers that
no schematic device owns (dummies with every terminal on one net, or
shorted) are joined per kind into one device, and those with all four
terminals on one net are left out, as LVS leaves them. Every other line of
the extracted netlist, the wiring capacitances among them, is kept as it is.
A finger count that does not add up to the schematic's is refused.
"""
import re
import sys
from collections import defaultdict
from dataclasses import dataclass, field
from pathlib import Path

MOS_MODELS = ("sg13_lv_nmos", "sg13_lv_pmos")
JUNCTION = ("as", "ad", "ps", "pd")
SIZES = ("w", "l", "ng") + JUNCTION


class FingerError(ValueError):
    """An extracted netlist whose fingers do not match the schematic."""


def value(text):
    scale = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "": 1.0}
    match = re.fullmatch(r"([-+0-9.eE]+)([fpnum]?)", text)
    if not match:
        raise FingerError(f"cannot read the value {text!r}")
    return float(match.group(1)) * scale[match.group(2)]


@dataclass
class Device:
    name: str
    drain: str
    gate: str
    source: str
    bulk: str
    model: str
    width: float
    length: float
    fingers: int
    junction: dict = field(default_factory=dict)
    extra: str = ""                 # other parameters, such as the extractor's pre_layout=0

    @property
    def kind(self):
        ends = tuple(sorted((self.drain, self.source)))
        finger_width = round(self.width / self.fingers * 1e9)
        return (self.model, ends, self.gate, self.bulk, round(self.length * 1e9), finger_width)


def parse_device(line):
    words = line.split()
    plain = [word for word in words if "=" not in word]
    if len(plain) != 6 or plain[5] not in MOS_MODELS:
        return None
    parameters = dict(word.split("=", 1) for word in words if "=" in word)
    name, drain, gate, source, bulk, model = plain
    return Device(name, drain, gate, source, bulk, model, value(parameters["w"]),
                  value(parameters["l"]), int(parameters.get("ng", 1)),
                  {key: value(parameters.get(key, "0")) for key in JUNCTION},
                  " ".join(f"{key}={text}" for key, text in parameters.items() if key not in SIZES))


def subcircuit(text, cell):
    """Lines of one .subckt, its header and .ends included."""
    lines, inside = [], False
    for raw in text.splitlines():
        words = raw.split()
        if words[:2] == [".subckt", cell]:
            inside = True
        if inside:
            lines.append(raw)
            if words[:1] == [".ends"]:
                return lines
    raise FingerError(f"no complete .subckt {cell}")


def schematic_devices(text, cell):
    devices = []
    for raw in subcircuit(text, cell)[1:-1]:
        line = raw.split("$", 1)[0].strip()
        if line and not line.startswith("*"):
            device = parse_device(line)
            if device is not None:
                devices.append(device)
    return devices


def side_areas(fingers, drain_net):
    """Junction area and perimeter on the drain net and on the other end, summed."""
    drain = {"area": 0.0, "perimeter": 0.0}
    source = {"area": 0.0, "perimeter": 0.0}
    for finger in fingers:
        for net, area, perimeter in ((finger.drain, "ad", "pd"), (finger.source, "as", "ps")):
            side = drain if net == drain_net else source
            side["area"] += finger.junction[area]
            side["perimeter"] += finger.junction[perimeter]
    return drain, source


def extra_of(fingers):
    """The parameters beyond size that every finger of a group carries alike."""
    extras = {finger.extra for finger in fingers}
    if len(extras) != 1:
        raise FingerError(f"{fingers[0].name}: fingers of one device differ in {sorted(extras)}")
    return extras.pop()


def device_line(name, device, fingers, share, drain, source, extra):
    line = (f"{name} {device.drain} {device.gate} {device.source} {device.bulk} {device.model} "
            f"w={device.width * 1e6:.6g}u l={device.length * 1e6:.6g}u ng={fingers} "
            f"ad={drain['area'] * share * 1e12:.6g}p pd={drain['perimeter'] * share * 1e6:.6g}u "
            f"as={source['area'] * share * 1e12:.6g}p ps={source['perimeter'] * share * 1e6:.6g}u")
    return f"{line} {extra}" if extra else line


def gather(schematic_text, extracted_text, cell):
    """The extracted subcircuit with its MOS fingers joined."""
    wanted = defaultdict(list)
    for device in schematic_devices(schematic_text, cell):
        wanted[device.kind].append(device)

    extracted = subcircuit(extracted_text, cell)
    found = defaultdict(list)
    kept = []
    for raw in extracted[1:-1]:
        device = parse_device(raw)
        if device is None:
            kept.append(raw)
        else:
            if device.fingers != 1:
                raise FingerError(f"{device.name} is extracted with {device.fingers} fingers")
            found[device.kind].append(device)

    devices = []
    for kind, owners in wanted.items():
        fingers = found.pop(kind, [])
        needed = sum(owner.fingers for owner in owners)
        if len(fingers) != needed:
            names = ", ".join(owner.name for owner in owners)
            raise FingerError(f"{names}: {len(fingers)} fingers drawn, {needed} in the schematic")
        extra = extra_of(fingers)
        for owner in owners:
            # owners of one kind may name their ends the other way round
            drain, source = side_areas(fingers, owner.drain)
            devices.append(device_line(owner.name, owner, owner.fingers, owner.fingers / needed,
                                       drain, source, extra))

    number = 0
    for kind, fingers in sorted(found.items()):
        first = fingers[0]
        if len({first.drain, first.gate, first.source, first.bulk}) == 1:
            continue
        if len({first.drain, first.gate, first.source}) > 1 and first.drain != first.source:
            raise FingerError(f"{first.name} ({first.drain} {first.gate} {first.source}) "
                              f"belongs to no schematic device")
        dummy = Device(f"xdummy_{number}", first.drain, first.gate, first.source, first.bulk,
                       first.model, first.width * len(fingers), first.length, len(fingers))
        drain, source = side_areas(fingers, first.drain)
        devices.append(device_line(dummy.name, dummy, len(fingers), 1.0, drain, source,
                                   extra_of(fingers)))
        number += 1

    return [extracted[0]] + devices + kept + [extracted[-1]]


def main(arguments=None):
    arguments = sys.argv[1:] if arguments is None else arguments
    if len(arguments) != 4:
        print(__doc__.split("\n\n")[1], file=sys.stderr)
        return 2
    cell, schematic, extracted, output = arguments
    try:
        lines = gather(Path(schematic).read_text(), Path(extracted).read_text(), cell)
    except (FingerError, OSError, KeyError) as error:
        print(f"fingers: {cell}: {error}", file=sys.stderr)
        return 1
    header = (f"* {cell}, extracted by Magic, fingers joined as in {schematic}\n"
              f"* generated by python3 -m pumice_quad.fingers from {extracted}\n")
    Path(output).parent.mkdir(parents=True, exist_ok=True)
    Path(output).write_text(header + "\n".join(lines) + "\n")
    print(f"wrote {output}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
