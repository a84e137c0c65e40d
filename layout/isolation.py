import argparse
import re
import sys
from collections import defaultdict

# nmos with a drain on one of these nets and the source on vss sit in isolated p-wells
DRAINS = ("tp", "tn", "g1p", "g1n")
GROUND = "vss"


def devices(path):
    lines = []
    for line in open(path):
        line = line.rstrip("\n")
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        elif line.strip() and not line.startswith("*"):
            lines.append(line)
    found = []
    for line in lines:
        fields = line.split()
        if fields[0].upper().startswith(".SUBCKT") or fields[0].upper().startswith(".ENDS"):
            continue
        name = fields[0]
        terminals = [field for field in fields[1:] if "=" not in field]
        values = dict(field.split("=", 1) for field in fields[1:] if "=" in field)
        nets = [net.replace("\\$", "$") for net in terminals[:-1]]
        found.append((name, nets, terminals[-1], values))
    return found


def microns(value):
    scale = {"u": 1.0, "n": 1e-3, "m": 1e3, "p": 1e-6}
    match = re.fullmatch(r"([0-9.eE+-]+)([unmp]?)", value)
    if not match:
        raise ValueError(f"unreadable size {value!r}")
    return float(match.group(1)) * scale.get(match.group(2), 1e6)


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("netlist", help="netlist written by the kit's KLayout LVS in net-only mode")
    parser.add_argument("--drains", default=",".join(DRAINS))
    parser.add_argument("--ground", default=GROUND)
    args = parser.parse_args()
    drains = set(args.drains.split(","))

    try:
        found = devices(args.netlist)
    except OSError as error:
        print(f"isolation: cannot read {args.netlist}: {error}")
        return 1

    # taps are extracted as two-terminal devices, tie first and well second
    ties = defaultdict(set)
    floating = set()
    for name, nets, model, _ in found:
        if model in ("ptap1", "ntap1"):
            if len(nets) != 2:
                print(f"isolation: unreadable tap {name}")
                return 1
            if nets[0].startswith("$"):
                floating.add(nets[1])
            if model == "ptap1":
                ties[nets[1]].add(nets[0])
    substrate = sorted(well for well, nets in ties.items() if args.ground in nets)
    if len(substrate) != 1:
        print(f"isolation: expected one well tied to {args.ground}, found {substrate or 'none'}")
        return 1
    substrate = substrate[0]
    print(f"substrate net {substrate}, tied to {', '.join(sorted(ties[substrate]))}")

    bodies = defaultdict(list)
    for name, nets, model, values in found:
        if model != "sg13_lv_nmos":
            continue
        if len(nets) != 4:
            print(f"isolation: unreadable transistor {name}")
            return 1
        drain, _, source, body = nets
        if {drain, source} & drains and args.ground in (drain, source):
            bodies[body].append(microns(values.get("W", "0")))
    if not bodies:
        print(f"isolation: no nmos with a drain on {', '.join(sorted(drains))} and a source on {args.ground}")
        return 1

    failed = False
    for body in sorted(bodies):
        widths = bodies[body]
        tied = ", ".join(sorted(ties.get(body, []))) or "nothing"
        if body == substrate:
            verdict = "on the substrate"
            failed = True
        elif args.ground in ties.get(body, set()):
            verdict = f"tied to {args.ground}"
            failed = True
        elif body not in ties:
            verdict = "untied"
            failed = True
        else:
            verdict = "isolated"
        print(f"body net {body}: {len(widths)} extracted devices, {sum(widths):.1f} um wide, tied to {tied}, {verdict}")

    # a ring or well whose taps reach no port floats, and no LVS against the schematic sees it
    for well in sorted(floating):
        print(f"well net {well}: taps tied to no port")
        failed = True

    print("isolation: " + ("FAIL" if failed else "pass"))
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
