# Flip-flop data inputs drive transistor gates only, in each committed
# schematic, unless a pending row epstick:flop:CELL.inputs_on_gates lists the cell

from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
PENDING = ROOT / "signoff" / "pending"
DATA_PINS = {"ep12_dfbbp_1": ["D"], "ep12_sdfbbp_1": ["D", "SCD", "SCE"]}
ROW = "epstick:flop:{}.inputs_on_gates"


def devices(text):
    # (name, drain, gate, source, body) of every X line, continuations joined
    joined = text.replace("\n+", " ")
    found = []
    for line in joined.splitlines():
        words = line.split()
        if words and words[0].upper().startswith("X"):
            if len(words) < 6:
                raise ValueError(f"cannot read device line {line!r}")
            found.append(tuple(words[:5]))
    if not found:
        raise ValueError("no device in the netlist")
    return found


def diffusion_uses(text, pin):
    # Devices whose drain or source is the pin
    return [device[0] for device in devices(text) if pin in (device[1], device[3])]


def gate_uses(text, pin):
    return [device[0] for device in devices(text) if device[2] == pin]


def faults(text, pins):
    found = []
    for pin in pins:
        if not gate_uses(text, pin):
            found.append(f"{pin} drives no gate")
        reached = diffusion_uses(text, pin)
        if reached:
            found.append(f"{pin} reaches the diffusion of {', '.join(reached)}")
    return found


def listed(cell, pending=PENDING):
    key = ROW.format(cell)
    return any(line.split()[:1] == [key] for line in Path(pending).read_text().splitlines())


def judge(cell, found, is_listed):
    # A fault with no row fails, and so does a row with no fault under it
    if found and not is_listed:
        return [f"{cell}: {fault}" for fault in found]
    if not found and is_listed:
        return [f"{cell}: nothing fails under {ROW.format(cell)}; remove the row"]
    return []


@pytest.mark.parametrize("cell", sorted(DATA_PINS))
def test_data_pins_reach_gates_only(cell):
    text = (ROOT / "cells" / f"{cell}.spice").read_text()
    found = faults(text, DATA_PINS[cell])
    print(f"{cell}: {'; '.join(found) or 'every data pin on gates only'}"
          f"{' (listed)' if listed(cell) else ''}")
    assert judge(cell, found, listed(cell)) == []


@pytest.mark.parametrize("found, is_listed, failing", [
    ([], False, False), (["D reaches diffusion"], True, False),
    (["D reaches diffusion"], False, True), ([], True, True)])
def test_listing_both_ways(found, is_listed, failing):
    assert bool(judge("ep12_cell", found, is_listed)) == failing


def test_a_pin_on_a_transmission_gate_is_found():
    # The first release's input stage: D on the source of a transmission gate
    text = ("Xtg_d_up m clkp D VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15\n"
            "Xtg_d_down m clkn D VNB sky130_fd_pr__nfet_01v8\n+ w=0.42 l=0.15\n")
    assert diffusion_uses(text, "D") == ["Xtg_d_up", "Xtg_d_down"]
    assert faults(text, ["D"]) == ["D drives no gate",
                                   "D reaches the diffusion of Xtg_d_up, Xtg_d_down"]


@pytest.mark.parametrize("text", ["", "* no devices\n.end\n", "Xbroken m clkp\n"])
def test_missing_or_garbled_netlist_fails(text):
    with pytest.raises(ValueError):
        diffusion_uses(text, "D")
