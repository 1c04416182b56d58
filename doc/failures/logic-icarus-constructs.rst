Icarus refused parts of the first RTL
=====================================

The first RTL passed Verilator's lint, but Icarus 13 stopped on three
constructs: localparam arrays in the package (packed and unpacked alike,
"array parameters are not supported yet"), the inside operator, and a
conditional expression between two enum values assigned to an enum
variable ("requires an explicit cast").

Fix: the per-ratio defaults are flat vectors indexed with +:, state sets
are written as comparisons, and enum assignments use if and else. The
unique qualifier, which Icarus ignores with a warning, was dropped. The
same files still lint clean under Verilator -Wall and read into Yosys with
read_slang.
