#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# gen_netlist.py  gate netlists of the routed blocks
# ---------------------------------------------------------------------------
import argparse
import pathlib
import sys

BITS = 16
KIT = "sky130_fd_sc_hd__"
FLOP = KIT + "dfxtp_1"
INVERTER = KIT + "inv_1"
DELAY = KIT + "dlymetal6s4s_1"

# Instance and net names that the flow hooks and the block check rely on:
# window driver instances start with win_, EE-FTL instances are bitN_carry,
# bitN_sum, chainN, fa, fa2 and ha, and the nets they drive keep their names.
BLOCKS = ("rca16_ocftl", "rca16_hd", "ocftl_rows")


class Netlist:
    def __init__(self, name):
        self.name = name
        self.ports = []
        self.wires = []
        self.cells = []

    def port(self, direction, name, width=None):
        self.ports.append((direction, name, width))

    def wire(self, *names):
        for name in names:
            if name not in self.wires:
                self.wires.append(name)

    def cell(self, master, instance, **pins):
        self.cells.append((master, instance, pins))

    def text(self, generator_args):
        lines = ["// " + "-" * 75,
                 f"// {self.name}.v  gate netlist of the {self.name} block",
                 "// " + "-" * 75,
                 f"// Written by block/gen_netlist.py {generator_args}; do not edit.",
                 f"module {self.name} ({', '.join(name for _, name, _ in self.ports)});"]
        for direction, name, width in self.ports:
            bus = f"[{width - 1}:0] " if width else ""
            lines.append(f"  {direction:<6} {bus}{name};")
        lines.append("")
        for name in self.wires:
            lines.append(f"  wire {name};")
        lines.append("")
        for master, instance, pins in self.cells:
            connections = ", ".join(f".{pin}({net})" for pin, net in pins.items())
            lines.append(f"  {master} {instance} ({connections});")
        lines.append("endmodule")
        return "\n".join(lines) + "\n"


# ===========================================================================
# Window drivers
# ===========================================================================
def window_driver(netlist, prefix, stages, clock, clkb):
    """stage_k = CLK | delay(stage_k-1), CLKB = !stage_N (Window driver and
    benches, section 1), with the last OR as a nor2_4 and an inv_4."""
    previous = clock
    for stage in range(1, stages + 1):
        delayed, output = f"{prefix}_delayed{stage}", f"{prefix}_stage{stage}"
        netlist.wire(delayed, output)
        netlist.cell(DELAY, f"{prefix}_delay{stage}", A=previous, X=delayed)
        if stage < stages:
            netlist.cell(KIT + "or2_1", f"{prefix}_or{stage}", A=delayed, B=clock, X=output)
        else:
            either = f"{prefix}_either{stage}"
            netlist.wire(either)
            netlist.cell(KIT + "nor2_4", f"{prefix}_nor{stage}", A=delayed, B=clock, Y=either)
            netlist.cell(KIT + "inv_4", f"{prefix}_inv{stage}", A=either, Y=output)
        previous = output
    netlist.wire(clkb)
    netlist.cell("ocftl_clkinv_2", f"{prefix}_clkinv", A=previous, Y=clkb)


# ===========================================================================
# Adders
# ===========================================================================
def flop(netlist, instance, data, out):
    netlist.cell(FLOP, instance, CLK="clk", D=data, Q=out)


def operand_flops(netlist, invert_odd):
    """Input flops of A, B and CIN; odd bits of the alternating adder take
    their operands inverted, through an inverter ahead of the flop."""
    for letter in ("a", "b"):
        for bit in range(BITS):
            operand = f"{letter}_q[{bit}]"
            if invert_odd and bit % 2:
                inverted = f"{letter}_n[{bit}]"
                netlist.cell(INVERTER, f"{letter}_invert{bit}", A=f"{letter}[{bit}]", Y=inverted)
                flop(netlist, f"{letter}_flop{bit}", inverted, operand)
            else:
                flop(netlist, f"{letter}_flop{bit}", f"{letter}[{bit}]", operand)
    netlist.wire("[15:0] a_q", "[15:0] b_q")
    if invert_odd:
        netlist.wire("[15:0] a_n", "[15:0] b_n")
    netlist.wire("carry0")
    flop(netlist, "cin_flop", "cin", "carry0")


def alternating_adder(netlist, clkb):
    """ocftl_carryb_1 and ocftl_sumb_1 in every bit; carry{N} is the carry
    into bit N, inverted into odd bits."""
    for bit in range(BITS):
        carry_in, carry_out, total = f"carry{bit}", f"carry{bit + 1}", f"sum{bit}"
        netlist.wire(carry_out, total)
        operands = dict(A=f"a_q[{bit}]", B=f"b_q[{bit}]", C=carry_in)
        netlist.cell("ocftl_carryb_1", f"bit{bit}_carry", **operands, CLK="clk", CLKB=clkb, COUT_N=carry_out)
        netlist.cell("ocftl_sumb_1", f"bit{bit}_sum", **operands, K_N=carry_out, CLK="clk", CLKB=clkb,
                     SUM_N=total)


