VM = 0.55
VMP = 0.85
VSUM = 0.35
VREF = VMP - VM
LSB = VREF / 256
FULL_SCALE = 255
SPAN = 2 * FULL_SCALE * LSB


def ideal(sign, magnitude):
    """Ideal output of a signed code: sign 0 steps up from VM, sign 1 steps down."""
    return VM + (1 - 2 * sign) * magnitude * LSB


def label(sign, magnitude):
    return ("-" if sign else "+") + str(magnitude)


def tag(sign, magnitude):
    """The label as it stands in a figure's name: p12 for +12, m0 for -0."""
    return label(sign, magnitude).replace("+", "p").replace("-", "m")


def parse_label(text):
    """'+12' or '-0' as (sign, magnitude)."""
    if len(text) < 2 or text[0] not in "+-" or not text[1:].isdigit():
        raise ValueError(f"not a signed code: {text!r}")
    magnitude = int(text[1:])
    if magnitude > FULL_SCALE:
        raise ValueError(f"magnitude out of range: {text!r}")
    return int(text[0] == "-"), magnitude
