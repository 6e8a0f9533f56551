// Conversion control of snoramp: strobe synchroniser, code register, counter, phase sequence and scan.
`timescale 1ns / 1ps

module snoramp_control (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       strobe,
    input  logic [7:0] code,
    input  logic       diag,
    input  logic       monitor,
    output logic       rst,
    output logic       track,
    output logic       ramp,
    output logic       park,
    output logic       busy,
    output logic       scan,
    output logic [2:0] status
);

  localparam int ResetCounts = 8;
  localparam int TailCounts = 3;

  // DIAGNOSTIC SCAN
  // Counts are numbered by the clock edge E0 at which the control takes the strobe and rst rises.
  // The synchroniser saw the strobe from E0 - 2, so step A runs from E0 - 2 to E0 + 398: reset to
  // E0 + 8, gap to E0 + 9, two ramp counts to E0 + 11 and hold to E0 + 398. Step B runs from
  // E0 + 398 to E0 + 798: reset to E0 + 406, gap to E0 + 407 and hold to E0 + 798. Each step is
  // 400 counts. The synchronised monitor is taken at E0 + 398 and E0 + 798, the last edge of each
  // step, and STATUS takes the verdict at E0 + 798. BUSY falls after the tail, at E0 + 801.
  localparam int StepCounts = 400;
  localparam int SyncCounts = 2;
  localparam int GapCounts = 1;
  localparam logic [7:0] ScanCode = 8'd2;
  localparam int HoldFirst = StepCounts - SyncCounts - ResetCounts - GapCounts - int'(ScanCode);
  localparam int HoldSecond = StepCounts - ResetCounts - GapCounts;

  localparam logic [2:0] NoVerdict = 3'd0;
  localparam logic [2:0] Normal = 3'd1;
  localparam logic [2:0] Corroded = 3'd2;
  localparam logic [2:0] Open = 3'd3;
  localparam logic [2:0] MonitorFault = 3'd4;

  typedef enum logic [2:0] {
    Idle,
    Reset,
    Gap,
    Ramp,
    Tail,
    Hold
  } phase_t;

  typedef enum logic [1:0] {
    Convert,
    StepA,
    StepB
  } mode_t;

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

  // MONITOR SYNCHRONISER
  logic [1:0] monitor_sync;
  logic       monitor_high;

  always_ff @(posedge clk or posedge reset) begin
    if (reset) monitor_sync <= '0;
    else monitor_sync <= {monitor_sync[0], monitor};
  end

  assign monitor_high = monitor_sync[1];

  // PHASE SEQUENCE
  phase_t     phase, phase_next;
  mode_t      mode, mode_next;
  logic [8:0] count, count_next;
  logic [7:0] code_held, code_next;

  always_comb begin
    phase_next = phase;
    mode_next  = mode;
    code_next  = code_held;
    count_next = count - 9'd1;
    case (phase)
      Idle: begin
        count_next = 9'(ResetCounts - 1);
        // A strobe edge seen in any other phase is dropped.
        if (strobe_edge && diag) begin
          phase_next = Reset;
          mode_next  = StepA;
          code_next  = ScanCode;
        end else if (strobe_edge) begin
          phase_next = Reset;
          mode_next  = Convert;
          code_next  = code;
        end
      end
      Reset: if (count == 0) phase_next = Gap;
      Gap: begin
        if (code_held == 0 && mode == StepB) begin
          phase_next = Hold;
          count_next = 9'(HoldSecond - 1);
        end else if (code_held == 0) begin
          phase_next = Tail;
          count_next = 9'(TailCounts - 1);
        end else begin
          phase_next = Ramp;
          count_next = {1'b0, code_held - 8'd1};
        end
      end
      Ramp:
      if (count == 0 && mode == StepA) begin
        phase_next = Hold;
        count_next = 9'(HoldFirst - 1);
      end else if (count == 0) begin
        phase_next = Tail;
        count_next = 9'(TailCounts - 1);
      end
      Hold:
      if (count == 0 && mode == StepA) begin
        phase_next = Reset;
        mode_next  = StepB;
        code_next  = '0;
        count_next = 9'(ResetCounts - 1);
      end else if (count == 0) begin
        phase_next = Tail;
        mode_next  = Convert;
        count_next = 9'(TailCounts - 1);
      end
      Tail: if (count == 0) phase_next = Idle;
      default: begin
        phase_next = Idle;
        mode_next  = Convert;
      end
    endcase
  end

  always_ff @(posedge clk or posedge reset) begin
    if (reset) begin
      phase     <= Idle;
      mode      <= Convert;
      count     <= '0;
      code_held <= '0;
    end else begin
      phase     <= phase_next;
      mode      <= mode_next;
      count     <= count_next;
      code_held <= code_next;
    end
  end

  // VERDICT
  // Step A's monitor is kept until the end of step B, which gives the verdict. A reset clears it,
  // so a scan cut short reports no verdict.
  logic step_end, first_high;

  assign step_end = phase == Hold && count == 0;

  always_ff @(posedge clk or posedge reset) begin
    if (reset) begin
      first_high <= 1'b0;
      status     <= NoVerdict;
    end else if (step_end && mode == StepA) first_high <= monitor_high;
    else if (step_end) begin
      case ({first_high, monitor_high})
        2'b11:   status <= Normal;
        2'b01:   status <= Corroded;
        2'b00:   status <= Open;
        default: status <= MonitorFault;
      endcase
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
      scan  <= 1'b0;
    end else begin
      rst   <= phase_next == Reset;
      track <= phase_next == Reset || phase_next == Gap || phase_next == Ramp;
      ramp  <= phase_next == Ramp;
      park  <= phase_next == Idle || phase_next == Tail || phase_next == Hold;
      busy  <= phase_next != Idle;
      scan  <= mode_next != Convert;
    end
  end

endmodule
