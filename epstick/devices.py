# Transistors of a cell, read from its Hdl21 module

from dataclasses import dataclass

import hdl21 as h
from hdl21.external_module import ExternalModuleCall
from hdl21.prefix import Prefixed

from epstick.template import EP12

MODELS = {
    "sky130_fd_pr__nfet_01v8": "n",
    "sky130_fd_pr__pfet_01v8_hvt": "p",
}
BULKS = {"n": "VNB", "p": "VPB"}


class DeviceError(Exception):
    pass


@dataclass(frozen=True)
class Device:
    name: str
    kind: str
    model: str
    drain: str
    gate: str
    source: str
    bulk: str
    width: float
    length: float


def number(value):
    if isinstance(value, Prefixed):
        return float(value.number) * 10 ** value.prefix.value
    return float(value)


def read_devices(module, template=EP12):
    # Every instance must be a pull-up or pull-down the layout can draw
    h.elaborate(module)
    names = {id(signal): signal.name
             for signal in list(module.ports.values()) + list(module.signals.values())}
    devices = []
    for name, instance in module.instances.items():
        target = instance.of
        if not isinstance(target, ExternalModuleCall) or target.module.name not in MODELS:
            what = getattr(getattr(target, "module", target), "name", type(target).__name__)
            raise DeviceError(f"{module.name}.{name}: {what} is not a device epstick draws "
                              f"({', '.join(MODELS)})")
        kind = MODELS[target.module.name]
        nets = {}
        for port in ("d", "g", "s", "b"):
            signal = instance.conns.get(port)
            if id(signal) not in names:
                raise DeviceError(f"{module.name}.{name}: terminal {port} is not on a net "
                                  f"of {module.name}")
            nets[port] = names[id(signal)]
        params = target.params
        device = Device(name=name, kind=kind, model=target.module.name,
                        drain=nets["d"], gate=nets["g"], source=nets["s"], bulk=nets["b"],
                        width=round(number(params.w), 6), length=round(number(params.l), 6))
        if device.bulk != BULKS[kind]:
            raise DeviceError(f"{module.name}.{name}: the body of a {kind}fet must be "
                              f"{BULKS[kind]}, not {device.bulk}")
        if abs(device.length - template.gate_length) > 1e-9:
            raise DeviceError(f"{module.name}.{name}: L = {device.length} um, but every gate "
                              f"is drawn at {template.gate_length} um")
        if number(params.nf) != 1 or number(params.mult) != 1 or number(params.m) != 1:
            raise DeviceError(f"{module.name}.{name}: give the total width with nf, mult "
                              f"and m at 1; epstick folds wide devices itself")
        devices.append(device)
    if not devices:
        raise DeviceError(f"{module.name}: no transistors")
    return devices
