#!/usr/bin/env python3
# ----------------------------------------------------------------------
# mksch.py : xschem schematic from a cell description
# ----------------------------------------------------------------------

import argparse
import os
import re
import shutil
import sys
import tempfile
import textwrap

# ----------------------------------------------------------------------
# Device kinds and models
# ----------------------------------------------------------------------

PREFIX = "sky130_fd_pr__"


class Kind:
    def __init__(self, nodes, required, optional):
        self.nodes = nodes
        self.required = required
        self.optional = optional


KINDS = {
    "mos":   Kind(4, ("L", "W", "nf"),     {"mult": "1"}),
    "mim":   Kind(2, ("W", "L"),           {"MF": "1"}),
    "diode": Kind(2, ("area", "perim"),    {}),
    "res":   Kind(3, ("L",),               {"mult": "1"}),
}

# model: (kind, symbol)
MODELS = {}
for model in ("nfet_01v8", "nfet_01v8_lvt", "pfet_01v8", "pfet_01v8_lvt",
              "pfet_01v8_hvt"):
    MODELS[model] = ("mos", model)
for model in ("cap_mim_m3_1", "cap_mim_m3_2"):
    MODELS[model] = ("mim", model)
for model in ("diode_pw2nd_05v5", "diode_pw2nd_05v5_lvt",
              "diode_pw2nd_05v5_nvt", "diode_pw2nd_11v0",
              "diode_pd2nw_05v5", "diode_pd2nw_05v5_hvt",
              "diode_pd2nw_05v5_lvt", "diode_pd2nw_11v0"):
    MODELS[model] = ("diode", "diode")
for width in ("0p35", "0p69", "1p41", "2p85", "5p73"):
    for family in ("res_high_po", "res_xhigh_po"):
        model = family + "_" + width
        MODELS[model] = ("res", model)

# Net names must not look like xschem buses or automatic net names.
BAD_NET = re.compile(r'[\[\]{},"\\;]|^#')

# ----------------------------------------------------------------------
# Layout grid
# ----------------------------------------------------------------------

PORT_X         = 0
PORT_Y         = 200
PORT_STEP      = 40
DEVICE_X       = 400
COLUMN_STEP    = 400
COLUMNS        = 4
HEADING_HEIGHT = 40
DEVICE_DROP    = 80
ROW_HEIGHT     = 280
STUB_VERTICAL  = 20
STUB_LEFT      = 40
STUB_RIGHT     = 100
REASON_Y       = 80
REASON_WIDTH   = 40
HEADING_SIZE   = 0.5
REASON_SIZE    = 0.25
TITLE_SIZE     = 0.6


class CirError(Exception):
    pass


class Heading:
    def __init__(self, text):
        self.text = text


class Device:
    def __init__(self, name, nodes, model, params, reason, line):
        self.name = name
        self.nodes = nodes
        self.model = model
        self.params = params
        self.reason = reason
        self.line = line


class Cell:
    def __init__(self):
        self.name = None
        self.ports = []
        self.banner = []
        self.items = []


# ----------------------------------------------------------------------
# Reader
# ----------------------------------------------------------------------

def is_rule(text):
    return text != "" and set(text) <= set("-=*#_ ")


def check_net(net, where):
    if BAD_NET.search(net):
        raise CirError(f"{where}: net name {net!r} is not allowed")


