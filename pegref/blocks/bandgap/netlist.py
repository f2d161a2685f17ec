import re
from dataclasses import dataclass, field

from pegref.cells import MATRIX, cell, make

PORTS = ["VDDA", "VSSA", "VREF", "IPTAT", "EN", "TRIM3", "TRIM2", "TRIM1", "TRIM0"]
CORE_PORTS = PORTS + ["LPO", "LPI"]
TAPS = 16
INNER_NETS = ["bus", "bn", "x", "y", "c2", "l", "c3", "t15", "o1"]


def switch_nets(core):
    """Amplifier output and upper bus: one net in the bandgap, the two loop ports in the core."""
    return ("LPO", "LPI") if core else ("bus", "bus")


def instances(core=False):
    """(instance, cell, {cell port: block net}) of every primitive in the block."""
    amp, bus = switch_nets(core)
    taps = {f"T{tap}": f"t{tap}" for tap in range(TAPS)}
    selects = {}
    for bit in range(4):
        selects[f"S{bit}"] = f"s{bit}"
        selects[f"S{bit}B"] = f"s{bit}b"
    trims = {f"TRIM{bit}": f"TRIM{bit}" for bit in range(4)}

    return [
        # CORE
        ("xsources", "mirror_bg_pmos", {"BUS": bus, "MP1": "x", "MP2": "y", "MP3": "t15", "MPI": "IPTAT",
                                        "VDDA": "VDDA", "VSSA": "VSSA"}),
        ("xnpn", "npn_m4n24", {"C1": "x", "E1": "l", "C2": "c2", "E2": "l", "C3": "c3", "E3": "VSSA",
                               "VSSA": "VSSA"}),
        ("xres", "rppd_bandgap", {"R1A": "y", "R1B": "c2", "R2A": "c3", "RLA": "l", "RLB": "VSSA",
                                  "RBA": "bms", "RBB": "VSSA", "RZA": "o1", "RZB": "zero", **taps,
                                  "VSSA": "VSSA"}),
        ("xpass", "pass_tree", {**taps, "VREF": "VREF", **selects, "NW": "t15", "VSSA": "VSSA"}),

        # AMPLIFIER
        ("xpair", "pair_bg", {"GA": "x", "GB": "y", "DA": "load", "DB": "o1", "S": "tail", "VSSA": "VSSA"}),
        ("xload", "mirror_load_pmos", {"LD": "load", "LO": "o1", "VDDA": "VDDA", "VSSA": "VSSA"}),
        ("xmiller", "cmim_miller", {"TOP": "zero", "BOT": amp, "VSSA": "VSSA"}),

        # BIAS
        ("xbias", "mirror_bias_nmos", {"BN": "bn", "BM": "pd", "TAIL": "tail", "SINK": amp, "BMS": "bms",
                                       "VSSA": "VSSA"}),
        ("xbeta", "mirror_bm_pmos", {"PD": "pd", "PO": "bn", "VDDA": "VDDA", "VSSA": "VSSA"}),

        # SECOND STAGE, SWITCHES AND START-UP
        ("xswitch_p", "switch_pmos", {"AMP": amp, "BUS": bus, "O1": "o1", "PD": "pd", "SENSE": "sense",
                                      "EN": "EN", "ENB": "enb", "VDDA": "VDDA", "NW": "VDDA", "VSSA": "VSSA"}),
        ("xswitch_n", "switch_nmos", {"BN": "bn", "PD": "pd", "SENSE": "sense", "KICK": "kick", "EN": "EN",
                                      "ENB": "enb", "VSS": "VSSA", "VSSA": "VSSA"}),
        ("xtrim_p", "trim_pmos", {**trims, **selects, "VDDA": "VDDA", "NW": "VDDA", "VSSA": "VSSA"}),
        ("xtrim_n", "trim_nmos", {**trims, **selects, "VSS": "VSSA", "VSSA": "VSSA"}),
        ("xweak", "switch_weak_pmos", {"SENSE": "sense", "X": "x", "ENB": "enb", "KICK": "kick",
                                       "VDDA": "VDDA", "NW": "VDDA", "VSSA": "VSSA"}),
    ]


def subckt_ports(text, name):
    match = re.search(rf"^\.subckt\s+{re.escape(name)}\s+(.*)$", text, flags=re.M | re.I)
    if match is None:
        raise ValueError(f"no subcircuit {name} in its own netlist")
    return match.group(1).split()


@dataclass(frozen=True)
class BandgapBlock:
    """The bandgap, or its core with the loop opened between the amplifier output and the upper bus."""

    name: str = "bandgap"
    core: bool = False
    overrides: dict = field(default_factory=dict)  # cell name: parameters, for the sizing's trial runs

    def primitive(self, name):
        if name in self.overrides:
            return make(MATRIX[name][0], name, self.overrides[name])
        return cell(name)

    def ports(self):
        return CORE_PORTS if self.core else PORTS

    def cells(self):
        """Primitive cells in order of first use."""
        names = []
        for _, name, _ in instances(self.core):
            if name not in names:
                names.append(name)
        return names

    def instance_lines(self):
        lines = []
        for instance, name, connections in instances(self.core):
            ports = subckt_ports(self.primitive(name).netlist(), name)
            missing = sorted(set(ports) - set(connections))
            extra = sorted(set(connections) - set(ports))
            if missing or extra:
                raise ValueError(f"{instance} ({name}): ports left open {missing}, unknown ports {extra}")
            lines.append(f"{instance} {' '.join(connections[port] for port in ports)} {name}")
        return lines

    def netlist(self):
        """Every primitive subcircuit the block uses, then the block's own."""
        parts = [self.primitive(name).netlist() for name in self.cells()]
        own = [f".subckt {self.name} {' '.join(self.ports())}", *self.instance_lines(), f".ends {self.name}"]
        return "".join(parts) + "\n".join(own) + "\n"


def block(name, overrides=None):
    if name not in ("bandgap", "bandgap_core"):
        raise KeyError(f"no block {name!r}")
    return BandgapBlock(name, core=name == "bandgap_core", overrides=dict(overrides or {}))
