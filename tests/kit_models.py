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
        "tc2_end": number(r"\btc2rc=([-+.\de]+)", subcircuit),
    }

    # rppd's card gives no tc2rc, which the r3_cmc model then takes as zero
    if model["tc2_end"] is None:
        model["tc2_end"] = 0.0
    rend = number(r"rzspec=([-+.\de]+)", subcircuit)
    if rend is not None:
        model["rend"] = 1e6 * rend
    return model


def off_the_card(resistor_type, model, rel=0.01, dw_nm=2.0, zero=1e-9):
    """Fitted fields more than rel from the card, the width offset by more than dw_nm, and zeros by more than zero."""
    found = []
    for name, expected in model.items():
        fitted = getattr(resistor_type, name)
        if name == "dw":
            bad = abs(fitted - expected) * 1e3 > dw_nm
        elif expected == 0:
            bad = abs(fitted) > zero
        else:
            bad = abs(fitted / expected - 1) > rel
        if bad:
            found.append(f"{name} {fitted:.6g} against {expected:.6g}")
    return found


def string_by_hand(parameters, unit, count):
    """The value at 27 C and the end-point TC in ppm/C of count units by hand.

    Each unit is a body of rsh L / (W + dw) and two ends of rend / W, each with its own TC and TC2 about 27 C, and
    the end-point TC is the line through -40 and 125 C. The parameters are a kit card's or a fit's, of the same names.
    """
    body = parameters["rsh"] * unit.l / (unit.w + parameters["dw"])
    ends = 2 * parameters["rend"] / unit.w

    def value(temperature):
        step = temperature - 27
        return count * (body * (1 + parameters["tc_body"] * step + parameters["tc2_body"] * step ** 2)
                        + ends * (1 + parameters["tc_end"] * step + parameters["tc2_end"] * step ** 2))

    return value(27), (value(125) - value(-40)) / (value(27) * 165) * 1e6
