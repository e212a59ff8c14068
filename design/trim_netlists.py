"""Writes cells/trim_dac.spice and cells/trim_cmp.spice: python3 -m design.trim_netlists [ROOT]."""
import sys
from pathlib import Path

ROOT = Path(sys.argv[1]) if len(sys.argv) > 1 else Path(__file__).resolve().parent.parent
RN = 260
RP = 120
RI = 60
MASTER_UNITS = 25
GENERATED = "* written by design/trim_netlists.py; edit that script, not this file"

FIXED_W = 2.92
# lsb weight: (series count, width); widths trimmed at tt so that series stacks keep binary ratios
UNITS = {16: (1, 0.91), 8: (2, 0.93), 4: (4, 0.95), 2: (8, 0.96), 1: (16, 0.965)}
BITS = {16: 4, 8: 3, 4: 2, 2: 1, 1: 0}
REF_STACK = 6
REF_W = 6

class Net:
    def __init__(self, ports):
        self.lines = []
        self.local = []
        self.ports = ports
        self.first = {}
    def add(self, text):
        self.lines.append(text)
    def node(self, name):
        if name not in self.local:
            self.local.append(name)
        return name
    def fet(self, name, d, g, s, b, dev, w, l, reason, count=1, matched=True):
        ad = 0.29 * w
        pd = 2 * w + 0.58
        many = (f" m={count} mult={count}" if matched else f" m={count}") if count > 1 else ""
        line = (f"x{name} {d} {g} {s} {b} sky130_fd_pr__{dev} w={w:g} l={l:g}{many} "
                f"ad={ad:.4g} as={ad:.4g} pd={pd:.4g} ps={pd:.4g}")
        # a repeated device points at the first of its kind, which carries the reason
        kind = (dev, w, l, count)
        if reason:
            self.first.setdefault(kind, name)
            line += f" $ {reason}"
        elif kind in self.first:
            line += f" $ same as x{self.first[kind]}"
        self.add(line)
    def loads(self, signal_ports):
        self.add("")
        self.add("* estimated wire loads")
        k = 1
        for p in signal_ports:
            self.add(f"cw{k} {p} vss 10f")
            k += 1
        for n in self.local:
            self.add(f"cw{k} {n} vss 2f")
            k += 1

def inverter(net, name, a, y, vdd="vdd", reason=True):
    net.fet(f"{name}n", y, a, "vss", "vss", "nfet_01v8", 0.42, 0.15, "minimum" if reason else "")
    net.fet(f"{name}p", y, a, vdd, "vdd", "pfet_01v8", 0.84, 0.15, "standard vt for low leakage when hot" if reason else "")

def nand(net, name, a, b, y, reason=True):
    mid = net.node(f"{name}_mid")
    net.fet(f"{name}n1", y, a, mid, "vss", "nfet_01v8", 0.42, 0.15, "minimum" if reason else "")
    net.fet(f"{name}n2", mid, b, "vss", "vss", "nfet_01v8", 0.42, 0.15, "")
    net.fet(f"{name}p1", y, a, "vdd", "vdd", "pfet_01v8", 0.84, 0.15, "standard vt for low leakage when hot" if reason else "")
    net.fet(f"{name}p2", y, b, "vdd", "vdd", "pfet_01v8", 0.84, 0.15, "")

