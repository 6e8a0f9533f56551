// Reset test of the conversion control with every other input unknown.
`timescale 1ns / 1ps

module reset_test;

  logic clk, rst_n, strobe;
  logic [7:0] code;
  logic rst, track, ramp, park, busy;

  snoramp_control control (.*);

  // Outputs seen unknown at any look after RST_N fell, and outputs seen away from their reset level.
  logic [4:0] unknown = '0;
  logic [4:0] wrong = '0;
  localparam logic [4:0] Expected = 5'b10010;  // rst track ramp park busy

  task automatic look();
    logic [4:0] levels;
    levels = {rst, track, ramp, park, busy};
    for (int i = 0; i < 5; i++) begin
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

    $display("reset levels rst %b track %b ramp %b park %b busy %b, expected %b %b %b %b %b",
        rst, track, ramp, park, busy, Expected[4], Expected[3], Expected[2], Expected[1], Expected[0]);
    $display("outputs away from their reset level: %0d", $countones(wrong));
    $display("unknown_outputs = %0d", $countones(unknown));
    $finish;
  end

endmodule
