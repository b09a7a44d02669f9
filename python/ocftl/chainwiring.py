# ---------------------------------------------------------------------------
# chainwiring.py  the chain20_routed bench from the wiring of ocftl_rows
# ---------------------------------------------------------------------------
"""Writes benches/chain20_routed.sp: the 20-stage ocftl_inv_1 chain of the
chain20 bench with each stage output, the chain's CLKB and the inner nets
of its window driver loaded by their total capacitance in the SPEF of the
routed ocftl_rows (wire and coupling, lumped to ground)."""
import argparse
import pathlib
import re
import sys

STAGES = 20
DRIVER = "ocftl_window_driver"
BLOCK_DRIVER = "chain_win_"      # prefix of the chain driver's nets in ocftl_rows
BLOCK_CLKB = "chain_clkb"
UNITS = {"PF": 1e-12, "FF": 1e-15, "NF": 1e-9, "UF": 1e-6}


class WiringError(ValueError):
    pass


# ===========================================================================
# SPEF
# ===========================================================================
def net_capacitances(text):
    """{net: total capacitance in F} of every *D_NET of a SPEF."""
    unit = re.search(r"^\*C_UNIT\s+(\S+)\s+(\S+)\s*$", text, re.MULTILINE)
    if not unit:
        raise WiringError("SPEF has no *C_UNIT line")
    try:
        scale = float(unit.group(1)) * UNITS[unit.group(2).upper()]
    except (KeyError, ValueError):
        raise WiringError(f"SPEF *C_UNIT '{unit.group(1)} {unit.group(2)}' not understood") from None

    names = {}
    in_map = False
    for line in text.splitlines():
        if line.startswith("*NAME_MAP"):
            in_map = True
            continue
        if in_map:
            if not line.strip():
                continue
            match = re.fullmatch(r"(\*\d+)\s+(\S+)", line.strip())
            if not match:
                break
            names[match.group(1)] = match.group(2).replace("\\", "")

    found = {}
    for match in re.finditer(r"^\*D_NET\s+(\S+)\s+(\S+)", text, re.MULTILINE):
        name = names.get(match.group(1), match.group(1)).replace("\\", "")
        try:
            value = float(match.group(2))
        except ValueError:
            raise WiringError(f"*D_NET {name}: capacitance '{match.group(2)}' is no number") from None
        if value < 0:
            raise WiringError(f"*D_NET {name}: negative capacitance {value}")
        found[name] = value * scale
    if not found:
        raise WiringError("SPEF has no *D_NET")
    return found


# ===========================================================================
# Window driver
# ===========================================================================
def driver_nodes(text):
    """Inner nodes of ocftl_window_driver in the benches' driver file."""
    body = re.search(rf"^\.subckt\s+{DRIVER}\s+(.*?)$(.*?)^\.ends", text, re.MULTILINE | re.DOTALL | re.IGNORECASE)
    if not body:
        raise WiringError(f"no subcircuit {DRIVER}")
    ports = set(body.group(1).lower().split())
    nodes = []
    for line in body.group(2).splitlines():
        words = line.split()
        if not words or not words[0].lower().startswith("x"):
            continue
        for node in words[1:-1]:
            node = node.lower()
            if node not in ports and node not in nodes:
                nodes.append(node)
    if not nodes:
        raise WiringError(f"{DRIVER} has no inner node")
    return nodes


def loads(capacitances, nodes):
    """[(bench node, net, capacitance)] of the stage outputs, CLKB and the
    driver's inner nodes. Every driver net of the block must be an inner
    node of the benches' driver, and every inner node a net of the block."""
    chosen = []
    for stage in range(STAGES + 1):
        net = f"chain{stage}"
        if net not in capacitances:
            raise WiringError(f"the SPEF has no net {net}")
        chosen.append((f"N{stage}", net, capacitances[net]))
    if BLOCK_CLKB not in capacitances:
        raise WiringError(f"the SPEF has no net {BLOCK_CLKB}")
    chosen.append(("CLKB", BLOCK_CLKB, capacitances[BLOCK_CLKB]))

    block = sorted(net[len(BLOCK_DRIVER):].lower() for net in capacitances if net.startswith(BLOCK_DRIVER))
    if sorted(nodes) != block:
        raise WiringError(f"the block's chain driver has nets {block}, the benches' {DRIVER} has {sorted(nodes)}")
    for node in nodes:
        net = next(net for net in capacitances if net.lower() == BLOCK_DRIVER + node)
        chosen.append((f"xdriver.{node}", net, capacitances[net]))
    return chosen


