# Schematic writer: Hdl21 modules to SPICE by the Argon netlist rules

import dataclasses
import re
from decimal import Decimal

import hdl21 as h
from hdl21.external_module import ExternalModule, ExternalModuleCall
from hdl21.literal import Literal
from hdl21.prefix import Prefixed
from vlsirtools.spicetype import SpiceType

WIDTH = 80
RESERVED = {"gnd", "0"}
ELEMENT_LETTERS = {
    SpiceType.SUBCKT: "X",
    SpiceType.MOS: "M",
    SpiceType.RESISTOR: "R",
    SpiceType.CAPACITOR: "C",
    SpiceType.DIODE: "D",
    SpiceType.BIPOLAR: "Q",
}


class NetlistError(Exception):
    pass


# Numbers

def format_number(value):
    # Plain decimal unless the exponent form is at least three characters shorter
    if isinstance(value, bool):
        raise NetlistError(f"a Bool parameter ({value}) has no SPICE form")
    if isinstance(value, int):
        return str(value)
    if isinstance(value, Prefixed):
        value = value.number * (Decimal(10) ** value.prefix.value)
    number = Decimal(repr(float(value))) if not isinstance(value, Decimal) else value
    if not number.is_finite():
        raise NetlistError(f"parameter value {value} is not a finite number")
    number = number.normalize()
    sign = "-" if number < 0 else ""
    number = abs(number)

    plain = format(number, "f")
    if "." in plain:
        plain = plain.rstrip("0").rstrip(".")
    digits, exponent = number.as_tuple().digits, number.adjusted()
    mantissa = str(digits[0]) + ("." + "".join(map(str, digits[1:])) if len(digits) > 1 else "")
    mantissa = mantissa.rstrip("0").rstrip(".") if "." in mantissa else mantissa
    scientific = f"{mantissa}e{exponent}"
    if number == 0:
        return "0"
    return sign + (scientific if len(scientific) + 3 <= len(plain) else plain)


def format_parameter(value):
    if isinstance(value, str):
        return value
    return format_number(value)


# Lines

def wrap(tokens, width=WIDTH):
    # Break between tokens; continuations start with '+ '
    lines, current = [], ""
    for token in tokens:
        if not current:
            current = token
        elif len(current) + 1 + len(token) <= width:
            current += " " + token
        else:
            lines.append(current)
            current = "+ " + token
    lines.append(current)
    return lines


# Names

def unique(name, taken, declared=()):
    # First free suffix, compared without regard to case. A suffix must also
    # miss every declared name, even one given later, so that a repeated name
    # never takes the name of another signal, element or cell.
    candidate, index = name, 0
    while (candidate.lower() in taken or candidate.lower() in RESERVED
           or (index and candidate.lower() in declared)):
        index += 1
        candidate = f"{name}_{index}"
    taken.add(candidate.lower())
    return candidate


def declared(names):
    return {name.lower() for name in names}


def modules_below(module, found=None):
    # Every module of the hierarchy, the top included, once each
    found = {} if found is None else found
    if id(module) not in found:
        found[id(module)] = module
        for instance in module.instances.values():
            if isinstance(instance.of, h.Module):
                modules_below(instance.of, found)
    return list(found.values())


def cell_name(module):
    base = module.name.split("(")[0]
    return re.sub(r"[^A-Za-z0-9_]", "_", base) or "cell"


# Subcircuits

class Writer:
    def __init__(self, cells=()):
        self.written = {}          # body text to subcircuit name
        self.names = {}            # id of module to subcircuit name
        self.taken = set()
        self.cells = declared(cells)
        self.blocks = []

    def module_name(self, module):
        if id(module) not in self.names:
            self.subcircuit(module)
        return self.names[id(module)]

    def subcircuit(self, module):
        nets = self.net_names(module)
        ports = [nets[id(port)] for port in module.ports.values()]
        body = [self.element(module, name, instance, nets)
                for name, instance in module.instances.items()]
        key = (tuple(ports), tuple(tuple(line) for line in body))
        if key in self.written:
            self.names[id(module)] = self.written[key]
            return

        elements, taken = [], set()
        element_names = declared(tokens[0] for tokens in body)
        for tokens in body:
            tokens = [unique(tokens[0], taken, element_names)] + tokens[1:]
            elements.append(tokens)
        name = unique(cell_name(module), self.taken, self.cells)
        self.written[key] = name
        self.names[id(module)] = name
        lines = wrap([".subckt", name] + ports)
        for tokens in elements:
            lines += wrap(tokens)
        lines.append(f".ends {name}")
        self.blocks.append("\n".join(lines))

    def net_names(self, module):
        # Ports first, then the other signals, in declaration order
        nets, taken = {}, set()
        signals = list(module.ports.values()) + list(module.signals.values())
        names = declared(signal.name for signal in signals)
        for signal in signals:
            if signal.width != 1:
                raise NetlistError(f"{module.name}: {signal.name} is a bus of "
                                   f"{signal.width}; only single nets are supported")
            nets[id(signal)] = unique(signal.name, taken, names)
        return nets

    def element(self, module, name, instance, nets):
        target = instance.of
        if isinstance(target, h.Module):
            letter, model, params = "X", self.module_name(target), None
            port_names = list(target.ports)
        elif isinstance(target, ExternalModuleCall):
            external = target.module
            letter = ELEMENT_LETTERS.get(external.spicetype)
            if letter is None:
                raise NetlistError(f"{module.name}.{name}: no SPICE element for "
                                   f"{external.spicetype}")
            model, params = external.name, target.params
            port_names = [port.name for port in external.port_list]
        elif isinstance(target, ExternalModule):
            raise NetlistError(f"{module.name}.{name}: {target.name} is placed without "
                               f"parameters; call it with its parameter class")
        else:
            raise NetlistError(f"{module.name}.{name}: cannot write an instance of "
                               f"{type(target).__name__}; compile primitives to PDK devices first")

        terminals = []
        for port in port_names:
            signal = instance.conns.get(port)
            if signal is None:
                raise NetlistError(f"{module.name}.{name}: port {port} is not connected")
            if not isinstance(signal, h.Signal):
                raise NetlistError(f"{module.name}.{name}: port {port} is connected to a "
                                   f"{type(signal).__name__}; only signals are supported")
            if id(signal) not in nets:
                raise NetlistError(f"{module.name}.{name}: port {port} is connected to "
                                   f"{signal.name}, which {module.name} does not declare")
            terminals.append(nets[id(signal)])
        extra = set(instance.conns) - set(port_names)
        if extra:
            raise NetlistError(f"{module.name}.{name}: no port named {', '.join(sorted(extra))}")

        return [letter + name] + terminals + [model] + self.parameters(params)

    def parameters(self, params):
        # Fields in declaration order; expressions are left to the model
        if params is None or not dataclasses.is_dataclass(params):
            return []
        words = []
        for field in dataclasses.fields(params):
            value = getattr(params, field.name)
            if value is None or isinstance(value, Literal):
                continue
            words.append(f"{field.name}={format_parameter(value)}")
        return words


def write(module):
    if not isinstance(module, h.Module):
        raise NetlistError(f"not an Hdl21 module: {module!r}")
    try:
        h.elaborate(module)
    except Exception as error:
        raise NetlistError(f"{module.name}: Hdl21 cannot elaborate it: {error}") from error
    writer = Writer(cell_name(child) for child in modules_below(module))
    writer.subcircuit(module)
    header = ["* SPICE netlist written by epstick.netlist", f"* Top cell: {module.name}", ""]
    return "\n".join(header) + "\n" + "\n\n".join(writer.blocks) + "\n"