def read_cir(path):
    cell = Cell()
    names = {}
    ended = False
    with open(path) as handle:
        lines = handle.read().splitlines()

    for number, raw in enumerate(lines, 1):
        where = f"{path}:{number}"
        line = raw.strip()
        if not line:
            continue

        # comments
        if line.startswith("*"):
            text = line.lstrip("*").strip()
            if is_rule(text) or not text:
                continue
            if cell.name is None:
                cell.banner.append(text)
            elif ended:
                pass
            elif cell.items and isinstance(cell.items[-1], Heading):
                cell.items[-1].text += "\n" + text
            else:
                cell.items.append(Heading(text))
            continue

        if line.startswith("+"):
            raise CirError(f"{where}: continuation lines are not supported")
        if ended:
            raise CirError(f"{where}: text after .ends")

        body, _, reason = line.partition(";")
        tokens = body.split()
        keyword = tokens[0].lower()

        # subckt header and end
        if keyword == ".subckt":
            if cell.name is not None:
                raise CirError(f"{where}: only one .subckt per file")
            if len(tokens) < 2:
                raise CirError(f"{where}: .subckt without a name")
            cell.name = tokens[1]
            for port in tokens[2:]:
                if "=" in port:
                    raise CirError(f"{where}: subckt parameters are not supported")
                check_net(port, where)
                if port in cell.ports:
                    raise CirError(f"{where}: port {port} listed twice")
                cell.ports.append(port)
            continue
        if keyword == ".ends":
            if cell.name is None:
                raise CirError(f"{where}: .ends without .subckt")
            ended = True
            continue
        if cell.name is None:
            raise CirError(f"{where}: device line before .subckt")
        if keyword.startswith("."):
            raise CirError(f"{where}: control line {tokens[0]} is not supported")

        # The schematic drops the X of kit devices (spiceprefix), so check
        # the names that xschem will see.
        device = read_device(tokens, reason.strip(), where)
        key = instance_name(device).lower()
        if key in names:
            raise CirError(f"{where}: device {device.name} clashes with "
                           f"{names[key]}")
        names[key] = device.name
        cell.items.append(device)

    if cell.name is None:
        raise CirError(f"{path}: no .subckt found")
    if not ended:
        raise CirError(f"{path}: missing .ends")
    return cell


def read_device(tokens, reason, where):
    name = tokens[0]
    letter = name[0].upper()

    # wire load estimate
    if letter == "C":
        if len(tokens) != 4 or "=" in tokens[3]:
            raise CirError(f"{where}: expected 'C<name> <node> <node> <value>'")
        for net in tokens[1:3]:
            check_net(net, where)
        return Device(name, tokens[1:3], None, {"value": tokens[3]}, reason, where)

    if letter != "X":
        raise CirError(f"{where}: element {name} is not supported "
                       "(use X for kit devices or C for wire loads)")
    if len(name) < 2:
        raise CirError(f"{where}: device name {name} is too short")

    # model and nodes
    position = next((index for index, token in enumerate(tokens)
                     if "=" not in token and index > 0
                     and token.startswith(PREFIX)), None)
    if position is None:
        raise CirError(f"{where}: {name} has no {PREFIX}* model")
    model = tokens[position][len(PREFIX):]
    if model not in MODELS:
        known = ", ".join(sorted(MODELS))
        raise CirError(f"{where}: unknown model {tokens[position]} "
                       f"(supported: {known})")
    kind = KINDS[MODELS[model][0]]
    nodes = tokens[1:position]
    if len(nodes) != kind.nodes:
        raise CirError(f"{where}: {name} ({model}) needs {kind.nodes} nodes, "
                       f"got {len(nodes)}")
    for net in nodes:
        check_net(net, where)

    # parameters, matched without regard to case
    spelling = {key.lower(): key for key in kind.required + tuple(kind.optional)}
    params = {}
    for token in tokens[position + 1:]:
        key, equals, value = token.partition("=")
        if not equals or not value:
            raise CirError(f"{where}: expected key=value, got {token!r}")
        if key.lower() not in spelling:
            allowed = " ".join(spelling.values())
            raise CirError(f"{where}: parameter {key} is not allowed on "
                           f"{model} (allowed: {allowed})")
        if '"' in value:
            raise CirError(f"{where}: double quotes in {token!r}")
        params[spelling[key.lower()]] = value
    missing = [key for key in kind.required if key not in params]
    if missing:
        raise CirError(f"{where}: {name} lacks {' '.join(missing)}")
    for key, value in kind.optional.items():
        params.setdefault(key, value)

    # The kit sets .option scale=1.0u, which also scales the diode area and
    # perimeter, so values in m2 and m give a junction of almost nothing.
    if MODELS[model][0] == "diode":
        for key, smallest in (("area", 1e-3), ("perim", 1e-2)):
            size = spice_number(params[key])
            if size is not None and size < smallest:
                raise CirError(f"{where}: {name} {key}={params[key]} is in "
                               "the wrong unit (area in um2, perim in um)")
    return Device(name, nodes, model, params, reason, where)


