// Self-checking bench of the conversion control and its diagnostic scan, run inside the channel model.
`timescale 1ns / 1ps

module control_bench;

  // Times in this bench are integer picoseconds, so that edges can be placed exactly.
  localparam longint Period = 50000;
  localparam longint Settled = 1000000;  // hold edge to held-voltage sample
  localparam int ResetCounts = 8;
  localparam int GapCounts = 1;
  localparam int TailCounts = 3;
  localparam int FixedCounts = ResetCounts + GapCounts + TailCounts;  // counts of a conversion besides its ramp
  localparam int SyncCounts = 2;
  localparam int StepCounts = 400;  // each step of a scan, step A from the first edge that sees the strobe
  localparam int ScanCode = 2;
  localparam int HoldFirst = StepCounts - SyncCounts - ResetCounts - GapCounts - ScanCode;
  localparam int HoldSecond = StepCounts - ResetCounts - GapCounts;
  localparam int ScanCounts = 2 * StepCounts - SyncCounts + TailCounts;  // BUSY of a scan
  localparam int HeldGap = 16;  // least idle counts after BUSY for the held node to reach its sample
  localparam int RandomConversions = 300;
  localparam int ResetEvery = 12;  // random conversions between resets in a ramp
  localparam int ScanEvery = 12;  // random conversions between scans
  localparam int Watchdog = 250000;  // clock cycles
  localparam int Reported = 12;

  // STATUS
  localparam logic [2:0] NoVerdict = 3'd0;
  localparam logic [2:0] MonitorFault = 3'd4;

  // Normal (1), corroded contact (2) and open shaft (3), for the model's LED cases 0, 1 and 2.
  function automatic logic [2:0] case_verdict(input logic [1:0] led);
    return 3'(led) + 3'd1;
  endfunction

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

  always #(Period / 2000.0) clk = !clk;

  // FAILURES
  int failures = 0;

  task automatic fail(input string message);
    failures++;
    if (failures <= Reported) $display("FAIL at %0.3f ns: %s", $realtime, message);
  endtask

  // TIME AND RANDOM DRAWS
  int seed = 1207;

  function automatic longint now();
    return longint'($realtime * 1000.0);
  endfunction

  // Rising clock edge number count, the first being at half a period.
  function automatic longint edge_time(input int count);
    return count * Period - Period / 2;
  endfunction

  task automatic wait_until(input longint time_ps);
    if (time_ps > now()) #((time_ps - now()) / 1000.0);
  endtask

  function automatic int draw(input int low, input int high);
    int unsigned value;
    value = $random(seed);
    return low + int'(value % (high - low + 1));
  endfunction

  // Strobe offsets after a clock edge, with the two extremes of 1 ps after and before an edge.
  function automatic int strobe_offset();
    int pick;
    pick = draw(0, 9);
    if (pick == 0) return 1;
    if (pick == 1) return int'(Period) - 1;
    return draw(1, int'(Period) - 1);
  endfunction

  // CLOCK COUNT AND WATCHDOG
  int cycle = 0;
  int since_release = 0;  // rising clock edges since RST_N rose

  always @(posedge clk) begin
    cycle++;
    since_release = rst_n ? since_release + 1 : 0;
    if (cycle > Watchdog) begin
      $display("watchdog: the bench did not end within %0d clock cycles", Watchdog);
      $fatal(1, "control bench stopped by its watchdog");
    end
  end

  // EXPECTED CONVERSIONS
  // The stimulus pushes one entry for each strobe that must start a conversion.
  int expect_start[$];
  int expect_code[$];
  bit expect_check[$];
  bit expect_first[$];
  bit expect_scan[$];
  logic [2:0] expect_verdict[$];

  // MONITOR
  // The outputs are sampled at the falling clock edge, halfway between the edges that move them.
  typedef enum logic [3:0] {
    Idle,
    Reset,
    Gap,
    Ramp,
    Tail,
    ScanReset,
    ScanGap,
    ScanRamp,
    ScanHold,
    Forced,
    Unknown
  } state_t;

  function automatic logic [5:0] levels();
    return {channel.rst, channel.track, channel.ramp, channel.park, busy, channel.scan};
  endfunction

  function automatic state_t classify(input logic [5:0] levels);
    case (levels)  // rst track ramp park busy scan
      6'b000100: return Idle;
      6'b110010: return Reset;
      6'b010010: return Gap;
      6'b011010: return Ramp;
      6'b000110: return Tail;
      6'b110011: return ScanReset;
      6'b010011: return ScanGap;
      6'b011011: return ScanRamp;
      6'b000111: return ScanHold;
      6'b100100: return Forced;
      default:   return Unknown;
    endcase
  endfunction

  function automatic string levels_text();
    return $sformatf("rst %b track %b ramp %b park %b busy %b scan %b status %0d",
        channel.rst, channel.track, channel.ramp, channel.park, busy, channel.scan, status);
  endfunction

  state_t state = Forced;
  int length = 0;  // samples in state
  int conversion = 0;  // conversions started
  bit active = 1'b0;
  int active_code = -1;
  bit active_check = 1'b0;
  bit active_first = 1'b0;
  bit active_scan = 1'b0;
  logic [2:0] active_verdict = NoVerdict;
  bit second_step = 1'b0;
  int step_start = 0;  // first count of the step under way
  logic [2:0] expected_status = NoVerdict;
  int completed = 0;
  int abandoned = 0;
  int scans = 0;
  int verdicts[5] = '{0, 0, 0, 0, 0};

  // Held-voltage samples waiting for their time.
  longint sample_time[$];
  int sample_conversion[$];
  int sample_code[$];
  bit sample_first[$];
  event sample_request;

  task automatic start_conversion(input bit scan);
    string name;
    name = scan ? "scan" : "conversion";
    conversion++;
    active = 1'b1;
    second_step = 1'b0;
    if (expect_start.size() > 0 && expect_start[0] == cycle) begin
      active_code = expect_code.pop_front();
      active_check = expect_check.pop_front();
      active_first = expect_first.pop_front();
      active_scan = expect_scan.pop_front();
      active_verdict = expect_verdict.pop_front();
      void'(expect_start.pop_front());
      if (active_scan != scan)
        fail($sformatf("a %s started at count %0d where the strobe asked for a %s", name, cycle,
            active_scan ? "scan" : "conversion"));
    end else begin
      fail($sformatf("a %s started at count %0d that no strobe asked for", name, cycle));
      active_code = -1;
      active_check = 1'b0;
      active_first = 1'b0;
      active_scan = scan;
      active_verdict = NoVerdict;
    end
    if (scan) begin
      scans++;
      active_code = ScanCode;
      step_start = cycle - SyncCounts;
    end
  endtask

  task automatic hold_edge();
    if (active && active_check) begin
      sample_time.push_back(edge_time(cycle) + Settled);
      sample_conversion.push_back(conversion);
      sample_code.push_back(active_code);
      sample_first.push_back(active_first);
      ->sample_request;
    end
  endtask

  task automatic check_length(input string phase, input int counts, input int wanted);
    if (counts != wanted)
      fail($sformatf("%s lasted %0d counts, not %0d (code %0d)", phase, counts, wanted, active_code));
  endtask

  // One step of the sequence, from old_state (held for counts samples) to new_state.
  task automatic step(input state_t old_state, input state_t new_state, input int counts);
    if (new_state == Forced) begin
      if (active) abandoned++;
      active = 1'b0;
    end else if (new_state == Unknown || old_state == Unknown) begin
      if (new_state == Idle) active = 1'b0;
    end else begin
      case (old_state)
        Forced: if (new_state != Idle) fail($sformatf("reset state left for %s", new_state.name()));
        Idle:
        if (new_state == Reset) start_conversion(1'b0);
        else if (new_state == ScanReset) start_conversion(1'b1);
        else fail($sformatf("%s after the hold without a reset", new_state.name()));
        Reset: begin
          check_length("reset", counts, ResetCounts);
          if (new_state != Gap) fail($sformatf("%s after the reset", new_state.name()));
        end
        Gap: begin
          check_length("gap", counts, GapCounts);
          if (new_state == Ramp) begin
            if (active_code == 0) fail("a ramp count at code 0");
          end else if (new_state == Tail) begin
            if (active_code > 0) fail($sformatf("no ramp at code %0d", active_code));
            hold_edge();
          end else fail($sformatf("%s after the gap", new_state.name()));
        end
        Ramp: begin
          if (active_code >= 0) check_length("ramp", counts, active_code);
          if (new_state == Tail) hold_edge();
          else fail($sformatf("%s after the ramp", new_state.name()));
        end
        ScanReset: begin
          check_length("scan reset", counts, ResetCounts);
          if (new_state != ScanGap) fail($sformatf("%s after a scan's reset", new_state.name()));
        end
        ScanGap: begin
          check_length("scan gap", counts, GapCounts);
          if (new_state == ScanRamp) begin
            if (second_step) fail("a ramp count in step B");
          end else if (new_state == ScanHold) begin
            if (!second_step) fail("no ramp in step A");
            hold_edge();
          end else fail($sformatf("%s after a scan's gap", new_state.name()));
        end
        ScanRamp: begin
          check_length("scan ramp", counts, ScanCode);
          if (new_state == ScanHold) hold_edge();
          else fail($sformatf("%s after a scan's ramp", new_state.name()));
        end
        ScanHold:
        if (new_state == ScanReset && !second_step) begin
          check_length("step A's hold", counts, HoldFirst);
          check_length("step A", cycle - step_start, StepCounts);
          second_step = 1'b1;
          step_start = cycle;
          active_code = 0;
        end else if (new_state == Tail && second_step) begin
          check_length("step B's hold", counts, HoldSecond);
          check_length("step B", cycle - step_start, StepCounts);
          if (active) expected_status = active_verdict;
        end else fail($sformatf("%s after the hold of step %s", new_state.name(), second_step ? "B" : "A"));
        Tail: begin
          check_length("BUSY after the hold", counts, TailCounts);
          if (new_state == Idle) begin
            if (active) completed++;
            active = 1'b0;
          end else fail($sformatf("%s after the hold with BUSY high", new_state.name()));
        end
        default: ;
      endcase
    end
  endtask

  always @(negedge clk) begin : monitor
    state_t sampled;
    sampled = classify(levels());

    // RST_N low, and the two edges of the release synchroniser after it, hold the reset state.
    if (!rst_n || since_release <= 2) begin
      if (sampled != Forced) fail($sformatf("%s with RST_N low or just released", levels_text()));
      sampled = Forced;
    end else if (sampled == Forced) fail("reset state with RST_N high");
    else if (sampled == Unknown) fail($sformatf("levels %s", levels_text()));

    if (sampled == state) length++;
    else begin
      step(state, sampled, length);
      length = 1;
      if (state == ScanHold && sampled == Tail && status === expected_status && active) verdicts[status]++;
    end
    state = sampled;

    // STATUS
    // No verdict from RST_N on, and only the end of a scan changes it.
    if (sampled == Forced) expected_status = NoVerdict;
    // A wrong status fails once, and is then taken as the one to keep.
    if (status !== expected_status) begin
      fail($sformatf("status %0d where %0d was due, %s", status, expected_status, levels_text()));
      expected_status = status;
    end

    // Strobes whose conversion did not start on time
    while (expect_start.size() > 0 && expect_start[0] <= cycle) begin
      fail($sformatf("no conversion started at count %0d (code %0d)", expect_start[0], expect_code[0]));
      void'(expect_start.pop_front());
      void'(expect_code.pop_front());
      void'(expect_check.pop_front());
      void'(expect_first.pop_front());
    end
  end

  // OUTPUT EDGES
  // Every output must move on a rising clock edge, or at once when RST_N falls.
  longint reset_fall = 0;

  always @(negedge rst_n) reset_fall = now();

  always @(channel.rst or channel.track or channel.ramp or channel.park or busy or channel.scan or status)
    if (now() != reset_fall && (now() + Period / 2) % Period != 0)
      fail($sformatf("outputs moved off the clock edge, %s", levels_text()));

  // HELD VOLTAGE
  real first_held[256];
  bit first_seen[256];
  bit line_ready = 1'b0;
  real line_zero, lsb;
  int held_checks = 0;
  real worst = 0.0;  // largest distance from the endpoint line, LSB

  task automatic check_held(input int value, input real voltage);
    real line, error;
    held_checks++;
    if (!line_ready) begin
      fail($sformatf("code %0d held with no endpoint line to judge it", value));
      return;
    end
    line = line_zero + value * lsb;
    error = (voltage - line) / lsb;
    if (error > worst || -error > worst) worst = error < 0.0 ? -error : error;
    if (error > 1.0 || error < -1.0)
      fail($sformatf("code %0d holds %.6f V, %.2f LSB from the endpoint line", value, voltage, error));
  endtask

  always begin : sampler
    if (sample_time.size() == 0) @(sample_request);
    else begin
      wait_until(sample_time[0]);
      if (sample_conversion[0] != conversion || channel.rst !== 1'b0 || channel.track !== 1'b0)
        fail($sformatf("the held node of code %0d was reset before its sample", sample_code[0]));
      else if (sample_first[0]) begin
        first_held[sample_code[0]] = held;
        first_seen[sample_code[0]] = 1'b1;
      end else check_held(sample_code[0], held);
      void'(sample_time.pop_front());
      void'(sample_conversion.pop_front());
      void'(sample_code.pop_front());
      void'(sample_first.pop_front());
    end
  end

  // Endpoint line from codes 0 and 255 of the first pass, then every code of that pass against it.
  task automatic endpoint_line();
    if (!first_seen[0] || !first_seen[255]) begin
      fail("no held voltage at code 0 or 255 in the first pass");
      return;
    end
    line_zero = first_held[0];
    lsb = (first_held[255] - first_held[0]) / 255.0;
    // A loose bound, half to twice the nominal 4.0 mV, only to catch a broken model run.
    if (lsb < 2.0e-3 || lsb > 8.0e-3) begin
      fail($sformatf("endpoint line of %.3f mV a code", lsb * 1.0e3));
      return;
    end
    line_ready = 1'b1;
    for (int n = 1; n < 255; n++) begin
      if (first_seen[n]) check_held(n, first_held[n]);
      else fail($sformatf("no held voltage at code %0d in the first pass", n));
    end
  endtask

  // STIMULUS
  // Strobe high for 2 to longest counts
  function automatic longint strobe_width(input int longest);
    return draw(2 * int'(Period), longest * int'(Period));
  endfunction

  longint strobe_fall = -Period * 10;  // when STROBE last fell
  int dropped_in[4] = '{0, 0, 0, 0};  // in reset, gap, ramp and the tail of BUSY
  int dropped_in_scan[3] = '{0, 0, 0};  // in step A, step B and the tail of BUSY
  int resets = 0;
  int scan_resets = 0;
  int strobes = 0;  // strobes that must convert or scan
  bit fault_planned = 1'b0;  // the next scan runs with a forced monitor

  // A strobe that must start a conversion of value, or a scan. With window set, CODE and DIAG take
  // their levels exactly 1 count before the strobe edge and change again exactly 4 counts after it.
  // Returns the strobe's time and the count at which BUSY must fall.
  task automatic convert(input int count, input logic [7:0] value, input bit scan, input bit window,
                         input longint width, input bit check, input bit first, output longint strobe_time,
                         output int busy_end);
    longint change, fall;
    int start;
    strobe_time = edge_time(count) + strobe_offset();

    // STROBE LOW FOR 3 COUNTS, CODE SET IN TIME
    while (strobe_time < strobe_fall + 3 * Period || strobe_time - 2 * Period <= now()) begin
      count++;
      strobe_time += Period;
    end

    start = count + 3;
    busy_end = start + (scan ? ScanCounts : FixedCounts + value);
    wait_until(strobe_time - 2 * Period);
    code = window ? value ^ 8'(draw(1, 255)) : value;
    diag = window ? !scan : scan;
    if (window) begin
      wait_until(strobe_time - Period);
      code = value;
      diag = scan;
    end
    wait_until(strobe_time);
    strobe = 1'b1;
    strobes++;
    expect_start.push_back(start);
    expect_code.push_back(scan ? ScanCode : value);
    expect_check.push_back(check);
    expect_first.push_back(first);
    expect_scan.push_back(scan);
    expect_verdict.push_back(!scan ? NoVerdict : fault_planned ? MonitorFault : case_verdict(led_case));

    change = strobe_time + 4 * Period;
    fall = strobe_time + width;
    if (window && change <= fall) begin
      wait_until(change);
      code = value ^ 8'(draw(1, 255));
      diag = !scan;
    end
    wait_until(fall);
    strobe = 1'b0;
    strobe_fall = fall;
    if (window && change > fall) begin
      wait_until(change);
      code = value ^ 8'(draw(1, 255));
      diag = !scan;
    end
  endtask

  // A strobe edge seen with BUSY high, so that it must be dropped, with CODE and DIAG moved around it.
  // The phase is drawn first, as the clock edge at which the synchroniser passes the strobe on.
  task automatic drop_strobe(input longint accepted, input int busy_end, input int value, input bit scan);
    longint low, strobe_time, change, fall;
    int start, phase, first, last, seen;
    start = busy_end - (scan ? ScanCounts : FixedCounts + value);
    phase = draw(0, 3);
    if (phase == 2 && value == 0 && !scan) phase = 3;
    if (scan)
      case (phase)
        0, 1: begin
          first = start + 1;
          last = start + StepCounts - SyncCounts;
        end
        2: begin
          first = start + StepCounts - SyncCounts + 1;
          last = start + 2 * StepCounts - SyncCounts;
        end
        default: begin
          first = busy_end - TailCounts + 1;
          last = busy_end;
        end
      endcase
    else
      case (phase)
        0: begin
          first = start + 1;
          last = start + ResetCounts;
        end
        1: begin
          first = start + ResetCounts + 1;
          last = first;
        end
        2: begin
          first = start + ResetCounts + GapCounts + 1;
          last = start + ResetCounts + GapCounts + value;
        end
        default: begin
          first = busy_end - TailCounts + 1;
          last = busy_end;
        end
      endcase
    seen = draw(first, last);
    strobe_time = edge_time(seen - 3) + strobe_offset();

    // CODE WINDOW AND STROBE LOW TIME
    low = accepted + 5 * Period;
    if (low < strobe_fall + 3 * Period) low = strobe_fall + 3 * Period;
    while (strobe_time < low) begin
      strobe_time += Period;
      seen++;
    end
    if (seen > busy_end) return;
    if (scan) dropped_in_scan[seen <= start + StepCounts - SyncCounts ? 0 : seen <= busy_end - TailCounts ? 1 : 2]++;
    else dropped_in[seen <= start + ResetCounts ? 0 : seen == start + ResetCounts + 1 ? 1 : seen < busy_end - TailCounts + 1 ? 2 : 3]++;

    wait_until(strobe_time - Period);
    code = code ^ 8'(draw(1, 255));
    diag = draw(0, 1);
    wait_until(strobe_time);
    strobe = 1'b1;
    // Some of them are held past the end of BUSY, which makes no edge either.
    fall = strobe_time + draw(2 * int'(Period), 8 * int'(Period));
    if (draw(0, 3) == 0) fall = edge_time(busy_end) + draw(1, 4 * int'(Period));
    change = strobe_time + 4 * Period;
    if (change <= fall) begin
      wait_until(change);
      code = code ^ 8'(draw(1, 255));
      diag = draw(0, 1);
    end
    wait_until(fall);
    strobe = 1'b0;
    strobe_fall = fall;
    if (change > fall) begin
      wait_until(change);
      code = code ^ 8'(draw(1, 255));
      diag = draw(0, 1);
    end
  endtask

  // RST_N low for 1 to 10 counts from somewhere in count low_count. Returns the first count at
  // which a strobe must convert normally again.
  task automatic cut(input int low_count, output int next);
    wait_until(edge_time(low_count) + draw(1000, 20000));
    rst_n = 1'b0;
    #0.001;
    if (classify(levels()) != Forced || status !== NoVerdict)
      fail($sformatf("%s at once after RST_N fell", levels_text()));
    low_count += draw(1, 10);
    wait_until(edge_time(low_count) + draw(1000, 20000));
    rst_n = 1'b1;
    // The strobe synchroniser is held at ones until the second clock edge after the release, and
    // a strobe counts only once it has been seen low at the third.
    next = low_count + 3;
  endtask

  // RST_N somewhere in the ramp of a conversion that ends BUSY at busy_end.
  task automatic reset_in_ramp(input int busy_end, input int value, output int next);
    int start;
    start = busy_end - FixedCounts - value;
    resets++;
    cut(start + ResetCounts + GapCounts + draw(0, value - 1), next);
  endtask

  // RST_N somewhere in step A or step B of a scan that ends BUSY at busy_end.
  task automatic reset_in_scan(input int busy_end, input bit second, output int next);
    int start;
    start = busy_end - ScanCounts;
    scan_resets++;
    if (second) cut(start + StepCounts - SyncCounts + draw(0, StepCounts - 1), next);
    else cut(start + draw(ResetCounts + GapCounts, StepCounts - SyncCounts - 1), next);
  endtask

  initial begin : stimulus
    longint strobe_time;
    int busy_end, next, value, wait_counts, start;
    bit check, drop;

    // POWER-UP
    wait_until(edge_time(4) + 10000);
    rst_n = 1'b1;
    next = 8;

    // EVERY CODE ONCE
    for (int n = 0; n < 256; n++) begin
      convert(next, n[7:0], 1'b0, 1'b0, 4 * Period, 1'b1, 1'b1, strobe_time, busy_end);
      next = busy_end + HeldGap + 4;
    end
    wait_until(edge_time(next));
    endpoint_line();

    // SCAN IN EACH LED CASE
    // DIAG only in its window, and a normal conversion after each scan.
    for (int k = 0; k < 3; k++) begin
      led_case = k[1:0];
      value = draw(0, 255);
      convert(next, value[7:0], 1'b1, 1'b1, strobe_width(8), 1'b1, 1'b0, strobe_time, busy_end);
      next = busy_end + draw(0, 4);
      value = draw(0, 255);
      convert(next, value[7:0], 1'b0, 1'b1, strobe_width(8), 1'b1, 1'b0, strobe_time, busy_end);
      next = busy_end + HeldGap;
    end

    // A MONITOR THAT FAILS IN STEP B
    // The model's monitor is forced high until step B has begun, and low from then on.
    led_case = 2'd0;
    fault_planned = 1'b1;
    force channel.monitor = 1'b1;
    value = draw(0, 255);
    convert(next, value[7:0], 1'b1, 1'b1, strobe_width(8), 1'b1, 1'b0, strobe_time, busy_end);
    fault_planned = 1'b0;
    start = busy_end - ScanCounts;
    wait_until(edge_time(start + StepCounts - SyncCounts + ResetCounts));
    force channel.monitor = 1'b0;
    wait_until(edge_time(busy_end));
    release channel.monitor;
    next = busy_end + HeldGap;

    // SCANS CUT BY RST_N
    // One in each step, each after a scan that left a verdict.
    for (int k = 0; k < 2; k++) begin
      led_case = 2'(draw(0, 2));
      value = draw(0, 255);
      convert(next, value[7:0], 1'b1, 1'b1, strobe_width(8), 1'b1, 1'b0, strobe_time, busy_end);
      next = busy_end + draw(0, 4);
      convert(next, value[7:0], 1'b1, 1'b1, strobe_width(8), 1'b0, 1'b0, strobe_time, busy_end);
      reset_in_scan(busy_end, k[0], next);
      next += draw(0, 10);
      value = draw(0, 255);
      convert(next, value[7:0], 1'b0, 1'b1, strobe_width(8), 1'b1, 1'b0, strobe_time, busy_end);
      next = busy_end + HeldGap + draw(0, 20);
    end

    // RANDOM SEQUENCES
    // Each conversion has its code window at its edges, half of them a hold long enough for a
    // held-voltage sample, and half a strobe while BUSY is high. Scans in random LED cases come
    // between them.
    for (int i = 0; i < RandomConversions; i++) begin
      if (i % ResetEvery == 5) begin
        value = draw(8, 255);
        convert(next, value[7:0], 1'b0, draw(0, 1), strobe_width(8), 1'b0, 1'b0, strobe_time, busy_end);
        reset_in_ramp(busy_end, value, next);
        next += draw(0, 10);
        value = draw(0, 255);
        convert(next, value[7:0], 1'b0, 1'b1, strobe_width(8), 1'b1, 1'b0, strobe_time, busy_end);
        next = busy_end + HeldGap + draw(0, 20);
      end else if (i % ScanEvery == 9) begin
        led_case = 2'(draw(0, 2));
        value = draw(0, 255);
        drop = draw(0, 1) == 0;
        convert(next, value[7:0], 1'b1, draw(0, 1), strobe_width(drop ? 3 : 8), 1'b1, 1'b0, strobe_time, busy_end);
        if (drop) drop_strobe(strobe_time, busy_end, value, 1'b1);
        next = busy_end + draw(0, 20);
      end else begin
        value = draw(0, 255);
        wait_counts = draw(0, 1) ? draw(HeldGap, 60) : draw(0, HeldGap - 1);
        check = wait_counts >= HeldGap;
        drop = draw(0, 1) == 0;
        // A short strobe leaves room for a dropped one in the reset phase.
        convert(next, value[7:0], 1'b0, 1'b1, strobe_width(drop ? 3 : 8), check, 1'b0, strobe_time, busy_end);
        if (drop) drop_strobe(strobe_time, busy_end, value, 1'b0);
        next = busy_end + wait_counts;
      end
    end

    // STROBE HIGH THROUGH A RESET
    // A level is no edge, so a strobe still high when RST_N is released must start nothing.
    value = draw(0, 255);
    fork
      convert(next, value[7:0], 1'b0, 1'b0, (FixedCounts + value + 40) * Period, 1'b0, 1'b0, strobe_time, busy_end);
      begin
        wait (strobe === 1'b1);
        @(negedge busy);
        #(3 * Period / 1000.0);
        rst_n = 1'b0;
        #(3 * Period / 1000.0);
        rst_n = 1'b1;
      end
    join
    next = busy_end + 50;

    // END
    wait_until(edge_time(next + HeldGap + 8));
    if (expect_start.size() != 0) fail($sformatf("%0d strobes still waiting", expect_start.size()));
    if (active || state != Idle) fail($sformatf("the last conversion did not end, %s", levels_text()));
    if (sample_time.size() != 0) fail($sformatf("%0d held samples not taken", sample_time.size()));
    if (conversion != strobes || completed + abandoned != conversion)
      fail($sformatf("%0d strobes, %0d conversions and scans started, %0d completed, %0d abandoned",
          strobes, conversion, completed, abandoned));
    for (int v = 1; v < 5; v++)
      if (verdicts[v] == 0) fail($sformatf("no scan gave verdict %0d", v));
    if (scan_resets < 2) fail("no scan cut by RST_N");
    $display("checked %0d conversions and scans (%0d completed, %0d abandoned), %0d held voltages, %0d resets in a ramp",
        conversion, completed, abandoned, held_checks, resets);
    $display("dropped strobes %0d in reset, %0d in the gap, %0d in the ramp, %0d in the tail of BUSY",
        dropped_in[0], dropped_in[1], dropped_in[2], dropped_in[3]);
    $display("%0d scans, verdicts normal %0d, corroded contact %0d, open shaft %0d, monitor fault %0d, %0d cut by RST_N",
        scans, verdicts[1], verdicts[2], verdicts[3], verdicts[4], scan_resets);
    $display("dropped strobes %0d in step A, %0d in step B, %0d in the tail of a scan",
        dropped_in_scan[0], dropped_in_scan[1], dropped_in_scan[2]);
    $display("endpoint line %.6f V at code 0, %.4f mV a code, held voltages at most %.3f LSB from it",
        line_zero, lsb * 1.0e3, worst);
    if (failures > Reported) $display("and %0d more failures", failures - Reported);
    $display("failures = %0d", failures);
    $finish;
  end

endmodule
