// Port view of the analog macro pll_core (spice/pll_core.spice). It holds no
// logic: synthesis keeps it as a blackbox and the macro is placed from its own
// views. The supplies are ports, as on the macro. The reference input is
// named with an escaped identifier because ref is a keyword of SystemVerilog.
// the ports go unread and undriven here, by design
/* verilator lint_off UNUSEDSIGNAL */
/* verilator lint_off UNDRIVEN */
(* blackbox *)
module pll_core (
  input  wire       \ref ,
  input  wire       fast_settle,
  input  wire       osc_enable,
  input  wire       pump_enable,
  input  wire       hold_n,
  input  wire [1:0] preset,
  input  wire [1:0] band,
  input  wire [2:0] ratio,
  input  wire [1:0] alpha,
  input  wire [2:0] icode,
  input  wire       div_reset,
  output wire       clk_out,
  output wire [2:0] gray,
  inout  wire       vdd,
  inout  wire       vss
);
endmodule
/* verilator lint_on UNDRIVEN */
/* verilator lint_on UNUSEDSIGNAL */