SCALE = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6,
         "n": 1e-9, "p": 1e-12, "f": 1e-15}
NUMBER = re.compile(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpf])?$")


def spice_number(text):
    match = NUMBER.match(text.lower())
    if not match:
        return None
    return float(match.group(1)) * SCALE.get(match.group(2), 1)


# ----------------------------------------------------------------------
# Symbols
# ----------------------------------------------------------------------

PIN_BOX = re.compile(r"^B 5 (\S+) (\S+) (\S+) (\S+) \{.*?\bname=([^\s}]+)")


def symbol_pins(path):
    if not os.path.isfile(path):
        raise CirError(f"symbol {path} not found")
    pins = []
    with open(path) as handle:
        for line in handle:
            match = PIN_BOX.match(line)
            if match:
                x1, y1, x2, y2 = (float(value) for value in match.groups()[:4])
                pins.append((match.group(5), (x1 + x2) / 2, (y1 + y2) / 2))
    return pins


def devices_dir():
    share = os.environ.get("XSCHEM_SHAREDIR")
    if not share:
        program = shutil.which("xschem")
        if program is None:
            raise CirError("xschem not found on PATH and XSCHEM_SHAREDIR not set")
        share = os.path.join(os.path.dirname(os.path.realpath(program)),
                             os.pardir, "share", "xschem")
    return os.path.normpath(os.path.join(share, "xschem_library", "devices"))


# ----------------------------------------------------------------------
# Writer
# ----------------------------------------------------------------------

def quote(text):
    return text.replace("\\", "\\\\").replace("{", "\\{").replace("}", "\\}")


def number(value):
    return f"{round(value, 4):g}"


def text_object(text, x, y, size, layer=None):
    attrs = f"layer={layer}" if layer is not None else ""
    return (f"T {{{quote(text)}}} {number(x)} {number(y)} 0 0 "
            f"{size} {size} {{{attrs}}}")


class Sheet:
    def __init__(self):
        self.lines = []
        self.labels = 0

    def label(self, net, pin_x, pin_y, symbol_x, symbol_y):
        # Short stubs keep the net names clear of the symbol's own texts.
        x, y = symbol_x + pin_x, symbol_y + pin_y
        if abs(pin_y) >= 25:
            end_x, end_y = x, y + (STUB_VERTICAL if pin_y > 0 else -STUB_VERTICAL)
            flip = 1
        elif pin_x < 0:
            end_x, end_y, flip = x - STUB_LEFT, y, 0
        else:
            end_x, end_y, flip = x + STUB_RIGHT, y, 1
        self.labels += 1
        self.lines.append(f"N {number(x)} {number(y)} {number(end_x)} "
                          f"{number(end_y)} {{lab={quote(net)}}}")
        self.lines.append(f"C {{devices/lab_pin.sym}} {number(end_x)} "
                          f"{number(end_y)} 0 {flip} "
                          f"{{name=l{self.labels} sig_type=std_logic "
                          f"lab={quote(net)}}}")


def symbol_name(device):
    if device.model is None:
        return "devices/capa.sym"
    return f"sky130_fd_pr/{MODELS[device.model][1]}.sym"


def instance_name(device):
    return device.name if device.model is None else device.name[1:]


def instance_attrs(device):
    if device.model is None:
        return (f"name={device.name} value={quote(device.params['value'])} "
                "m=1 lvs_ignore=open")
    fields = [f"name={instance_name(device)}"]
    fields += [f"{key}={quote(value)}" for key, value in device.params.items()]
    fields += [f"model={device.model}", "spiceprefix=X"]
    return " ".join(fields)


