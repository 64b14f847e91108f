"""Bit order from the serial stream to the bytes fed into ser2to1"""

# Each byte bit as it passes through the serializers: the ck half that shows it,
# the ser2to1 output that carries it, and the UI slot after the launching ck edge
# in which ser4to1 sends it. ser2to1 crosses its bits (d0 to q2, d2 to q0) so that
# the slots come out in byte-bit order.
ROUTE = (
    # bit, ck half, q, slot
    (0, "high", 2, 10),
    (1, "high", 3, 11),
    (2, "high", 0, 12),
    (3, "high", 1, 13),
    (4, "low", 2, 14),
    (5, "low", 3, 15),
    (6, "low", 0, 16),
    (7, "low", 1, 17),
)

# UI from the ck rising edge that launches a byte to the ph180 edge that opens
# the window of its bit 0. dout follows that edge by the 4:1 mux delay.
LATENCY_UI = 10


def latency_ui():
    """UI from a byte's launching ck edge to its first bit at dout."""
    return LATENCY_UI


def bytes_for_stream(bits):
    """Bytes d[7:0] (d0 is bit 0) that make dout carry bits in time order.

    Byte n is launched on the ck rising edge 8 * n UI after the first one.
    """
    bits = list(bits)
    if len(bits) % 8:
        raise ValueError(f"{len(bits)} bits is not a whole number of bytes")
    if any(bit not in (0, 1) for bit in bits):
        raise ValueError("bits must be 0 or 1")
    slots = {slot - LATENCY_UI: bit for bit, _, _, slot in ROUTE}
    out = []
    for start in range(0, len(bits), 8):
        value = 0
        for offset in range(8):
            value |= bits[start + offset] << slots[offset]
        out.append(value)
    return out


def stream_for_bytes(data):
    """Serial bits in time order for bytes d[7:0], the inverse of bytes_for_stream."""
    bits = []
    for value in data:
        if not 0 <= value < 256:
            raise ValueError(f"{value} is not a byte")
        by_slot = sorted(ROUTE, key=lambda row: row[3])
        bits += [(value >> bit) & 1 for bit, _, _, _ in by_slot]
    return bits


if __name__ == "__main__":
    print("bit  ck half  q   UI slot")
    for bit, half, q, slot in ROUTE:
        print(f"d{bit}   {half:<7}  q{q}  {slot}")
