`timescale 1ns/1ps

// Behavioural twin of the library's clock-gate cell (sky130_fd_sc_hd__dlclkp) for Icarus and Verilator.
// The enable passes a latch that is open while clk is low, so gated_clk never carries a short pulse.
module clock_gate (
    input  logic clk,
    input  logic enable,
    output logic gated_clk
);

  logic enable_latched;

  always_latch begin
    if (!clk)
      enable_latched = enable;
  end

  assign gated_clk = clk & enable_latched;

endmodule
