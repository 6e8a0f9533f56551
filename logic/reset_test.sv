// Reset test of the conversion control with every other input unknown.
`timescale 1ns / 1ps

module reset_test;

  logic clk, rst_n, strobe, diag, monitor;
  logic [7:0] code;
  logic rst, track, ramp, park, busy, scan;
  logic [2:0] status;

  snoramp_control control (.*);

  // Outputs seen unknown at any look after RST_N fell, and outputs seen away from their reset level.
  localparam int Outputs = 9;
  logic [Outputs-1:0] unknown = '0;
  logic [Outputs-1:0] wrong = '0;
  localparam logic [Outputs-1:0] Expected = 9'b10010_0_000;  // rst track ramp park busy, scan, status

  task automatic look();
    logic [Outputs-1:0] levels;
    levels = {rst, track, ramp, park, busy, scan, status};
    for (int i = 0; i < Outputs; i++) begin
      if ($isunknown(levels[i])) unknown[i] = 1'b1;
      else if (levels[i] !== Expected[i]) wrong[i] = 1'b1;
    end
  endtask

  initial begin
    // EVERY INPUT UNKNOWN
    clk = 1'bx;
    rst_n = 1'bx;
    strobe = 1'bx;
    code = 'x;
    diag = 1'bx;
    monitor = 1'bx;
    #100;

    // RESET WITH THE OTHER INPUTS UNKNOWN
    rst_n = 1'b0;
    #1 look();

    // Clock edges to and from X while RST_N is held low
    repeat (4) begin
      #25 clk = 1'b1;
      #1 look();
      #24 clk = 1'bx;
      #1 look();
      #24 clk = 1'b0;
      #1 look();
    end

    $display("reset levels rst %b track %b ramp %b park %b busy %b scan %b status %b, expected %b %b %b %b %b %b %b",
        rst, track, ramp, park, busy, scan, status, Expected[8], Expected[7], Expected[6], Expected[5],
        Expected[4], Expected[3], Expected[2:0]);
    $display("outputs away from their reset level: %0d", $countones(wrong));
    $display("unknown_outputs = %0d", $countones(unknown));
    $finish;
  end

endmodule
