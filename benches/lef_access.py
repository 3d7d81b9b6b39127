import argparse
import re
import sys

# Statements that Magic's lef write puts in a block's abstract. Any other statement is an error,
# so that an abstract this reader does not understand is never passed.
SKIPPED = {"VERSION", "NOWIREEXTENSIONATPIN", "DIVIDERCHAR", "BUSBITCHARS", "CLASS", "FOREIGN",
           "SYMMETRY", "SITE", "DIRECTION", "SHAPE", "PROPERTY", "ANTENNAGATEAREA",
           "ANTENNADIFFAREA", "ANTENNAPARTIALMETALAREA", "ANTENNAPARTIALMETALSIDEAREA",
           "ANTENNAPARTIALCUTAREA", "ANTENNAMODEL"}
SUPPLY_USE = {"avdd": "POWER", "avss": "GROUND"}
EDGE_TOLERANCE_UM = 0.005


class LefError(Exception):
    pass


class Macro:
    def __init__(self, name):
        self.name = name
        self.origin = None
        self.size = None
        self.pins = {}         # name -> {"use": str, "rects": [(layer, x1, y1, x2, y2)]}
        self.obstructions = []  # (layer, x1, y1, x2, y2)

    def boundary(self):
        if self.origin is None or self.size is None:
            raise LefError(f"macro {self.name} has no ORIGIN or SIZE")
        left, bottom = -self.origin[0], -self.origin[1]
        return left, bottom, left + self.size[0], bottom + self.size[1]


def numbers(words, count, line_number):
    try:
        values = [float(word) for word in words[:count]]
    except ValueError:
        values = []
    if len(values) != count:
        raise LefError(f"line {line_number}: expected {count} numbers in '{' '.join(words)}'")
    return values


def read_lef(text, macro_name):
    macro = None
    pin, pin_name = None, None
    section = None          # "port" or "obs"
    layer = None
    for line_number, raw in enumerate(text.splitlines(), 1):
        line = raw.split("#", 1)[0].strip()
        if not line:
            continue
        if not line.endswith(";") and not re.match(r"^(MACRO|PIN|PORT|OBS|END)\b", line):
            raise LefError(f"line {line_number}: statement without ';': {line}")
        words = line.rstrip(";").split()
        keyword, arguments = words[0], words[1:]

        if keyword == "MACRO":
            if arguments[:1] == [macro_name]:
                macro = Macro(macro_name)
            continue
        if keyword in SKIPPED or macro is None and keyword != "END":
            continue
        if keyword == "ORIGIN":
            macro.origin = numbers(arguments, 2, line_number)
        elif keyword == "SIZE":
            if len(arguments) != 3 or arguments[1] != "BY":
                raise LefError(f"line {line_number}: SIZE is not 'W BY H'")
            macro.size = numbers([arguments[0], arguments[2]], 2, line_number)
        elif keyword == "PIN":
            pin_name = arguments[0]
            pin = macro.pins.setdefault(pin_name, {"use": "SIGNAL", "rects": []})
        elif keyword == "USE":
            if pin is None:
                raise LefError(f"line {line_number}: USE outside a pin")
            pin["use"] = arguments[0]
        elif keyword == "PORT":
            section = "port"
        elif keyword == "OBS":
            section = "obs"
        elif keyword == "LAYER":
            layer = arguments[0]
        elif keyword == "RECT":
            if section is None or layer is None:
                raise LefError(f"line {line_number}: RECT outside a PORT or OBS layer")
            x1, y1, x2, y2 = numbers(arguments, 4, line_number)
            shape = (layer, min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2))
            if section == "port":
                pin["rects"].append(shape)
            else:
                macro.obstructions.append(shape)
        elif keyword == "END":
            if arguments[:1] == [macro_name] and macro is not None:
                return macro
            if not arguments:
                section, layer = None, None
            elif arguments[0] == pin_name:
                pin, pin_name = None, None
        else:
            raise LefError(f"line {line_number}: unknown statement {keyword}")
    raise LefError(f"no complete MACRO {macro_name} in the LEF")


def overlaps(a, b):
    return a[0] == b[0] and a[1] < b[3] and b[1] < a[3] and a[2] < b[4] and b[2] < a[4]


def on_boundary(rect, boundary):
    left, bottom, right, top = boundary
    _, x1, y1, x2, y2 = rect
    return (abs(x1 - left) <= EDGE_TOLERANCE_UM or abs(x2 - right) <= EDGE_TOLERANCE_UM
            or abs(y1 - bottom) <= EDGE_TOLERANCE_UM or abs(y2 - top) <= EDGE_TOLERANCE_UM)


def schematic_ports(text, cell):
    match = re.search(rf"^\.subckt\s+{cell}\s+((?:.*\n\+.*)*.*)$", text, re.MULTILINE | re.IGNORECASE)
    if not match:
        raise LefError(f"no .subckt {cell} in the schematic")
    return match.group(1).replace("\n+", " ").split()


def check(macro, ports):
    """Problems of each kind, each a list of messages."""
    boundary = macro.boundary()
    problems = {"missing_ports": [], "blocked_pins": [], "inner_pins": [], "supply_use": []}
    for port in ports:
        pin = macro.pins.get(port)
        if pin is None or not pin["rects"]:
            problems["missing_ports"].append(f"{port}: no pin with a shape")
            continue
        if not any(on_boundary(rect, boundary) for rect in pin["rects"]):
            problems["inner_pins"].append(f"{port}: no shape on the macro's boundary")
        for rect in pin["rects"]:
            for obstruction in macro.obstructions:
                if overlaps(rect, obstruction):
                    problems["blocked_pins"].append(f"{port}: {rect[0]} obstruction over {rect[1:]}")
        if port in SUPPLY_USE and pin["use"] != SUPPLY_USE[port]:
            problems["supply_use"].append(f"{port}: USE {pin['use']}, not {SUPPLY_USE[port]}")
    return problems


def main(argv=None):
    parser = argparse.ArgumentParser(description="pin access of a block's LEF abstract")
    parser.add_argument("lef")
    parser.add_argument("schematic")
    parser.add_argument("cell")
    args = parser.parse_args(argv)
    try:
        with open(args.lef) as lef, open(args.schematic) as schematic:
            macro = read_lef(lef.read(), args.cell)
            ports = schematic_ports(schematic.read(), args.cell)
        problems = check(macro, ports)
    except (OSError, LefError) as error:
        print(f"lef_access: {error}", file=sys.stderr)
        return 1

    for kind, messages in problems.items():
        for message in messages:
            print(f"lef_access: {kind}: {message}", file=sys.stderr)
        print(f"{kind} = {len(messages)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
