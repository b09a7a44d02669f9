# ---------------------------------------------------------------------------
# blockcheck.py  routed netlist against the block's own netlist
# ---------------------------------------------------------------------------
import argparse
import fnmatch
import pathlib
import re
import sys

# The cells that block/hooks/keep.tcl sets dont_touch on, by the names of
# block/gen_netlist.py: every ocftl_* master, the window drivers and the
# adder and chain bits.
KEPT_NAMES = ("*win_*", "bit[0-9]*_*", "chain[0-9]*", "fa", "fa2", "ha")
OUTPUT_PINS = {"X", "Y", "COUT_N", "SUM_N", "COUT", "SUM"}


class NetlistError(ValueError):
    pass


def strip_comments(text):
    text = re.sub(r"/\*.*?\*/", " ", text, flags=re.S)
    return re.sub(r"//[^\n]*", " ", text)


def identifier(text):
    """A Verilog name with its escape removed (\\name[3] -> name[3])."""
    text = text.strip()
    if text.startswith("\\"):
        text = text[1:]
    return re.sub(r"\s+", "", text)


INSTANCE = re.compile(r"^(\\\S+|[A-Za-z_][\w$]*)\s+(\\\S+|[A-Za-z_][\w$]*)\s*\((.*)\)$", re.S)
CONNECTION = re.compile(r"\.(\w+)\s*\(\s*([^()]*?)\s*\)\s*(,|$)", re.S)
DECLARATIONS = {"module", "endmodule", "input", "output", "inout", "wire", "assign", "supply0", "supply1",
                "tri", "reg", "`timescale"}


def parse(text):
    """{instance: (master, {pin: net})} of the one module in a gate netlist."""
    text = strip_comments(text)
    if not re.search(r"\bmodule\b", text) or not re.search(r"\bendmodule\b", text):
        raise NetlistError("no module ... endmodule")
    body = text[re.search(r"\bmodule\b", text).end():re.search(r"\bendmodule\b", text).start()]
    statements = body.split(";")
    instances = {}
    for statement in statements[1:]:
        statement = statement.strip()
        if not statement:
            continue
        if statement.split()[0] in DECLARATIONS:
            continue
        match = INSTANCE.match(statement)
        if not match:
            raise NetlistError(f"unreadable statement: {statement[:80]}")
        master, name, body = identifier(match.group(1)), identifier(match.group(2)), match.group(3).strip()
        pins = {}
        position = 0
        while position < len(body):
            found = CONNECTION.match(body, position)
            if not found:
                raise NetlistError(f"unreadable connection in {name}: {body[position:position + 60]}")
            pins[found.group(1)] = identifier(found.group(2)) if found.group(2).strip() else ""
            position = found.end()
            while position < len(body) and body[position].isspace():
                position += 1
        if name in instances:
            raise NetlistError(f"instance {name} twice")
        instances[name] = (master, pins)
    return instances


def kept(name, master):
    return master.startswith("ocftl_") or any(fnmatch.fnmatchcase(name, pattern) for pattern in KEPT_NAMES)


def net_pins(instances):
    found = {}
    for name, (_, pins) in instances.items():
        for pin, net in pins.items():
            if net:
                found.setdefault(net, set()).add((name, pin))
    return found


def compare(own, final):
    """Faults of a routed netlist against the block's own: every kept cell
    exactly once with its master, and every net a kept cell drives with
    exactly the pins it has in the block's own netlist."""
    faults = []
    own_kept = {name: master for name, (master, _) in own.items() if kept(name, master)}
    final_kept = {name: master for name, (master, _) in final.items() if kept(name, master)}
    if not own_kept:
        faults.append("the block's own netlist has no kept cell")
    for name in sorted(own_kept.keys() - final_kept.keys()):
        faults.append(f"missing: {name} ({own_kept[name]})")
    for name in sorted(final_kept.keys() - own_kept.keys()):
        faults.append(f"added: {name} ({final_kept[name]})")
    for name in sorted(own_kept.keys() & final_kept.keys()):
        if own_kept[name] != final_kept[name]:
            faults.append(f"changed: {name} is {final_kept[name]}, not {own_kept[name]}")

    own_nets, final_nets = net_pins(own), net_pins(final)
    for name in sorted(own_kept):
        for pin, net in sorted(own[name][1].items()):
            if pin not in OUTPUT_PINS or not net:
                continue
            if final_nets.get(net) != own_nets[net]:
                extra = sorted(final_nets.get(net, set()) - own_nets[net])
                lost = sorted(own_nets[net] - final_nets.get(net, set()))
                faults.append(f"net {net} of {name}/{pin}: added {extra}, lost {lost}")
    return faults, own_kept


def counts(instances):
    found = {}
    for master, _ in instances.values():
        found[master] = found.get(master, 0) + 1
    return found


def main(argv=None):
    parser = argparse.ArgumentParser(description="Compare a routed netlist with the block's own netlist.")
    parser.add_argument("--own", required=True)
    parser.add_argument("--final", required=True, help="6_final.v of the flow")
    parser.add_argument("--out", required=True, help="report to write")
    args = parser.parse_args(argv)
    try:
        own = parse(pathlib.Path(args.own).read_text())
        final = parse(pathlib.Path(args.final).read_text())
    except (OSError, NetlistError) as error:
        print(f"blockcheck: {error}", file=sys.stderr)
        return 1
    faults, own_kept = compare(own, final)

    own_counts, final_counts = counts(own), counts(final)
    masters = sorted({master for master in own_kept.values()})
    lines = [f"# {args.final}", "", "| Cell | Own netlist | 6_final.v |", "|---|---|---|"]
    lines += [f"| {master} | {own_counts.get(master, 0)} | {final_counts.get(master, 0)} |" for master in masters]
    lines += ["", f"kept instances {len(own_kept)}, faults {len(faults)}"] + faults
    out = pathlib.Path(args.out)
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text("\n".join(lines) + "\n")
    print("\n".join(lines))
    return 1 if faults else 0


if __name__ == "__main__":
    sys.exit(main())
