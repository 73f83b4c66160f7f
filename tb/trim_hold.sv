// Bench stand-in for trim_sar that presents one fixed trim code while enabled, with no search.
`timescale 1ns/1ps

module trim_hold #(
  parameter logic [5:0] CODE = 6'd0   // trim[5] sign, trim[4:0] magnitude, as trim_sar gives them
) (
  input  logic       clk,
  input  logic       en,
  input  logic       pump,
  output logic       cal,
  output logic       ready,
  output logic [5:0] trim
);

  // The ports match trim_sar's in order, so that d_cosim maps both onto the same bridge nodes.
  assign cal   = 1'b0;
  assign ready = en;
  assign trim  = en ? CODE : 6'd0;

endmodule
