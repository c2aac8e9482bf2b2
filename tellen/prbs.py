"""Serial PRBS reference matching rtl/prbs.sv."""

# Register stages XORed into the feedback, named as in the usual x^a + x^b + 1 notation
TAPS = {7: (6, 7), 15: (14, 15), 31: (28, 31)}

# prbs_gen mode input for each order
MODES = {7: 0, 15: 1, 31: 2}


def prbs_bits(order, count):
    """Return `count` serial bits of PRBS<order>.

    Bit n is the XOR of bits n - near and n - far of TAPS[order], and the register starts
    full of ones as prbs_gen does after reset, so the bits before the first count as ones.
    """
    if order not in TAPS:
        raise ValueError(f"no PRBS of order {order}, expected one of {sorted(TAPS)}")
    near, far = TAPS[order]
    bits = [1] * far
    for n in range(far, far + count):
        bits.append(bits[n - near] ^ bits[n - far])
    return bits[far:]


def pack_words(bits, width):
    """Pack serial bits into integers, first bit in bit 0. A short tail is dropped."""
    words = []
    for start in range(0, len(bits) - width + 1, width):
        words.append(sum(bit << index for index, bit in enumerate(bits[start:start + width])))
    return words


def prbs_words(order, count, width=32):
    """Return `count` words of PRBS<order> as prbs_gen (32) or lane_word (16) presents them."""
    return pack_words(prbs_bits(order, count * width), width)