def sum_flops(netlist, invert_even):
    """Output flops; even bits of the alternating adder give SUM_N, which
    an inverter behind the flop turns back into SUM."""
    for bit in range(BITS):
        if invert_even and bit % 2 == 0:
            stored = f"sum_q{bit}"
            netlist.wire(stored)
            flop(netlist, f"sum_flop{bit}", f"sum{bit}", stored)
            netlist.cell(INVERTER, f"sum_invert{bit}", A=stored, Y=f"sum[{bit}]")
        else:
            flop(netlist, f"sum_flop{bit}", f"sum{bit}", f"sum[{bit}]")
    flop(netlist, "cout_flop", f"carry{BITS}", "cout")


def adder_ports(netlist):
    netlist.port("input", "clk")
    netlist.port("input", "a", BITS)
    netlist.port("input", "b", BITS)
    netlist.port("input", "cin")
    netlist.port("output", "sum", BITS)
    netlist.port("output", "cout")


def rca16_ocftl(stages):
    netlist = Netlist("rca16_ocftl")
    adder_ports(netlist)
    operand_flops(netlist, invert_odd=True)
    window_driver(netlist, "win", stages, "clk", "clkb")
    alternating_adder(netlist, "clkb")
    sum_flops(netlist, invert_even=True)
    return netlist


def rca16_hd():
    netlist = Netlist("rca16_hd")
    adder_ports(netlist)
    operand_flops(netlist, invert_odd=False)
    for bit in range(BITS):
        netlist.wire(f"carry{bit + 1}", f"sum{bit}")
        netlist.cell(KIT + "fa_1", f"bit{bit}_fa", A=f"a_q[{bit}]", B=f"b_q[{bit}]", CIN=f"carry{bit}",
                     COUT=f"carry{bit + 1}", SUM=f"sum{bit}")
    sum_flops(netlist, invert_even=False)
    return netlist


# ===========================================================================
# Every row cell
# ===========================================================================
CHAIN = 20
CHAIN_DRIVER_STAGES = 4    # the stages of ocftl_window_driver (benches/window_driver.sp)

# lone adder bits: cell, instance, data inputs
LONE_BITS = (("ocftl_fa_1", "fa", ("a", "b", "cin")),
             ("ocftl_fa_2", "fa2", ("a", "b", "cin")),
             ("ocftl_ha_1", "ha", ("a", "b")))


def ocftl_rows(stages):
    """rca16_ocftl, the 20-stage ocftl_inv_1 chain and one bit of each lone
    adder cell, the chain and the bits on a second CLKB from a driver with
    the stages of ocftl_window_driver (CHAIN_DRIVER_STAGES)."""
    netlist = rca16_ocftl(stages)
    netlist.name = "ocftl_rows"
    netlist.port("input", "chain_in")
    netlist.port("output", "chain_out")
    for _, instance, inputs in LONE_BITS:
        for letter in inputs:
            netlist.port("input", f"{instance}_{letter}")
        netlist.port("output", f"{instance}_sum")
        netlist.port("output", f"{instance}_cout")
    window_driver(netlist, "chain_win", CHAIN_DRIVER_STAGES, "clk", "chain_clkb")

    netlist.wire("chain0")
    flop(netlist, "chain_flop_in", "chain_in", "chain0")
    for stage in range(1, CHAIN + 1):
        netlist.wire(f"chain{stage}")
        netlist.cell("ocftl_inv_1", f"chain{stage}", A=f"chain{stage - 1}", CLK="clk", CLKB="chain_clkb",
                     Y=f"chain{stage}")
    flop(netlist, "chain_flop_out", f"chain{CHAIN}", "chain_out")

    for master, instance, inputs in LONE_BITS:
        lone_bit(netlist, master, instance, inputs)
    return netlist


def lone_bit(netlist, master, instance, inputs):
    """An adder cell between input and output flops, on the chain's CLKB."""
    for letter in inputs:
        netlist.wire(f"{instance}_{letter}_q")
        flop(netlist, f"{instance}_{letter}_flop", f"{instance}_{letter}", f"{instance}_{letter}_q")
    netlist.wire(f"{instance}_sum_d", f"{instance}_cout_d")
    operands = {letter.upper(): f"{instance}_{letter}_q" for letter in inputs}
    netlist.cell(master, instance, **operands, CLK="clk", CLKB="chain_clkb",
                 COUT=f"{instance}_cout_d", SUM=f"{instance}_sum_d")
    flop(netlist, f"{instance}_sum_flop", f"{instance}_sum_d", f"{instance}_sum")
    flop(netlist, f"{instance}_cout_flop", f"{instance}_cout_d", f"{instance}_cout")


def build(name, stages):
    if name == "rca16_ocftl":
        return rca16_ocftl(stages)
    if name == "rca16_hd":
        return rca16_hd()
    if name == "ocftl_rows":
        return ocftl_rows(stages)
    raise ValueError(f"unknown block {name}")


def main(argv=None):
    parser = argparse.ArgumentParser(description="Write the gate netlist of a routed block.")
    parser.add_argument("block", choices=BLOCKS)
    parser.add_argument("--stages", type=int, default=6,
                        help="stages of the adder's window driver (6 in the block, fewer in a short-window copy)")
    parser.add_argument("--out", required=True)
    args = parser.parse_args(argv)
    if args.stages < 1:
        parser.error("--stages must be at least 1")
    netlist = build(args.block, args.stages)
    out = pathlib.Path(args.out)
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(netlist.text(f"{args.block} --stages {args.stages}"))
    return 0


if __name__ == "__main__":
    sys.exit(main())
