"""The highest frequency of each band of the ring, which sets the benches' time steps."""

CODES = 32
RANGE_HELD = 2

# Above band 0 and band 31 of each range at fine 127 at every corner, the fast corner's with
# about a tenth to spare; a band between them lies under the straight line joining the two.
CEILING_HZ = ((0.69e9, 1.19e9), (0.87e9, 1.47e9), (1.27e9, 2.02e9), (1.89e9, 2.6e9))


def fastest(coarse, range_code=RANGE_HELD):
    """A frequency above the band's at any corner, which sets the time step."""
    low, high = CEILING_HZ[range_code]
    return low + (high - low) * coarse / (CODES - 1)
