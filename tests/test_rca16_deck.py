# ---------------------------------------------------------------------------
# test_rca16_deck.py  the rca16 deck against its generator
# ---------------------------------------------------------------------------
import importlib.util
import pathlib

ROOT = pathlib.Path(__file__).resolve().parents[1]
spec = importlib.util.spec_from_file_location("gen_rca16", ROOT / "benches" / "gen_rca16.py")
gen_rca16 = importlib.util.module_from_spec(spec)
spec.loader.exec_module(gen_rca16)


def test_committed_deck_is_the_generators():
    assert (ROOT / "benches" / "rca16.sp").read_text() == gen_rca16.deck(), "run python3 benches/gen_rca16.py"


def test_vectors_propagate_every_bit_with_either_carry_in():
    adds = gen_rca16.vectors()
    propagate = [(first, second, carry) for first, second, carry in adds if first ^ second == 0xFFFF]
    assert {carry for *_, carry in propagate} == {0, 1}
    assert len(adds) == len(set(adds)) == 16


def test_operands_move_only_in_reset():
    period = gen_rca16.RESET_NS + gen_rca16.EVALUATE_NS
    for line in gen_rca16.pwl("VA0", "A0", [0, 1, 1, 0]):
        for token in line.replace("PWL(", " ").replace(")", " ").split():
            if token.endswith("n") and token != "0":
                time = float(token[:-1])
                # the clock rises at RESET + EVALUATE within each period, and falls 1 ns later
                phase = (time - gen_rca16.RESET_NS) % period
                assert gen_rca16.EVALUATE_NS <= phase <= period, time


def test_first_evaluate_holds_the_last_add():
    # the deck's first evaluate applies the last vector, so that the first add
    # has a reset from the add before it, as in a loop of the adds
    adds = [(0x0000, 0x0000, 1), (0xFFFF, 0x0000, 0)]
    text = gen_rca16.deck(adds=adds)
    source = next(line for line in text.splitlines() if line.startswith("VC0"))
    period = gen_rca16.RESET_NS + gen_rca16.EVALUATE_NS
    first_move = gen_rca16.RESET_NS + gen_rca16.EVALUATE_NS + gen_rca16.CHANGE_NS
    assert source.split("PWL(")[1].split()[:4] == ["0", "0", f"{first_move:.3f}n", "0"]
    assert f".tran 10p {gen_rca16.ns(gen_rca16.RESET_NS + len(adds) * period + gen_rca16.EVALUATE_NS + 0.4)}" in text


def test_adder_clock_pins_hang_on_the_meter():
    text = gen_rca16.deck()
    stages = [line for line in text.splitlines() if line.startswith(("Xcarry", "Xsum"))]
    assert len(stages) == 32
    assert all(" CLKA CLKB " in line for line in stages)
    assert "VCLKA  CLK    CLKA  0" in text
    assert "Xdriver  CLK CLKB VGND VPWR" in text
