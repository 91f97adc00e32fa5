# Controller co-simulation port width

The first wrapper had one 39-bit output vector. ngspice stopped responding at the first output event of the transient and had to be killed. The Icarus shim of ngspice 45 reads only the first 32-bit word of a vector value and builds its bit mask with a 32-bit shift, so a wider port never clears its change flags. A 39-bit probe module hung in the same way, and the same probe split into 32 and 7 bits ran correctly.

The wrapper now has one input vector and two output vectors (out_roles with 17 bits, out_codes with 22 bits). Icarus keeps the declaration order, so the d_cosim instance lists out_roles and then out_codes, each from its most significant bit. A Verilator build would need its own check of the port order.

A second d_cosim instance running Icarus in the same ngspice process ends it with a segmentation fault, so a deck can hold one co-simulated controller.

Icarus 13 also returns true from `$isunknown` for any operand wider than 32 bits, even when every bit is known. The testbench checks for unknown outputs with a reduction xor compared against `1'bx` instead.
