// Every code through the model once, with its held voltage 1 us after the hold.
`timescale 1ns / 1ps

module sweep;

  localparam real Period = 50.0;
  localparam real Settled = 1000.0;  // hold to sample, ns

  logic clk = 1'b0;
  logic rst_n = 1'b0;
  logic strobe = 1'b0;
  logic [7:0] code = '0;
  logic diag = 1'b0;
  logic [1:0] led_case = 2'd0;
  logic busy;
  logic [2:0] status;
  real held, cathode, led_current;

  snoramp_model channel (.*);

  always #(Period / 2) clk = !clk;

  // One conversion a code, each strobed once BUSY is low again.
  initial begin
    #(4 * Period + 10) rst_n = 1'b1;
    #(4 * Period);
    for (int n = 0; n < 256; n++) begin
      code = n[7:0];
      #(Period) strobe = 1'b1;
      @(negedge channel.track);
      #(Settled) $display("held %0d %.9e", n, held);
      strobe = 1'b0;
      wait (!busy);
    end
    $finish;
  end

endmodule
