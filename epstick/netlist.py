# Schematic writer

import hdl21 as h


class NetlistError(Exception):
    pass


def ports_of(module):
    # Ports in declaration order
    if not isinstance(module, h.Module):
        raise NetlistError(f"not an Hdl21 module: {module!r}")
    return list(module.ports)


def write_subckt(module):
    # Cells without devices only; the full writer replaces this
    names = ports_of(module)
    if module.instances:
        raise NetlistError(
            f"{module.name}: instances are not supported by this writer yet "
            f"({', '.join(module.instances)})")
    lines = [f"* {module.name} schematic, written by epstick.netlist",
             f".subckt {module.name} {' '.join(names)}",
             f".ends {module.name}",
             ""]
    return "\n".join(lines)
