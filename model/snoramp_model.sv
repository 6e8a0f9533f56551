// Real-number model of the snoramp channel around its own conversion control.
`timescale 1ns / 1ps

module snoramp_model (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       strobe,
    input  logic [7:0] code,
    input  logic       diag,
    input  logic [1:0] led_case,    // 0 normal LED, 1 corroded contact, 2 open shaft
    output logic       busy,
    output logic [2:0] status,
    output real        held,        // held node, V
    output real        cathode,     // LED cathode, V
    output real        led_current  // LED current, A
);

  localparam int TableSize = 512;
  localparam real Step = 10.0e-9;  // integration step, s

  // CONTROL
  logic rst, track, ramp, park, scan, monitor;

  snoramp_control control (
      .clk(clk),
      .rst_n(rst_n),
      .strobe(strobe),
      .code(code),
      .diag(diag),
      .monitor(monitor),
      .rst(rst),
      .track(track),
      .ramp(ramp),
      .park(park),
      .busy(busy),
      .scan(scan),
      .status(status)
  );

  // PARAMETERS
  // Read from the file named by +parameters=FILE, which the model bench writes from its block run.
  // Lines are "name value", or "table voltage value" for the three tables; # starts a comment.
  // The first 14 scalars come from the block run. The cathode's may be left out, and then take
  // the benches' LED (tests/cases/led.sp at 27 C), VLED 5.0 V, the pad and the sink's 5 pF clamp
  // divider. v_floor is an estimate of the sink's saturation voltage at scan currents.
  localparam int Required = 14;
  localparam int Scalars = 24;
  string scalar_names[Scalars] = '{
      "v_reset", "start_step", "pedestal_zero", "delay_rst_rise", "delay_rst_fall",
      "delay_track_rise", "delay_track_fall", "delay_ramp_rise", "delay_ramp_fall",
      "v_offset", "r_sense", "i_keeper", "tau_driver", "recovery",
      "v_led", "led_is", "led_n", "led_rs", "r_corrosion", "c_rupture", "c_pad", "c_sink",
      "v_floor", "v_monitor"};
  real scalar[Scalars] = '{
      0.0, 0.0, 0.0, 0.0, 0.0, 0.0, 0.0, 0.0, 0.0, 0.0, 0.0, 0.0, 0.0, 0.0,
      5.0, 7.7e-19, 3.0, 300.0, 500.0e3, 10.0e-12, 2.0e-12, 5.0e-12, 0.1, 1.0};

  real v_reset;           // held node once the reset switch is open
  real start_step;        // held node step at the steering edge
  real pedestal_zero;     // hold step of code 0, which has no ramp count
  real delay_rst_rise, delay_rst_fall;      // logic edge to switch, s
  real delay_track_rise, delay_track_fall;
  real delay_ramp_rise, delay_ramp_fall;
  real v_offset, r_sense, i_keeper;          // i = max(0, v - v_offset) / r_sense + i_keeper
  real tau_driver;        // lag of the sink current behind the held node, s
  real recovery;          // further delay as the driver leaves code 0, s
  real v_led;             // LED anode rail, V
  real led_is, led_n, led_rs;  // LED diode at 27 C: saturation current, ideality, series resistance
  real r_corrosion;       // corroded contact in series with the LED
  real c_rupture;         // open shaft, in place of the LED
  real c_pad, c_sink;     // cathode pad, and the sink's clamp divider at the cathode
  real v_floor;           // cathode below which the sink and keeper leave saturation
  real v_monitor;         // cathode monitor's threshold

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
    for (int i = 0; i < Required; i++) if (!given[i]) $fatal(1, "%s: no value of %s", path, scalar_names[i]);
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
    v_led = scalar[14];
    led_is = scalar[15];
    led_n = scalar[16];
    led_rs = scalar[17];
    r_corrosion = scalar[18];
    c_rupture = scalar[19];
    c_pad = scalar[20];
    c_sink = scalar[21];
    v_floor = scalar[22];
    v_monitor = scalar[23];
    if (r_sense <= 0.0 || tau_driver <= 0.0) $fatal(1, "%s: r_sense and tau_driver must be positive", path);
    if (led_is <= 0.0 || led_n <= 0.0 || c_pad + c_sink <= 0.0 || v_floor <= 0.0)
      $fatal(1, "%s: led_is, led_n, c_pad + c_sink and v_floor must be positive", path);
  endtask

  // HELD NODE AND SINK CURRENT
  // advance() integrates from the last update to now in steps of at most Step, so that every
  // switch edge acts at its own time.
  logic rst_switch = 1'b1, track_switch = 1'b0, ramp_switch = 1'b0;  // as the switches see them
  logic ramped = 1'b0;   // a ramp count ran since track rose
  logic dark = 1'b1;     // the op-amp sits at its floor while the held node is below the offset
  real time_done = 0.0;
  real time_lit = 0.0;   // when the held node last rose above the offset, s
  real sink_current;     // what the sink and keeper draw while the cathode is above its floor, A
  logic cathode_high = 1'b0;  // cathode above the monitor's threshold

  function automatic real sink_target(input real v);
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
        sink_current += (sink_target(held) - sink_current) * (1.0 - $exp(-h / tau_driver));
      else if (dark)
        sink_current += (i_keeper - sink_current) * (1.0 - $exp(-h / tau_driver));
      step_cathode(h);
    end
    cathode_high = cathode > v_monitor;
  endtask

  // CATHODE
  // The cathode node holds the pad and the sink's clamp divider, and with an open shaft the 10 pF
  // in place of the LED. The sink and keeper draw sink_current above v_floor and in proportion to
  // the cathode below it. The LED's diode makes the node stiff, so each step is taken backward:
  // c (v - cathode) / h = i - draw(v), with v the cathode that the LED branch leaves at current i.
  localparam real ThermalVoltage = 0.025865;  // at 27 C, V
  localparam real Tolerance = 1.0e-9;         // relative, on the LED current
  localparam real Smallest = 1.0e-18;         // A, far below anything the LED carries

  // The monitor is enabled by the scan, and reads low otherwise.
  assign monitor = scan && cathode_high;

  function automatic real draw(input real v);
    if (v >= v_floor) return sink_current;
    if (v <= 0.0) return 0.0;
    return sink_current * v / v_floor;
  endfunction

  function automatic real branch_cathode(input real i, input real r_series);
    return v_led - (r_series + led_rs) * i - led_n * ThermalVoltage * $ln(1.0 + i / led_is);
  endfunction

  // Newton's method on the LED current, kept inside a bracket that halves (in the logarithm)
  // whenever a step would leave it. The residual falls as the current rises.
  task automatic step_cathode(input real h);
    real c, r_series, low, high, i, v, residual, slope, next;
    c = c_pad + c_sink;

    // OPEN SHAFT
    if (led_case == 2) begin
      c += c_rupture;
      v = cathode - h * sink_current / c;
      if (v < v_floor) v = cathode * (c / h) / (c / h + sink_current / v_floor);
      led_current = c_rupture * (cathode - v) / h;
      cathode = v;
      return;
    end

    // LED, WITH OR WITHOUT THE CORRODED CONTACT
    r_series = led_case == 1 ? r_corrosion : 0.0;
    low = 0.0;
    high = v_led / (r_series + led_rs);
    i = led_current > Smallest && led_current < high ? led_current : Smallest;
    for (int n = 0; n < 100; n++) begin
      v = branch_cathode(i, r_series);
      residual = c * (v - cathode) / h + draw(v) - i;
      if (residual > 0.0) low = i;
      else high = i;
      slope = (c / h + (v > 0.0 && v < v_floor ? sink_current / v_floor : 0.0))
          * (-(r_series + led_rs) - led_n * ThermalVoltage / (led_is + i)) - 1.0;
      next = i - residual / slope;
      if (next - i <= Tolerance * i && i - next <= Tolerance * i) begin
        i = next;
        break;
      end
      if (!(next > low && next < high)) next = $sqrt((low > Smallest ? low : Smallest) * high);
      i = next;
    end
    led_current = i;
    cathode = branch_cathode(i, r_series);
  endtask

  string parameters;

  // The cathode starts where the keeper leaves it, from one long step.
  initial begin
    if (!$value$plusargs("parameters=%s", parameters)) $fatal(1, "no +parameters=FILE given");
    read_parameters(parameters);
    held = 0.0;
    sink_current = i_keeper;
    cathode = 0.0;
    led_current = 0.0;
    step_cathode(1.0);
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
