"""gdstk generators of the layout cells and the rules they draw from."""