def write_sch(cell, source, pdk_dir, share_dir):
    sheet = Sheet()
    devices = [item for item in cell.items if isinstance(item, Device)]
    summary = cell.banner[0] if cell.banner else cell.name
    summary = re.sub(r"^\S+\.cir\b", f"{cell.name}.sch", summary)
    origin = source.replace(os.sep, "/")

    # banner
    rule = "* " + "-" * 70
    header = ["v {xschem version=3.4.7 file_version=1.2", rule,
              f"* {summary}",
              f"* generated by tools/mksch.py from {origin}, do not edit",
              rule, "}", "G {}", "K {}", "V {}", "S {}", "E {}"]
    title = [summary] + cell.banner[1:] + [
        f"Generated by tools/mksch.py from {origin}. Do not edit by hand."]
    sheet.lines.append(text_object("\n".join(title), PORT_X, 0, TITLE_SIZE))

    # ports
    # sim_pinnumber keeps the .subckt order if the pins are ever reordered.
    for index, port in enumerate(cell.ports, 1):
        sheet.lines.append(f"C {{devices/iopin.sym}} {PORT_X} "
                           f"{PORT_Y + (index - 1) * PORT_STEP} 0 0 "
                           f"{{name=p{index} lab={quote(port)} "
                           f"sim_pinnumber={index}}}")

    # symbol pins
    folders = {"devices": share_dir, "sky130_fd_pr": pdk_dir}
    pins = {}
    for device in devices:
        symbol = symbol_name(device)
        if symbol not in pins:
            folder, _, file_name = symbol.partition("/")
            pins[symbol] = symbol_pins(os.path.join(folders[folder], file_name))
        if len(pins[symbol]) != len(device.nodes):
            raise CirError(f"{device.line}: {symbol} has {len(pins[symbol])} "
                           f"pins, {device.name} has {len(device.nodes)} nodes")

    # devices, one group per heading
    top = PORT_Y
    column = 0
    for item in cell.items:
        if isinstance(item, Heading):
            if column:
                top += ROW_HEIGHT
                column = 0
            sheet.lines.append(text_object(item.text, DEVICE_X - 100, top,
                                           HEADING_SIZE, layer=4))
            top += HEADING_HEIGHT * (item.text.count("\n") + 1)
            continue
        if column == COLUMNS:
            top += ROW_HEIGHT
            column = 0
        x = DEVICE_X + column * COLUMN_STEP
        y = top + DEVICE_DROP
        column += 1

        symbol = symbol_name(item)
        sheet.lines.append(f"C {{{symbol}}} {x} {y} 0 0 "
                           f"{{{instance_attrs(item)}}}")
        for net, (_, pin_x, pin_y) in zip(item.nodes, pins[symbol]):
            sheet.label(net, pin_x, pin_y, x, y)
        if item.reason:
            wrapped = "\n".join(textwrap.wrap(item.reason, REASON_WIDTH))
            sheet.lines.append(text_object(wrapped, x - 60, y + REASON_Y,
                                           REASON_SIZE))

    return "\n".join(header + sheet.lines) + "\n"


# ----------------------------------------------------------------------
# Command line
# ----------------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(
        description="Write an xschem schematic from a cells/NAME.cir file.")
    parser.add_argument("cir", help="cell description (.cir)")
    parser.add_argument("-o", "--output", help="schematic to write (.sch), "
                        "standard output if omitted")
    parser.add_argument("--pdk-root", default=os.environ.get("PDK_ROOT",
                                                             "/opt/pdk"))
    parser.add_argument("--pdk", default=os.environ.get("PDK", "sky130A"))
    args = parser.parse_args(argv)

    pdk_dir = os.path.join(args.pdk_root, args.pdk, "libs.tech", "xschem",
                           "sky130_fd_pr")
    try:
        cell = read_cir(args.cir)
        stem = os.path.splitext(os.path.basename(args.cir))[0]
        if cell.name != stem:
            raise CirError(f"{args.cir}: subckt {cell.name} must be named "
                           f"after its file ({stem})")
        source = os.path.relpath(args.cir)
        if source.startswith(os.pardir):
            source = os.path.abspath(args.cir)
        text = write_sch(cell, source, pdk_dir, devices_dir())
    except (CirError, OSError) as error:
        print(f"mksch: {error}", file=sys.stderr)
        return 1

    if not args.output:
        sys.stdout.write(text)
        return 0

    # write and rename
    folder = os.path.dirname(os.path.abspath(args.output))
    handle, temporary = tempfile.mkstemp(dir=folder, suffix=".sch")
    with os.fdopen(handle, "w") as stream:
        stream.write(text)
    os.chmod(temporary, 0o644)
    os.replace(temporary, args.output)
    return 0


if __name__ == "__main__":
    sys.exit(main())