# ===========================================================================
# Deck
# ===========================================================================
HEAD = """OCFTL chain20_routed bench
* ---------------------------------------------------------------------------
* chain20_routed.sp  20-stage ocftl_inv_1 chain with the wiring of ocftl_rows
* ---------------------------------------------------------------------------
* Written by python/ocftl/chainwiring.py from the SPEF of the routed
* ocftl_rows (make blocks); do not edit, run make chain-bench.

.include benches/window_driver.sp

* ===========================================================================
* Supplies, clock and input
* ===========================================================================
VPWR    VPWR    0  {vdd}
VCHAIN  VCHAIN  0  {vdd}
VGND    VGND    0  0

* The block's clock: 8 ns cycles with CLK high for the 1 ns reset, through
* a kit clock buffer. The input goes 0, 1, 0 in three evaluates; it moves
* in the reset, as from the block's input flop.
VCLK    CLKIN   0  PULSE({vdd} 0 1n 50p 50p 6.95n 8n)
XCLK    CLKIN   VGND VGND VPWR VPWR CLK  sky130_fd_sc_hd__clkbuf_4
VIN     INN     0  PWL(0 {vdd} 8.3n {vdd} 8.35n 0 16.3n 0 16.35n {vdd})
XIN     INN     VGND VGND VPWR VPWR N0   sky130_fd_sc_hd__inv_1

Xdriver CLK CLKB VGND VPWR ocftl_window_driver

* ===========================================================================
* Chain, with stage 20 into a flop as in the block
* ===========================================================================
"""

TAIL = """
* ===========================================================================
* Transient
* ===========================================================================
.tran 2p 24.6n

* ===========================================================================
* Waveforms for the post-processing
* ===========================================================================
* quit ends the batch run here. Without it ngspice -b runs the transient a
* second time after the control block.
.control
run
set wr_singlescale
set wr_vecnames
option numdgt=7
wrdata chain20_routed.dat v(CLK) v(CLKB) {nodes}
quit
.endc

.end
"""


def deck(chosen, source):
    lines = [HEAD.rstrip("\n")]
    for stage in range(1, STAGES + 1):
        lines.append(f"X{stage:<3} N{stage - 1:<3} CLK CLKB VGND VGND VCHAIN VCHAIN N{stage:<3} ocftl_inv_1")
    lines.append("XFLOP CLK N20 VGND VGND VPWR VPWR Q sky130_fd_sc_hd__dfxtp_1")
    lines += ["", "* ===========================================================================",
              f"* Wiring of the routed ocftl_rows, from {source}",
              "* ===========================================================================",
              "* bench node, block net"]
    for index, (node, net, value) in enumerate(chosen):
        lines.append(f"CW{index:<3} {node:<18} 0  {value * 1e15:.4f}f  $ {net}")
    nodes = " ".join(f"v(N{stage})" for stage in range(STAGES + 1))
    return "\n".join(lines) + "\n" + TAIL.replace("{nodes}", nodes)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Write the chain20_routed bench from the SPEF of ocftl_rows.")
    parser.add_argument("--spef", required=True)
    parser.add_argument("--driver", default="benches/window_driver.sp")
    parser.add_argument("--source", default="the SPEF of make blocks",
                        help="how the deck names the SPEF it was written from")
    parser.add_argument("--out", required=True)
    args = parser.parse_args(argv)
    try:
        capacitances = net_capacitances(pathlib.Path(args.spef).read_text())
        chosen = loads(capacitances, driver_nodes(pathlib.Path(args.driver).read_text()))
    except (OSError, WiringError) as error:
        print(f"chainwiring: {error}", file=sys.stderr)
        return 1
    pathlib.Path(args.out).write_text(deck(chosen, args.source))
    return 0


if __name__ == "__main__":
    sys.exit(main())
