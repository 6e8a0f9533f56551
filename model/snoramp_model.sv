// Real-number model of the snoramp channel around its own conversion control.
`timescale 1ns / 1ps

module snoramp_model (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       strobe,
    input  logic [7:0] code,
    output logic       busy,
    output real        held,        // held node, V
    output real        led_current  // LED cathode current, A
);

  localparam int TableSize = 512;
  localparam real Step = 10.0e-9;  // integration step, s

  // CONTROL
  logic rst, track, ramp, park;

  snoramp_control control (
      .clk(clk),
      .rst_n(rst_n),
      .strobe(strobe),
      .code(code),
      .rst(rst),
      .track(track),
      .ramp(ramp),
      .park(park),
      .busy(busy)
  );

  // PARAMETERS
  // Read from the file named by +parameters=FILE, which the model bench writes from its block run.
  // Lines are "name value", or "table voltage value" for the three tables; # starts a comment.
  localparam int Scalars = 14;
  string scalar_names[Scalars] = '{
      "v_reset", "start_step", "pedestal_zero", "delay_rst_rise", "delay_rst_fall",
      "delay_track_rise", "delay_track_fall", "delay_ramp_rise", "delay_ramp_fall",
      "v_offset", "r_sense", "i_keeper", "tau_driver", "recovery"};
  real scalar[Scalars];

  real v_reset;           // held node once the reset switch is open
  real start_step;        // held node step at the steering edge
  real pedestal_zero;     // hold step of code 0, which has no ramp count
  real delay_rst_rise, delay_rst_fall;      // logic edge to switch, s
  real delay_track_rise, delay_track_fall;
  real delay_ramp_rise, delay_ramp_fall;
  real v_offset, r_sense, i_keeper;          // i = max(0, v - v_offset) / r_sense + i_keeper
  real tau_driver;        // lag of the LED current behind the held node, s
  real recovery;          // further delay as the driver leaves code 0, s

  // Ramp rate (V/s), hold step (V) and droop (V/s), each against the held voltage.
  localparam int Slope = 0, Pedestal = 1, Droop = 2;
  real table_v[3][TableSize], table_value[3][TableSize];
  int table_count[3];

  // Linear between the points of a table, flat beyond its ends.
  function automatic real lookup(input int which, input real v);
    int low, high, middle;
    low = 0;
    high = table_count[which] - 1;
    if (high == 0 || v <= table_v[which][0]) return table_value[which][0];
    if (v >= table_v[which][high]) return table_value[which][high];
    while (high - low > 1) begin
      middle = (low + high) / 2;
      if (table_v[which][middle] <= v) low = middle;
      else high = middle;
    end
    return table_value[which][low] + (table_value[which][high] - table_value[which][low])
        * (v - table_v[which][low]) / (table_v[which][high] - table_v[which][low]);
  endfunction

  task automatic read_parameters(input string path);
    int file, which, words;
    string line, name;
    real x, y;
    logic [Scalars-1:0] given;
    file = $fopen(path, "r");
    if (file == 0) $fatal(1, "no model parameters at %s", path);
    table_count = '{0, 0, 0};
    given = '0;
    while ($fgets(line, file)) begin
      words = $sscanf(line, "%s %f %f", name, x, y);
      if (words < 1 || name.substr(0, 0) == "#") continue;
      if (name == "slope" || name == "pedestal" || name == "droop") begin
        which = name == "slope" ? Slope : name == "pedestal" ? Pedestal : Droop;
        if (words != 3) $fatal(1, "%s: garbled line '%s'", path, line);
        if (table_count[which] == TableSize) $fatal(1, "%s: more than %0d %s lines", path, TableSize, name);
        if (table_count[which] > 0 && x < table_v[which][table_count[which]-1])
          $fatal(1, "%s: the %s table is not in rising voltage", path, name);
        table_v[which][table_count[which]] = x;
        table_value[which][table_count[which]] = y;
        table_count[which]++;
      end else begin
        if (words != 2) $fatal(1, "%s: garbled line '%s'", path, line);
        which = -1;
        foreach (scalar_names[i]) if (name == scalar_names[i]) which = i;
        if (which < 0) $fatal(1, "%s: unknown parameter %s", path, name);
        scalar[which] = x;
        given[which] = 1'b1;
      end
    end
    $fclose(file);
    foreach (scalar_names[i]) if (!given[i]) $fatal(1, "%s: no value of %s", path, scalar_names[i]);
    if (table_count[Slope] < 2 || table_count[Pedestal] < 1 || table_count[Droop] < 1)
      $fatal(1, "%s: a table is empty", path);
    v_reset = scalar[0];
    start_step = scalar[1];
    pedestal_zero = scalar[2];
    delay_rst_rise = scalar[3];
    delay_rst_fall = scalar[4];
    delay_track_rise = scalar[5];
    delay_track_fall = scalar[6];
    delay_ramp_rise = scalar[7];
    delay_ramp_fall = scalar[8];
    v_offset = scalar[9];
    r_sense = scalar[10];
    i_keeper = scalar[11];
    tau_driver = scalar[12];
    recovery = scalar[13];
    if (r_sense <= 0.0 || tau_driver <= 0.0) $fatal(1, "%s: r_sense and tau_driver must be positive", path);
  endtask

  // HELD NODE AND LED CURRENT
  // advance() integrates from the last update to now in steps of at most Step, so that every
  // switch edge acts at its own time.
  logic rst_switch = 1'b1, track_switch = 1'b0, ramp_switch = 1'b0;  // as the switches see them
  logic ramped = 1'b0;   // a ramp count ran since track rose
  logic dark = 1'b1;     // the op-amp sits at its floor while the held node is below the offset
  real time_done = 0.0;
  real time_lit = 0.0;   // when the held node last rose above the offset, s

  function automatic real led_target(input real v);
    return (v > v_offset ? (v - v_offset) / r_sense : 0.0) + i_keeper;
  endfunction

  task automatic advance();
    real now, h;
    now = $realtime * 1.0e-9;
    while (time_done < now) begin
      h = (now - time_done < Step) ? now - time_done : Step;
      if (rst_switch) held = v_reset;
      else if (track_switch && ramp_switch) held += lookup(Slope, held) * h;
      else if (!track_switch) held += lookup(Droop, held) * h;
      time_done += h;
      if (held <= v_offset) dark = 1'b1;
      else if (dark) begin
        dark = 1'b0;
        time_lit = time_done;
      end
      if (!dark && time_done - time_lit >= recovery)
        led_current += (led_target(held) - led_current) * (1.0 - $exp(-h / tau_driver));
      else if (dark)
        led_current += (i_keeper - led_current) * (1.0 - $exp(-h / tau_driver));
    end
  endtask

  string parameters;

  initial begin
    if (!$value$plusargs("parameters=%s", parameters)) $fatal(1, "no +parameters=FILE given");
    read_parameters(parameters);
    held = 0.0;
    led_current = i_keeper;
  end

  always #(Step * 1.0e9) advance();

  // SWITCHES AFTER THE LEVEL SHIFTERS
  // Each edge reaches its switch after the level shifter's delay. The held node is brought up to
  // the edge under the old switch state before the new one acts. An edge that comes within the
  // delay of the one before it is missed, which the control never does: it moves each line at
  // most once a count.
  always @(rst) begin : rst_edge
    logic level;
    level = rst;
    #((level ? delay_rst_rise : delay_rst_fall) * 1.0e9);
    advance();
    rst_switch = level;
  end

  always @(track) begin : track_edge
    logic level;
    level = track;
    #((level ? delay_track_rise : delay_track_fall) * 1.0e9);
    advance();
    track_switch = level;
    if (level) ramped = 1'b0;
    else held += ramped ? lookup(Pedestal, held) : pedestal_zero;
  end

  always @(ramp) begin : ramp_edge
    logic level;
    level = ramp;
    #((level ? delay_ramp_rise : delay_ramp_fall) * 1.0e9);
    advance();
    ramp_switch = level;
    if (level && track_switch && !rst_switch) begin
      held += start_step;
      ramped = 1'b1;
    end
  end

endmodule
