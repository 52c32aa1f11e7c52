# Logic bench: unknown outputs reported on defined values

The first run of the logic bench reported an unknown output right after lock, although every output printed at that moment was 0 or 1.

The bench tested all outputs at once with `$isunknown` on one concatenation of 62 bits. Icarus Verilog 13 returns 1 for some concatenations of that width with no unknown bit in them (a 38-bit concatenation of three defined variables was enough to show it), while the same function on a single wide variable is correct.

Fix: the bench tests the concatenation with a reduction XOR compared against `1'bx` by case equality, which is unknown exactly when a bit is, and the reset test counts the bits one by one. The tracker's reset test already tested bit by bit.
