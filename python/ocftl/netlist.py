# ---------------------------------------------------------------------------
# netlist.py  devices of one subcircuit in a SPICE netlist
# ---------------------------------------------------------------------------
import shlex


class NetlistError(ValueError):
    pass


def parse_subckt(text, name):
    """(ports, {device: fields}) of .subckt NAME in a SPICE netlist.

    Every card inside the subckt must be an X device with four terminals
    (d g s b), a model and key=value parameters.
    """
    # Join continuation lines
    lines = []
    for raw in text.splitlines():
        if raw.startswith("+"):
            if not lines:
                raise NetlistError("continuation line before any card")
            lines[-1] += " " + raw[1:]
        else:
            lines.append(raw)

    ports = None
    devices = {}
    inside = False
    for line in lines:
        card = line.strip()
        if not card or card.startswith("*"):
            continue
        lower = card.lower()
        if lower.startswith(".subckt"):
            tokens = card.split()
            if len(tokens) >= 2 and tokens[1] == name:
                if ports is not None:
                    raise NetlistError(f"two .subckt {name}")
                ports = tokens[2:]
                inside = True
            continue
        if lower.startswith(".ends"):
            inside = False
            continue
        if not inside:
            continue

        # Device card
        if not card[0] in "xX":
            raise NetlistError(f"unexpected card in subckt: {card!r}")
        try:
            tokens = shlex.split(card)
        except ValueError as exc:
            raise NetlistError(f"cannot tokenise {card!r}: {exc}") from exc
        if len(tokens) < 6 or any("=" in t for t in tokens[:6]):
            raise NetlistError(f"device card without 4 terminals and a model: {card!r}")
        params = {}
        for token in tokens[6:]:
            if "=" not in token:
                raise NetlistError(f"bad parameter {token!r} in {card!r}")
            key, value = token.split("=", 1)
            params[key.lower()] = value
        instance = tokens[0][1:]
        if instance in devices:
            raise NetlistError(f"duplicate device {instance}")
        devices[instance] = {
            "d": tokens[1], "g": tokens[2], "s": tokens[3], "b": tokens[4],
            "model": tokens[5], "params": params,
        }
    if ports is None:
        raise NetlistError(f"no .subckt {name}")
    if inside:
        raise NetlistError(f".subckt {name} has no .ends")
    return ports, devices
