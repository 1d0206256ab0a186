`timescale 1ns / 1ps

module trim_reg (
  input  logic       load,
  input  logic       rst_n,
  input  logic [3:0] ph,
  input  logic [3:0] gn,
  output logic [3:0] ph_q,
  output logic [3:0] gn_q
);

  // both codes reset to mid-scale
  always @(posedge load or negedge rst_n) begin
    if (!rst_n) begin
      ph_q <= 4'b1000;
      gn_q <= 4'b1000;
    end else begin
      ph_q <= ph;
      gn_q <= gn;
    end
  end

endmodule
