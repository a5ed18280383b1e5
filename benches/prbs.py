# PRBS reference sequences


def lfsr_bits(count, seed, degree, tap):
    """Bits of the sequence b[n] = b[n - tap] ^ b[n - degree] for x^degree + x^tap + 1.

    The seed gives the first `degree` bits, bit 0 first.
    """
    if not 0 < seed < 1 << degree:
        raise ValueError(f"seed {seed:#x} must be a non-zero {degree}-bit value")
    bits = [(seed >> k) & 1 for k in range(degree)]
    while len(bits) < count:
        n = len(bits)
        bits.append(bits[n - tap] ^ bits[n - degree])
    return bits[:count]


def prbs7_bits(count, seed=0x7F):
    """PRBS7 (x^7 + x^6 + 1) in the order that the bits are sent."""
    return lfsr_bits(count, seed, 7, 6)


def words(bits, width=32):
    """Pack serial bits into words, the first bit in bit 0."""
    return [sum(bit << k for k, bit in enumerate(bits[start:start + width]))
            for start in range(0, len(bits) - width + 1, width)]
