# PRBS data for the model bench

# Bits 0 to 35 of the eye's PRBS7 period hold its runs of seven ones, six zeros and five zeros,
# which give settled levels, and three zeros into four ones (bit 31), a rising edge from a settled zero.
FIRST_BIT = 0
BIT_COUNT = 36
LEVEL_V = 0.15


def prbs7():
    """One period of x^7 + x^6 + 1 from all ones, as the eye's PRBS7 source."""
    register = 0x7F
    bits = []
    for _ in range(127):
        bits.append((register >> 6) & 1)
        feedback = ((register >> 6) ^ (register >> 5)) & 1
        register = ((register << 1) | feedback) & 0x7F
    return bits


def piece(first=FIRST_BIT, count=BIT_COUNT):
    """Bits of the PRBS7 period from first, wrapping at its end."""
    bits = prbs7()
    return [bits[(first + index) % len(bits)] for index in range(count)]


def boundary(index, sign):
    if index == 0:
        return f"{{tlead{sign}tedge/2}}"
    return f"{{tlead+{index}*ui{sign}tedge/2}}"


def pwl_source(name, node, bits, polarity, level=LEVEL_V):
    """A PWL source at 0 V until tlead, then the bits with linear edges of tedge."""
    levels = (f"{-polarity * level:g}", f"{polarity * level:g}")
    lines = [f"{name} {node} 0 pwl(0 0"]
    previous = "0"
    for index, bit in enumerate(bits):
        value = levels[bit]
        if value == previous:
            continue
        lines.append(f"+ {boundary(index, '-')} {previous} {boundary(index, '+')} {value}")
        previous = value
    lines.append("+ )")
    return "\n".join(lines)


def sources(bits):
    """Both data sources, sourcep high for a one."""
    return pwl_source("vdatap", "sourcep", bits, 1) + "\n" + pwl_source("vdatan", "sourcen", bits, -1) + "\n"
