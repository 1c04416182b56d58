The flow's Yosys could not read the package import
==================================================

The first run of flow/run_flow.sh with the flow's default front end stopped
in synthesis on the first module, rtl/pll_band_search.sv, with
"syntax error, unexpected TOK_IMPORT". Yosys's own Verilog parser does not
accept a package import in a module header (``module pll_band_search import
pll_pkg::*;``), which every module of the logic uses.

Fix: flow/config.mk sets ``SYNTH_HDL_FRONTEND = slang``, so the stock
synthesis script reads rtl/ with the read_slang command built into this
Yosys. The RTL is unchanged, no converted copy is kept, and the flow reads
the same files that Verilator lints and Icarus simulates.
