"""gdstk generators for the kit's devices, and the amplifier's layout."""
