# ---------------------------------------------------------------------------
# test_block_function.py  the block netlists add, evaluated gate by gate
# ---------------------------------------------------------------------------
import random

import pytest

from ocftl import blockcheck, cells
from test_blockcheck import own_text

BITS = 16
ADDS = 200
SEED = 9


def maj(a, b, c):
    return (a & b) | (c & (a | b))


# kit cells by their data sheets; the flops pass D on, since a vector
# crosses one input and one output flop
KIT = {
    "sky130_fd_sc_hd__dfxtp_1": lambda pins: {"Q": pins["D"]},
    "sky130_fd_sc_hd__inv_1": lambda pins: {"Y": 1 - pins["A"]},
    "sky130_fd_sc_hd__fa_1": lambda pins: {"COUT": maj(pins["A"], pins["B"], pins["CIN"]),
                                           "SUM": pins["A"] ^ pins["B"] ^ pins["CIN"]},
}


def evaluate_model(name):
    """Output functions in evaluate (CLK low) of an OCFTL cell, from the
    characteriser's cell table."""
    outputs = cells.cell(name).outputs
    return lambda pins: {output.pin: int(cells.evaluate(output.evaluate, pins)) for output in outputs}


def simulate(instances, inputs):
    """Every net's value after the combinational evaluate, window drivers
    left out; the passes are bounded by the number of instances."""
    models = dict(KIT)
    for master, _ in instances.values():
        if master.startswith("ocftl_") and master != "ocftl_clkinv_2":
            models.setdefault(master, evaluate_model(master))
    values = dict(inputs)
    cells = [(name, master, pins) for name, (master, pins) in instances.items() if "win_" not in name]
    for _ in range(len(cells) + 1):
        changed = False
        for name, master, pins in cells:
            if master not in models:
                raise AssertionError(f"no model for {name} ({master})")
            ins = {pin: values.get(net) for pin, net in pins.items() if pin not in ("CLK", "CLKB")}
            if None in [ins[pin] for pin in ins if pin not in ("Q", "Y", "X", "COUT", "SUM", "COUT_N", "SUM_N")]:
                continue
            for pin, value in models[master](ins).items():
                if values.get(pins[pin]) != value:
                    values[pins[pin]] = value
                    changed = True
        if not changed:
            return values
    raise AssertionError("the netlist did not settle")


def vectors():
    draw = random.Random(SEED)
    found = [(0xFFFF, 0, 0), (0xFFFF, 0, 1), (0, 0xFFFF, 1), (0xFFFF, 0xFFFF, 1), (0, 0, 0), (0x0001, 0xFFFF, 0)]
    found += [(draw.getrandbits(BITS), draw.getrandbits(BITS), draw.getrandbits(1)) for _ in range(ADDS)]
    return found


def ports(first, second, carry):
    values = {"cin": carry}
    for bit in range(BITS):
        values[f"a[{bit}]"] = (first >> bit) & 1
        values[f"b[{bit}]"] = (second >> bit) & 1
    return values


def result(values):
    total = sum(values[f"sum[{bit}]"] << bit for bit in range(BITS))
    return total | values["cout"] << BITS


@pytest.mark.parametrize("block", ["rca16_ocftl", "rca16_hd", "ocftl_rows"])
def test_block_adds(block):
    instances = blockcheck.parse(own_text(block))
    for first, second, carry in vectors():
        assert result(simulate(instances, ports(first, second, carry))) == first + second + carry, \
            f"{block}: 0x{first:04X} + 0x{second:04X} + {carry}"


def test_rows_chain_and_lone_bits():
    instances = blockcheck.parse(own_text("ocftl_rows"))
    for chain_in in (0, 1):
        for bits in range(8):
            a, b, carry = bits & 1, bits >> 1 & 1, bits >> 2 & 1
            inputs = dict(ports(0, 0, 0), chain_in=chain_in)
            # each bit gets other operands, so that crossed wiring between them shows
            inputs.update(fa_a=a, fa_b=b, fa_cin=carry, fa2_a=1 - a, fa2_b=1 - b, fa2_cin=1 - carry,
                          ha_a=b, ha_b=carry)
            values = simulate(instances, inputs)
            assert values["chain_out"] == chain_in          # 20 inversions
            assert (values["fa_cout"], values["fa_sum"]) == (maj(a, b, carry), a ^ b ^ carry)
            assert (values["fa2_cout"], values["fa2_sum"]) == (1 - maj(a, b, carry), 1 - (a ^ b ^ carry))
            assert (values["ha_cout"], values["ha_sum"]) == (b & carry, b ^ carry)


def test_swapped_inversion_is_caught():
    # an odd bit given its operand without the inverter ahead of its flop
    text = own_text().replace(".D(a_n[3])", ".D(a[3])")
    instances = blockcheck.parse(text)
    wrong = [vector for vector in vectors()
             if result(simulate(instances, ports(*vector))) != sum(vector)]
    assert wrong


def test_missing_model_fails():
    instances = blockcheck.parse(own_text().replace("ocftl_sumb_1 bit4_sum ", "ocftl_nokit_1 bit4_sum "))
    with pytest.raises(cells.CellError):
        simulate(instances, ports(1, 2, 0))
