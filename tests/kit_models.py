import re

from carts.kit import MODELS, kit_file


def kit_model(kind="rppd", corner="typ"):
    """The model card's own figures of a resistor type, for comparison with a fit."""
    corners = kit_file(f"{MODELS}/cornerRES.lib").read_text()
    section = re.search(rf"\.LIB res_{corner}\b(.*?)\.ENDL res_{corner}\b", corners, re.S | re.I).group(1)
    cards = kit_file(f"{MODELS}/resistors_mod.lib").read_text()
    subcircuit = re.search(rf"\.subckt {kind}\b(.*?)\.ends {kind}\b", cards, re.S | re.I).group(1)

    def number(pattern, text):
        found = re.search(pattern, text)
        return float(found.group(1)) if found else None

    # The body width is weff from the subcircuit in m plus xw from the model card in um.
    weff = number(r"weff=w([-+]\d*\.?\d+(?:e[-+]?\d+)?)", subcircuit)
    model = {
        "rsh": number(rf"rsh_{kind}\s*=\s*([-+.\de]+)", section),
        "dw": 1e6 * weff + number(r"\bxw=([-+.\de]+)", subcircuit),
        "tc_body": number(r"\btc1=([-+.\de]+)", subcircuit),
        "tc2_body": number(r"\btc2=([-+.\de]+)", subcircuit),
        "tc_end": number(r"\btc1rc=([-+.\de]+)", subcircuit),
    }
    rend = number(r"rzspec=([-+.\de]+)", subcircuit)
    if rend is not None:
        model["rend"] = 1e6 * rend
    return model
