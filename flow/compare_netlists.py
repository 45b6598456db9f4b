"""Source netlist against the routed database"""

import re
import sys

import odb

SUPPLY_TYPES = ("POWER", "GROUND")
INSTANCE = re.compile(r"^(\\?\S+)\s+(\\?\S+)\s*\((.*)\)$", re.DOTALL)
CONNECTION = re.compile(r"\.(\\?\S+?)\s*\(\s*([^()]*?)\s*\)")
IDENTIFIER = re.compile(r"^\\?[A-Za-z_][\w$\[\].]*$")


class Netlist:
    def __init__(self):
        self.ports = {}
        self.masters = {}
        self.pin_nets = {}

    def net_pins(self):
        nets = {}
        for (instance, pin), net in self.pin_nets.items():
            nets.setdefault(net, set()).add(f"{instance}/{pin}")
        for port in self.ports:
            nets.setdefault(port, set()).add(f"port {port}")
        return nets


def plain(name):
    return name[1:] if name.startswith("\\") else name


def read_source(path):
    """Read a flat netlist as write_verilog -noattr -noexpr gives it."""
    text = open(path).read()
    text = re.sub(r"/\*.*?\*/", " ", text, flags=re.DOTALL)
    text = re.sub(r"//[^\n]*", " ", text)
    text = re.sub(r"\bendmodule\b", ";", text)
    netlist = Netlist()
    modules = 0
    for statement in text.split(";"):
        statement = " ".join(statement.split())
        if not statement:
            continue
        keyword = statement.split()[0]
        if keyword == "module":
            modules += 1
        elif keyword in ("input", "output", "inout"):
            for name in statement.split(None, 1)[1].split(","):
                name = name.strip()
                if not IDENTIFIER.match(name) or "[" in name:
                    raise ValueError(f"{path}: port declaration not understood: {statement}")
                netlist.ports[plain(name)] = keyword
        elif keyword == "wire":
            continue
        else:
            match = INSTANCE.match(statement)
            if not match:
                raise ValueError(f"{path}: statement not understood: {statement}")
            master, instance = match.group(1), plain(match.group(2))
            netlist.masters[instance] = master
            body = match.group(3)
            connections = CONNECTION.findall(body)
            if len(connections) != body.count("."):
                raise ValueError(f"{path}: connections of {instance} not understood: {body}")
            for pin, net in connections:
                if not net:
                    continue
                if not IDENTIFIER.match(net):
                    raise ValueError(f"{path}: {instance}/{pin} is tied to '{net}', not a net")
                netlist.pin_nets[(instance, plain(pin))] = plain(net)
    if modules != 1:
        raise ValueError(f"{path}: {modules} modules, expected one flat module")
    return netlist


def is_filler(instance):
    """Fill and decap cells: CORE SPACER masters with no signal pin connected."""
    if instance.getMaster().getType() != "CORE_SPACER":
        return False
    return all(term.getNet() is None or term.getSigType() in SUPPLY_TYPES
               for term in instance.getITerms())


def read_database(path):
    database = odb.dbDatabase.create()
    odb.read_db(database, path)
    block = database.getChip().getBlock()
    netlist = Netlist()
    fillers = 0
    for term in block.getBTerms():
        if term.getSigType() not in SUPPLY_TYPES:
            netlist.ports[term.getName()] = term.getIoType().lower()
    for instance in block.getInsts():
        if is_filler(instance):
            fillers += 1
            continue
        name = instance.getName()
        netlist.masters[name] = instance.getMaster().getName()
        for term in instance.getITerms():
            net = term.getNet()
            if net is not None and term.getSigType() not in SUPPLY_TYPES:
                netlist.pin_nets[(name, term.getMTerm().getName())] = net.getName()
    return netlist, fillers


def differences(kind, source, routed, show=str):
    found = []
    for key in sorted(set(source) | set(routed), key=str):
        if source.get(key) != routed.get(key):
            found.append(f"{kind} {show(key)}: source {source.get(key)}, routed {routed.get(key)}")
    return found


def main():
    if len(sys.argv) != 3:
        print("usage: openroad -python -exit compare_netlists.py SOURCE.v ROUTED.odb", file=sys.stderr)
        sys.exit(2)
    try:
        source = read_source(sys.argv[1])
    except (OSError, ValueError) as error:
        print(f"compare_netlists: error: {error}", file=sys.stderr)
        sys.exit(2)
    routed, fillers = read_database(sys.argv[2])
    if not source.masters or not routed.masters:
        print("compare_netlists: error: a netlist without cells", file=sys.stderr)
        sys.exit(2)

    # compare ports, masters, pins and nets
    found = differences("port", source.ports, routed.ports)
    found += differences("cell", source.masters, routed.masters)
    found += differences("pin", source.pin_nets, routed.pin_nets, lambda key: "/".join(key))
    source_nets = {net: " ".join(sorted(pins)) for net, pins in source.net_pins().items()}
    routed_nets = {net: " ".join(sorted(pins)) for net, pins in routed.net_pins().items()}
    found += differences("net", source_nets, routed_nets)

    for line in found:
        print(line)
    print(f"compare_netlists: {len(source.masters)} source cells, {len(routed.masters)} routed cells, "
          f"{len(source_nets)} source nets, {fillers} fill and decap cells left out")
    print(f"netlist_differences = {len(found)}")
    sys.exit(1 if found else 0)


if __name__ == "__main__":
    main()
