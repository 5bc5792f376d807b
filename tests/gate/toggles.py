"""Toggles of the routed block's nets in a VCD of the time after cal_done.

Every variable that the dump holds (nets of the netlist and the pins and inner nets of its cells) is
counted, except the clock port's own net and the cell pins wired to it. Prints clock_port_sinks (the
cell pins on the clock port's net) and toggles_after_done (value changes of every other variable after
the dump's first values), and lists the variables that moved.
"""
import re
import sys


class ToggleError(Exception):
    pass


def clock_pins(netlist, port="clk"):
    """(instance, pin) pairs wired to the port's net in a flat gate-level netlist."""
    body = re.sub(r"//[^\n]*|/\*.*?\*/", "", netlist, flags=re.S)
    if not re.search(r"\bmodule\b", body):
        raise ToggleError("the netlist holds no module")
    pins = []
    for inst, conns in re.findall(r"^\s*\w+\s+(\\?\S+)\s*\((\s*\..*?)\);", body, re.S | re.M):
        for pin, net in re.findall(r"\.(\w+)\s*\(\s*([^()]*?)\s*\)", conns):
            if net == port:
                pins.append((inst.lstrip("\\"), pin))
    return pins


def parse_vcd(text):
    """{id: [full names]} and {id: value changes after the first values}."""
    names, changes, last = {}, {}, {}
    scope = []
    head, sep, body = text.partition("$enddefinitions")
    if not sep:
        raise ToggleError("the VCD has no $enddefinitions")
    for kind, rest in re.findall(r"\$(scope|upscope|var)\b(.*?)\$end", head, re.S):
        words = rest.split()
        if kind == "scope":
            scope.append(words[1].lstrip("\\"))
        elif kind == "upscope":
            scope.pop()
        else:
            code, name = words[2], words[3].lstrip("\\")
            names.setdefault(code, []).append(".".join(scope + [name]))
            changes[code] = 0
    if not names:
        raise ToggleError("the VCD declares no variables")
    body = re.sub(r"\$comment\b.*?\$end", " ", body, flags=re.S)
    started = False
    pending = None
    for token in body.split():
        if pending is not None:
            value, code, pending = pending, token, None
        elif token.startswith("#"):
            started = True
            continue
        elif token.startswith("$"):
            continue
        elif token[0] in "bBrR":
            pending = token[1:]
            continue
        elif token[0] in "01xzXZ":
            value, code = token[0], token[1:]
        else:
            raise ToggleError(f"the VCD has an unread value change: {token}")
        if code not in changes:
            raise ToggleError(f"the VCD changes an undeclared variable: {code}")
        if code in last and last[code] != value:
            changes[code] += 1
        last[code] = value
    if not started:
        raise ToggleError("the VCD holds no time step")
    return names, changes


def count(vcd, netlist, top="gate_tb.dut", port="clk"):
    pins = clock_pins(netlist, port)
    allowed = {f"{top}.{port}"} | {f"{top}.{inst}.{pin}" for inst, pin in pins}
    names, changes = parse_vcd(vcd)
    if not any(f"{top}.{port}" in full for full in names.values()):
        raise ToggleError(f"the VCD has no {top}.{port}")
    moved = []
    for code, n in changes.items():
        if n == 0:
            continue
        for full in names[code]:
            if full not in allowed:
                moved.append((full, n))
    return pins, moved


def main():
    if len(sys.argv) != 3:
        print("usage: toggles.py DUMP.vcd NETLIST.v", file=sys.stderr)
        return 2
    try:
        with open(sys.argv[1]) as f:
            vcd = f.read()
        with open(sys.argv[2]) as f:
            netlist = f.read()
        pins, moved = count(vcd, netlist)
    except (OSError, ToggleError) as error:
        print(f"toggles: {error}", file=sys.stderr)
        return 1
    for inst, pin in pins:
        print(f"clock port pin: {inst}.{pin}")
    for full, n in sorted(moved):
        print(f"moved after cal_done: {full} {n}")
    print(f"clock_port_sinks = {len(pins)}")
    print(f"toggles_after_done = {sum(n for _, n in moved)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
