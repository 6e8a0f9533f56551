// Conversion control of snoramp: strobe synchroniser, code register, counter and phase sequence.
`timescale 1ns / 1ps

module snoramp_control (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       strobe,
    input  logic [7:0] code,
    output logic       rst,
    output logic       track,
    output logic       ramp,
    output logic       park,
    output logic       busy
);

  localparam int ResetCounts = 8;
  localparam int TailCounts = 3;

  typedef enum logic [2:0] {
    Idle,
    Reset,
    Gap,
    Ramp,
    Tail
  } phase_t;

  // RESET SYNCHRONISER
  // Asserted at once, released on a clock edge.
  logic [1:0] reset_sync;
  logic       reset;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) reset_sync <= 2'b00;
    else reset_sync <= {reset_sync[0], 1'b1};
  end

  assign reset = !reset_sync[1];

  // STROBE SYNCHRONISER
  // Held at ones in reset, so that a strobe still high when RST_N is released is no edge.
  logic [2:0] strobe_sync;
  logic       strobe_edge;

  always_ff @(posedge clk or posedge reset) begin
    if (reset) strobe_sync <= '1;
    else strobe_sync <= {strobe_sync[1:0], strobe};
  end

  assign strobe_edge = strobe_sync[1] && !strobe_sync[2];

  // PHASE SEQUENCE
  phase_t     phase, phase_next;
  logic [7:0] count, count_next;
  logic [7:0] code_held;

  always_comb begin
    phase_next = phase;
    count_next = count - 8'd1;
    case (phase)
      Idle: begin
        count_next = 8'(ResetCounts - 1);
        // A strobe edge seen in any other phase is dropped.
        if (strobe_edge) phase_next = Reset;
      end
      Reset: if (count == 0) phase_next = Gap;
      Gap: begin
        if (code_held == 0) begin
          phase_next = Tail;
          count_next = 8'(TailCounts - 1);
        end else begin
          phase_next = Ramp;
          count_next = code_held - 8'd1;
        end
      end
      Ramp:
      if (count == 0) begin
        phase_next = Tail;
        count_next = 8'(TailCounts - 1);
      end
      Tail: if (count == 0) phase_next = Idle;
      default: phase_next = Idle;
    endcase
  end

  always_ff @(posedge clk or posedge reset) begin
    if (reset) begin
      phase     <= Idle;
      count     <= '0;
      code_held <= '0;
    end else begin
      phase <= phase_next;
      count <= count_next;
      if (phase == Idle && strobe_edge) code_held <= code;
    end
  end

  // SWITCH OUTPUTS
  // Registered from the next phase, so that every switch changes on the clock edge itself.
  always_ff @(posedge clk or posedge reset) begin
    if (reset) begin
      rst   <= 1'b1;
      track <= 1'b0;
      ramp  <= 1'b0;
      park  <= 1'b1;
      busy  <= 1'b0;
    end else begin
      rst   <= phase_next == Reset;
      track <= phase_next == Reset || phase_next == Gap || phase_next == Ramp;
      ramp  <= phase_next == Ramp;
      park  <= phase_next == Idle || phase_next == Tail;
      busy  <= phase_next != Idle;
    end
  end

endmodule
