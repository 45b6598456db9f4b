// mimic_pump real-number model
`timescale 1ps / 1fs

module mimic_pump #(
    parameter real C_LOAD   = 0.0,   // F, outside the macro on VCTRL (VCO input)
    parameter real MAX_STEP = 1.0,   // ps, integration step of the filter
    parameter real TICK     = 50.0,  // ps, longest time between filter updates
    parameter real V_START  = 0.0    // V, initial VCTRL and series-capacitor voltage
) (
    input  logic REF,
    input  logic FB,
    input  logic RESET_B,
    input  logic RANGE,
    output real  VCTRL
);

  localparam int POINTS = 25;
  localparam int UP = 0, DN = 1, IDLE = 2;

  // Parameters per range (index 0: 25 uA, 1: 100 uA), read from +params=FILE.
  // Current tables are the net current into VCTRL over 0 V to VDD with one pair on
  // (the other on X), and with both pairs on X (leakage).
  real vdd;
  real up_table[0:2*POINTS-1];
  real dn_table[0:2*POINTS-1];
  real idle_table[0:2*POINTS-1];
  localparam int SKEWS = 9;
  real up_on_delay[0:1];           // ps, REF edge to the up pair on OUT
  real dn_on_delay[0:1];           // ps, FB edge to the down pair on OUT
  int  skew_points[0:1];
  real off_skew[0:2*SKEWS-1];      // ps, FB edge minus REF edge, rising
  real up_off_delay[0:2*SKEWS-1];  // ps, later input edge to the up pair off
  real dn_off_delay[0:2*SKEWS-1];  // ps, later input edge to the down pair off
  real up_on_charge[0:1];      // C, injected as the up pair turns on
  real up_off_charge[0:1];     // C, injected as it turns off
  real dn_on_charge[0:1];
  real dn_off_charge[0:1];
  real servo_tau[0:1];         // s, replica servo settling of the up current
  bit  loaded[0:1];
  reg [8*256-1:0] file;
  real r_zero, c_series, c_shunt;

  // state
  real v, v_series, up_current, charge;
  realtime t_last;
  logic up_set, dn_set, up_on, dn_on, up_was, dn_was;
  realtime t_ref, t_fb;
  int sel;

  assign VCTRL = v;

  // read parameters
  initial begin : read_params
    reg [8*256-1:0] path;
    reg [8*32-1:0] name;
    int fd, code, index, which;
    real value, up_value, dn_value;
    for (int k = 0; k < 2; k++) begin
      loaded[k] = 0;
      skew_points[k] = 0;
    end
    vdd = 0.0; r_zero = 0.0; c_series = 0.0; c_shunt = 0.0;
    if (!$value$plusargs("params=%s", path)) $fatal(1, "model: no +params=FILE");
    fd = $fopen(path, "r");
    if (fd == 0) $fatal(1, "model: cannot open %0s", path);
    file = path;
    while (!$feof(fd)) begin
      code = $fscanf(fd, "%s", name);
      if (code != 1) break;
      if (name == "#") begin
        code = $fgets(path, fd);
        continue;
      end
      case (name)
        "vdd":      code = $fscanf(fd, "%f", vdd);
        "r_zero":   code = $fscanf(fd, "%f", r_zero);
        "c_series": code = $fscanf(fd, "%f", c_series);
        "c_shunt":  code = $fscanf(fd, "%f", c_shunt);
        "off": begin
          code = $fscanf(fd, "%d %d %f %f %f", which, index, value, up_value, dn_value);
          if (code != 5 || which < 0 || which > 1 || index < 0 || index >= SKEWS)
            $fatal(1, "model: bad off-delay line");
          off_skew[which*SKEWS+index] = value;
          up_off_delay[which*SKEWS+index] = up_value;
          dn_off_delay[which*SKEWS+index] = dn_value;
        end
        "up", "dn", "idle": begin
          code = $fscanf(fd, "%d %d %f", which, index, value);
          if (code != 3 || which < 0 || which > 1 || index < 0 || index >= POINTS)
            $fatal(1, "model: bad table line for %0s", name);
          if (name == "up") up_table[which*POINTS+index] = value;
          else if (name == "dn") dn_table[which*POINTS+index] = value;
          else idle_table[which*POINTS+index] = value;
        end
        default: begin
          code = $fscanf(fd, "%d %f", which, value);
          if (code != 2 || which < 0 || which > 1) $fatal(1, "model: bad line for %0s", name);
          loaded[which] = 1;
          case (name)
            "up_on_delay":     up_on_delay[which] = value;
            "dn_on_delay":     dn_on_delay[which] = value;
            "skew_points":     skew_points[which] = int'(value);
            "up_on_charge":    up_on_charge[which] = value;
            "up_off_charge":   up_off_charge[which] = value;
            "dn_on_charge":    dn_on_charge[which] = value;
            "dn_off_charge":   dn_off_charge[which] = value;
            "servo_tau":       servo_tau[which] = value;
            default: $fatal(1, "model: unknown parameter %0s", name);
          endcase
        end
      endcase
    end
    $fclose(fd);
    if (vdd <= 0.0 || r_zero <= 0.0 || c_series <= 0.0 || c_shunt <= 0.0)
      $fatal(1, "model: vdd, r_zero, c_series or c_shunt missing from %0s", file);
    for (int k = 0; k < 2; k++)
      if (loaded[k]) begin
        if (skew_points[k] < 1 || skew_points[k] > SKEWS || servo_tau[k] <= 0.0)
          $fatal(1, "model: range %0d has no off delays or no servo time", k);
        for (int j = 0; j < skew_points[k]; j++) begin
          if (j > 0 && off_skew[k*SKEWS+j] <= off_skew[k*SKEWS+j-1])
            $fatal(1, "model: range %0d off-delay skews do not rise", k);
          if (up_off_delay[k*SKEWS+j] <= up_on_delay[k] || dn_off_delay[k*SKEWS+j] <= dn_on_delay[k])
            $fatal(1, "model: range %0d ends a pulse before it starts", k);
        end
      end
  end

  // initial state, VCTRL from +vstart=VOLTS where given
  initial begin
    real start;
    start = V_START;
    if ($value$plusargs("vstart=%f", start)) ;
    v = start; v_series = start; charge = 0.0; t_last = 0.0;
    up_set = 0; dn_set = 0; up_on = 0; dn_on = 0; up_was = 0; dn_was = 0;
    sel = 0; up_current = 0.0;
    #0;
    sel = (RANGE === 1'b1);
    if (!loaded[sel]) $fatal(1, "model: no parameters for range %0d", sel);
    up_current = lookup(UP, v);
  end

  // linear interpolation in a current table of the selected range

  function automatic real entry(input int kind, input int k);
    case (kind)
      UP:      return up_table[sel*POINTS+k];
      DN:      return dn_table[sel*POINTS+k];
      default: return idle_table[sel*POINTS+k];
    endcase
  endfunction

  function automatic real lookup(input int kind, input real volts);
    real position, fraction;
    int k;
    position = volts / vdd * (POINTS - 1);
    if (position <= 0.0) return entry(kind, 0);
    if (position >= POINTS - 1) return entry(kind, POINTS - 1);
    k = int'($floor(position));
    fraction = position - k;
    return entry(kind, k) * (1.0 - fraction) + entry(kind, k + 1) * fraction;
  endfunction

  // filter state equations over the time since the last update, with the pairs as they were
  task automatic advance();
    realtime now_t;
    real span, step, idle, drive, series;
    int count;
    now_t = $realtime;
    span = now_t - t_last;
    if (span <= 0.0) return;
    count = int'($ceil(span / MAX_STEP));
    step = span / count * 1e-12;
    repeat (count) begin
      idle = lookup(IDLE, v);
      up_current += (lookup(UP, v) - up_current) * (1.0 - $exp(-step / servo_tau[sel]));
      drive = idle;
      if (up_was) drive += up_current - idle;
      if (dn_was) drive += lookup(DN, v) - idle;
      series = (v - v_series) / r_zero;
      v += (drive - series) * step / (c_shunt + C_LOAD);
      v_series += series * step / c_series;
      charge += drive * step;
    end
    t_last = now_t;
  endtask

  // charge injected as a pair switches
  task automatic inject(input real amount);
    charge += amount;
    v += amount / (c_shunt + C_LOAD);
  endtask

  // pairs: the filter is brought up to date before each switching event
  always @(up_on or dn_on) begin
    advance();
    if (!up_was && up_on) inject(up_on_charge[sel]);
    if (up_was && !up_on) inject(up_off_charge[sel]);
    if (!dn_was && dn_on) inject(dn_on_charge[sel]);
    if (dn_was && !dn_on) inject(dn_off_charge[sel]);
    up_was = up_on;
    dn_was = dn_on;
  end

  always #(TICK) advance();

  // phase flip-flops, D tied high
  always @(posedge REF) if (RESET_B === 1'b1 && !up_set) begin
    up_set = 1;
    t_ref = $realtime;
    up_on <= #(up_on_delay[sel]) 1'b1;
    if (dn_set) clear();
  end

  always @(posedge FB) if (RESET_B === 1'b1 && !dn_set) begin
    dn_set = 1;
    t_fb = $realtime;
    dn_on <= #(dn_on_delay[sel]) 1'b1;
    if (up_set) clear();
  end

  // off delay at the skew between the inputs, held at the ends of the table
  function automatic real off_delay(input bit up, input real skew);
    int base, count, k;
    real fraction;
    base = sel * SKEWS;
    count = skew_points[sel];
    if (count == 1 || skew <= off_skew[base]) return up ? up_off_delay[base] : dn_off_delay[base];
    if (skew >= off_skew[base+count-1])
      return up ? up_off_delay[base+count-1] : dn_off_delay[base+count-1];
    k = 0;
    while (skew > off_skew[base+k+1]) k++;
    fraction = (skew - off_skew[base+k]) / (off_skew[base+k+1] - off_skew[base+k]);
    if (up) return up_off_delay[base+k] + fraction * (up_off_delay[base+k+1] - up_off_delay[base+k]);
    return dn_off_delay[base+k] + fraction * (dn_off_delay[base+k+1] - dn_off_delay[base+k]);
  endfunction

  // Both set: the pulses end after the reset path's delay from the later input edge, which
  // depends on the skew between the edges. The flip-flops clear when the first pulse ends,
  // so an edge before then is lost, as in the circuit.
  task automatic clear();
    real skew, up_off, dn_off;
    skew = t_fb - t_ref;
    up_off = off_delay(1'b1, skew);
    dn_off = off_delay(1'b0, skew);
    up_on <= #(up_off) 1'b0;
    dn_on <= #(dn_off) 1'b0;
    fork
      begin
        #(up_off < dn_off ? up_off : dn_off);
        up_set = 0;
        dn_set = 0;
      end
    join_none
  endtask

  // RESET_B low holds both flip-flops clear
  always @(negedge RESET_B) begin
    up_set = 0;
    dn_set = 0;
    up_on <= 1'b0;
    dn_on <= 1'b0;
  end

  // The units of the other range run into their dump switches on the same gate bus, so the
  // up current steps with the range and keeps its servo error.
  always @(RANGE) begin : range_change
    real previous;
    advance();
    previous = lookup(UP, v);
    sel = (RANGE === 1'b1);
    if (!loaded[sel]) $fatal(1, "model: no parameters for range %0d", sel);
    if (previous > 0.0) up_current = up_current * lookup(UP, v) / previous;
    else up_current = lookup(UP, v);
  end

endmodule
