"""Fails when an xschem netlist lost a device of its schematic or names a missing symbol."""

import re
import sys
from pathlib import Path

# symbols that place no device in the netlist
CONNECTORS = {"lab_pin", "lab_wire", "iopin", "ipin", "opin", "noconn", "title", "code", "code_shown", "launcher"}


class NetlistError(RuntimeError):
    pass


def bus_width(name):
    found = re.search(r"\[(\d+):(\d+)\]$", name)
    return abs(int(found[1]) - int(found[2])) + 1 if found else 1


def schematic_devices(path):
    count = 0
    for number, line in enumerate(Path(path).read_text().splitlines(), 1):
        if not line.startswith("C "):
            continue
        found = re.match(r"C \{([^{}\s]+)\.sym\}\s+\S+\s+\S+\s+\S+\s+\S+\s+\{name=(\S+)", line)
        if not found:
            raise NetlistError(f"{path}:{number}: cannot read the instance line '{line.strip()}'")
        if found[1].rsplit("/", 1)[-1] not in CONNECTORS:
            count += bus_width(found[2])
    return count


def netlist_devices(path):
    text = Path(path).read_text()
    problems = [line for line in text.splitlines() if re.search(r"IS MISSING|(?i:\berror\b)", line)]
    if problems:
        raise NetlistError(f"{path}: {problems[0].strip()}")
    inside = re.search(r"^\.subckt .*?$(.*?)^\.ends", text, re.MULTILINE | re.DOTALL)
    if not inside:
        raise NetlistError(f"{path}: no .subckt to .ends section")
    return sum(1 for line in inside[1].splitlines() if re.match(r"[A-Za-z]", line))


def check(schematic, netlist):
    drawn, listed = schematic_devices(schematic), netlist_devices(netlist)
    if drawn != listed:
        raise NetlistError(f"{netlist} holds {listed} devices, {schematic} draws {drawn}")
    return listed


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit("usage: netlist_check.py SCHEMATIC NETLIST")
    try:
        check(*sys.argv[1:])
    except (NetlistError, OSError) as failure:
        sys.exit(f"netlist check: {failure}")