def unit(net, name, weight, gate, cas, on_gate, off_gate, out, first, dump_reason="dumps it so that it never turns off"):
    series, w = UNITS[weight]
    prev = "vdd"
    for k in range(series):
        node = net.node(f"{name}_s{k + 1}" if k < series - 1 else f"{name}_top")
        reason = ""
        if first and k == 0:
            reason = {1: "single element", 2: "two in series", 4: "four in series",
                      8: "eight in series", 16: "sixteen in series"}[series]
            reason += f", width trimmed at tt for {weight} lsb"
        net.fet(f"{name}_{k + 1}", node, gate, prev, "vdd", "pfet_01v8_lvt", w, 8, reason)
        prev = node
    drain = net.node(f"{name}_out")
    net.fet(f"{name}_c", drain, cas, prev, "vdd", "pfet_01v8_lvt", w, 1, "cascode" if first else "")
    net.fet(f"{name}_on", out, on_gate, drain, "vdd", "pfet_01v8_lvt", 0.42, 0.35,
            "steers the unit in" if first else "")
    net.fet(f"{name}_off", "vss", off_gate, drain, "vdd", "pfet_01v8_lvt", 0.42, 0.35,
            dump_reason if first else "")

def fixed(net, name, gate, cas, out, first):
    mid = net.node(f"{name}_top")
    net.fet(f"{name}", mid, gate, "vdd", "vdd", "pfet_01v8_lvt", FIXED_W, 8,
            "0.75 iraw, width trimmed at tt" if first else "")
    net.fet(f"{name}_c", out, cas, mid, "vdd", "pfet_01v8_lvt", FIXED_W, 1, "cascode" if first else "")

def trim_dac():
    ports = "vdd vss vbp_raw vcp_raw trim4 trim3 trim2 trim1 trim0 dac vbn vcn vbp vcp"
    net = Net(ports)
    net.add(GENERATED)
    net.add(f".subckt trim_dac {ports}")
    net.add("")
    net.add("* bit complements")
    for b in range(4, -1, -1):
        inverter(net, f"inv{b}", f"trim{b}", net.node(f"trim{b}_b"), reason=(b == 4))
    net.add("")
    net.add("* fixed part")
    fixed(net, "mf", "vbp_raw", "vcp_raw", "dac", True)
    net.add("")
    net.add("* binary units")
    for weight in (16, 8, 4, 2, 1):
        b = BITS[weight]
        unit(net, f"mu{weight}", weight, "vbp_raw", "vcp_raw", f"trim{b}_b", f"trim{b}", "dac", True)
    net.add("")
    net.add("* nmos master: 25 static units of 40 na")
    mid = net.node("master_mid")
    net.fet("mn", mid, "vbn", "vss", "vss", "nfet_01v8_lvt", 0.5, 16, "static unit, im / 25 each", MASTER_UNITS)
    net.fet("mnc", "vbn", "vcn", mid, "vss", "nfet_01v8_lvt", 0.5, 1, "unit cascode", MASTER_UNITS, False)
    net.add(f"xrn vcn vbn vss sky130_fd_pr__res_high_po_0p35 l={RN:g} $ i r drop sets vcn for the unit headroom")
    net.add("")
    net.add("* pmos master: 25 static units of 40 na, fed by an nmos copy of im")
    copy_mid = net.node("copy_mid")
    net.fet("mcn", copy_mid, "vbn", "vss", "vss", "nfet_01v8_lvt", 0.5, 16, "nmos copy of im", MASTER_UNITS)
    net.fet("mcnc", "vcp", "vcn", copy_mid, "vss", "nfet_01v8_lvt", 0.5, 1, "unit cascode", MASTER_UNITS, False)
    pmid = net.node("pmaster_mid")
    net.fet("mp", pmid, "vbp", "vdd", "vdd", "pfet_01v8_lvt", 0.5, 8, "static unit, im / 25 each", MASTER_UNITS)
    net.fet("mpc", "vbp", "vcp", pmid, "vdd", "pfet_01v8_lvt", 0.5, 1, "unit cascode", MASTER_UNITS, False)
    net.add(f"xrp vbp vcp vss sky130_fd_pr__res_high_po_0p35 l={RP:g} $ i r drop sets vcp for the unit headroom")
    net.loads(["vbp_raw", "vcp_raw", "dac", "vbn", "vcn", "vbp", "vcp"])
    net.add(".ends trim_dac")
    return "\n".join(net.lines) + "\n"

def stack(net, name, count, top, gate, dev, w, l, mult, reason):
    prev = "vss"
    for k in range(count):
        node = net.node(f"{name}_s{k + 1}") if k < count - 1 else top
        net.fet(f"{name}_{k + 1}", node, gate, prev, "vss", dev, w, l, reason if k == 0 else "", mult)
        prev = node

def trim_cmp():
    ports = "vdd vss vbp_raw vcp_raw trim4 trim3 trim2 trim1 trim0 dac vcn iref en cmp"
    net = Net(ports)
    net.add(GENERATED)
    net.add(f".subckt trim_cmp {ports}")
    net.add("")
    net.add("* enable")
    en_b = net.node("en_b")
    inverter(net, "inven", "en", en_b)
    cas = net.node("cas")
    net.fet("mtn", cas, "en", "vcp_raw", "vss", "nfet_01v8_lvt", 0.42, 0.15, "passes vcp_raw when enabled, no pmos so that nothing leaks onto it")
    net.fet("mtoff", cas, "en", "vdd", "vdd", "pfet_01v8", 0.42, 1,
            "standard vt, so that its leakage stays off vcp_raw when hot")
    net.add("")
    net.add("* the dac itself is compared while enabled, and the master runs on the replica meanwhile")
    summ = net.node("sum")
    net.fet("msm", "vcn", "en", "dac", "vdd", "pfet_01v8_lvt", 4, 0.35, "dac into the master when disabled, wide for 1.25 ua")
    net.fet("msc", summ, en_b, "dac", "vdd", "pfet_01v8_lvt", 4, 0.35, "dac onto sum while enabled")
    net.add("")
    net.add("* switch gates")
    net.add("* a replica path that is not steered into vcn is dumped, also while disabled. Its off lvt")
    net.add("* cascode and switch in series leak about 1 nA a unit into vcn at ff otherwise, 0.9% of the master.")
    for b in range(4, -1, -1):
        in_b = net.node(f"in{b}_b")
        nand(net, f"nin{b}", f"trim{b}", "en", in_b, reason=(b == 4))
        inverter(net, f"invout{b}", in_b, net.node(f"out{b}_b"), reason=False)
    net.add("")
    net.add("* replica of the dac into vcn")
    fixed_out = net.node("fixed_out")
    fixed(net, "mf", "vbp_raw", cas, fixed_out, True)
    net.fet("mfen", "vcn", en_b, fixed_out, "vdd", "pfet_01v8_lvt", 4, 0.35, "enable switch, wide for 0.75 ua")
    net.fet("mfoff", "vss", "en", fixed_out, "vdd", "pfet_01v8_lvt", 0.42, 0.35,
            "holds fixed_out low while disabled")
    for weight in (16, 8, 4, 2, 1):
        b = BITS[weight]
        unit(net, f"mu{weight}", weight, "vbp_raw", cas, f"in{b}_b", f"out{b}_b", "vcn", True,
             "dumps it whenever it is not steered in")
    net.add("")
    net.add("* half an lsb sunk beside iref, so that the search ends on the nearest code")
    series, w = UNITS[1]
    prev = "vdd"
    for k in range(series):
        node = net.node(f"mh_s{k + 1}" if k < series - 1 else "mh_top")
        net.fet(f"mh_{k + 1}", node, "vbp_raw", prev, "vdd", "pfet_01v8_lvt", w, 8,
                "same stack as the 1 lsb unit" if k == 0 else "")
        prev = node
    half_out = net.node("half_out")
    net.fet("mh_c", half_out, cas, prev, "vdd", "pfet_01v8_lvt", w, 1, "cascode")
    half_gate = net.node("half_gate")
    net.fet("mhen", half_gate, en_b, half_out, "vdd", "pfet_01v8_lvt", 0.42, 0.35, "enable switch")
    net.fet("mhd1", half_gate, half_gate, "vss", "vss", "nfet_01v8_lvt", 2, 16,
            "two diodes against one copy halve it, large so that the half lsb holds to 3%")
    net.fet("mhd2", half_gate, half_gate, "vss", "vss", "nfet_01v8_lvt", 2, 16, "")
    net.fet("mhs", summ, half_gate, "vss", "vss", "nfet_01v8_lvt", 2, 16, "")
    net.add("")
    net.add("* iref diode and its quarter")
    net.add("* both are long stacks in strong inversion, which keeps the 4:1 ratio within 0.1% (sigma);")
    net.add("* a wider device at the same area would sit nearer weak inversion and match worse.")
    ref_mid = net.node("ref_mid")
    ref_gate = net.node("ref_gate")
    stack(net, "mr", REF_STACK, ref_mid, ref_gate, "nfet_01v8", REF_W, 16, 4,
          "in series, four units of the quarter")
    net.fet("mrc", ref_gate, "iref", ref_mid, "vss", "nfet_01v8_lvt", 16, 1, "cascode")
    net.add(f"xrr iref ref_gate vss sky130_fd_pr__res_high_po_0p35 l={RI:g} $ keeps the pin low, so the 100 mohm source loses little")
    copy_mid = net.node("copy_mid")
    stack(net, "mq", REF_STACK, copy_mid, ref_gate, "nfet_01v8", REF_W, 16, 1, "one unit, sinks iref / 4 from sum")
    net.fet("mqc", summ, "iref", copy_mid, "vss", "nfet_01v8_lvt", 4, 1, "cascode at the density of xmrc")
    net.add("")
    net.add("* current comparator")
    net.add("* sum is held near the trip point of the amplifier by the two followers, so that a small")
    net.add("* difference current only has to swing the amplifier output, not the large sum node.")
    amp_vdd = net.node("amp_vdd")
    amp = net.node("amp")
    net.fet("mah", amp_vdd, en_b, "vdd", "vdd", "pfet_01v8", 1, 0.5, "standard vt supply switch, low leakage when hot")
    net.fet("man", amp, summ, "vss", "vss", "nfet_01v8_lvt", 0.42, 2, "long to limit the crossover current")
    net.fet("map", amp, summ, amp_vdd, "vdd", "pfet_01v8_lvt", 0.84, 2, "twice the width of xman, so the trip point sits near mid-supply")
    net.fet("maoff", amp, en_b, "vss", "vss", "nfet_01v8", 0.42, 0.15, "holds amp low when disabled")
    net.fet("mfn", "vdd", amp, summ, "vss", "nfet_01v8_lvt", 0.84, 0.5, "sources the deficit")
    net.fet("mfp", "vss", amp, summ, "vdd", "pfet_01v8_lvt", 0.84, 0.5, "sinks the excess")
    net.add("")
    net.add("* output, cmp = en and not sum")
    amp_b = net.node("amp_b")
    inverter(net, "invamp", amp, amp_b)
    nor_mid = net.node("nor_mid")
    net.fet("mnor1", "cmp", amp_b, "vss", "vss", "nfet_01v8", 0.42, 0.15, "")
    net.fet("mnor2", "cmp", en_b, "vss", "vss", "nfet_01v8", 0.42, 0.15, "")
    net.fet("mnor3", nor_mid, en_b, "vdd", "vdd", "pfet_01v8", 1.68, 0.15, "twice the width for the series pair")
    net.fet("mnor4", "cmp", amp_b, nor_mid, "vdd", "pfet_01v8", 1.68, 0.15, "")
    net.loads(["vbp_raw", "vcp_raw", "dac", "vcn", "iref", "cmp"])
    net.add(".ends trim_cmp")
    return "\n".join(net.lines) + "\n"

if __name__ == "__main__":
    (ROOT / "cells/trim_dac.spice").write_text(trim_dac())
    (ROOT / "cells/trim_cmp.spice").write_text(trim_cmp())
