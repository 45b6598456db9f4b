// mimic_pump real-number model
`timescale 1ps / 1fs

module mimic_pump #(
    parameter real C_LOAD   = 0.0,   // F, outside the macro on VCTRL (VCO input)
    parameter real MAX_STEP = 1.0,   // ps, integration step of the network
    parameter real TICK     = 50.0,  // ps, longest time between network updates
    parameter real V_START  = 0.0,   // V, initial VCTRL, SN, X and series-capacitor voltage
    parameter bit  HOLD     = 1'b0   // hold VCTRL and X at V_START, as the held block bench does
) (
    input  logic REF,
    input  logic FB,
    input  logic RESET_B,
    input  logic RANGE,
    output real  VCTRL
);

  localparam int POINTS = 25;
  localparam int SKEWS = 9;
  localparam int WAVES = 3;
  localparam int SAMPLES = 2048;
  localparam int UP = 0, DN = 1, IDLE = 2;

  // Network: loop filter, spike filter (SN to VCTRL through R1, C12 to X), and the buffer on X,
  // whose current follows VCTRL and X through real poles fitted to its admittances. Per range (index 0: 25 uA, 1: 100 uA): current
  // tables over 0 V to VDD, pair delays, servo time, and the switching currents of one cycle into
  // SN and into X at three skews, with their change per volt of X above VCTRL.
  real vdd, r_zero, c_series, c_shunt;
  localparam int POLES = 4;
  real r_spike, c_spike, c_sn, c_out, c_x, c_feed, buffer_offset, direct_out, direct_drive, source_lag;
  int  buffer_poles;
  real pole[0:POLES-1], residue_out[0:POLES-1], residue_drive[0:POLES-1];
  real up_table[0:2*POINTS-1];
  real dn_table[0:2*POINTS-1];
  real idle_table[0:2*POINTS-1];
  real up_on_delay[0:1];           // ps, REF edge to the up pair on SN
  real dn_on_delay[0:1];           // ps, FB edge to the down pair on SN
  int  skew_points[0:1];
  real off_skew[0:2*SKEWS-1];      // ps, FB edge minus REF edge, rising
  real up_off_delay[0:2*SKEWS-1];  // ps, later input edge to the up pair off
  real dn_off_delay[0:2*SKEWS-1];  // ps, later input edge to the down pair off
  real servo_tau[0:1];             // s, replica servo settling of the up current
  real wave_step[0:1];             // ps, sample spacing of the switching currents
  real wave_start[0:1];            // ps, first sample after the REF edge
  int  wave_points[0:1];
  real wave_skew[0:2*WAVES-1];     // ps, skew of each table of switching currents, rising
  real excess_sn[0:2*WAVES*SAMPLES-1];  // A, into SN beyond the steady currents
  real excess_x[0:2*WAVES*SAMPLES-1];   // A, into X beyond the steady currents
  real share_sn[0:2*SAMPLES-1];         // A/V, change of the SN current with X above SN
  real share_x[0:2*SAMPLES-1];          // A/V, the same into X
  real held_apart[0:2*WAVES*SAMPLES-1]; // V, X above SN in the held block bench
  bit  loaded[0:1];
  int  seen[0:1];
  reg [8*256-1:0] file;

  // state
  real v, v_sn, v_x, v_source, v_series, up_current, charge, v_low, v_high, v_rest, dv_last;
  real buffer_state[0:POLES-1];
  realtime t_last, anchor;
  bit  playing;
  int  wave_low;
  real wave_fraction;
  logic up_set, dn_set, up_on, dn_on, up_was, dn_was;
  realtime t_ref, t_fb;
  int sel;

  assign VCTRL = v;

  // read parameters
  function automatic real read_real(input int fd, input string name);
    real value;
    if ($fscanf(fd, "%f", value) != 1) $fatal(1, "model: bad value for %0s", name);
    return value;
  endfunction

  function automatic int read_range(input int fd, input string name);
    int which;
    if ($fscanf(fd, "%d", which) != 1 || which < 0 || which > 1)
      $fatal(1, "model: bad range for %0s", name);
    loaded[which] = 1;
    return which;
  endfunction

  initial begin : read_params
    reg [8*256-1:0] path;
    reg [8*32-1:0] name;
    int fd, code, index, which, count;
    real value;
    for (int k = 0; k < 2; k++) begin
      loaded[k] = 0;
      skew_points[k] = 0;
      wave_points[k] = 0;
      seen[k] = 0;
    end
    vdd = 0.0; r_zero = 0.0; c_series = 0.0; c_shunt = 0.0;
    r_spike = 0.0; c_spike = 0.0; c_sn = 0.0; c_out = 0.0; c_x = 0.0; c_feed = 0.0;
    buffer_offset = 0.0; direct_out = 0.0; direct_drive = 0.0; buffer_poles = -1; source_lag = 0.0;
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
        "vdd":      vdd = read_real(fd, name);
        "r_zero":   r_zero = read_real(fd, name);
        "c_series": c_series = read_real(fd, name);
        "c_shunt":  c_shunt = read_real(fd, name);
        "r_spike":  r_spike = read_real(fd, name);
        "c_spike":  c_spike = read_real(fd, name);
        "c_sn":     c_sn = read_real(fd, name);
        "c_out":    c_out = read_real(fd, name);
        "c_x":      c_x = read_real(fd, name);
        "c_feed":   c_feed = read_real(fd, name);
        "source_lag": source_lag = read_real(fd, name);
        "buffer_offset": buffer_offset = read_real(fd, name);
        "direct_out":   direct_out = read_real(fd, name);
        "direct_drive": direct_drive = read_real(fd, name);
        "buffer_poles": begin
          buffer_poles = int'(read_real(fd, name));
          if (buffer_poles < 0 || buffer_poles > POLES) $fatal(1, "model: %0d buffer poles", buffer_poles);
        end
        "pole": begin
          if ($fscanf(fd, "%d", index) != 1 || index < 0 || index >= POLES) $fatal(1, "model: bad pole line");
          pole[index] = read_real(fd, name);
          residue_out[index] = read_real(fd, name);
          residue_drive[index] = read_real(fd, name);
          if (pole[index] >= 0.0) $fatal(1, "model: buffer pole %0d is not stable", index);
        end
        "up", "dn", "idle": begin
          which = read_range(fd, name);
          if ($fscanf(fd, "%d", index) != 1 || index < 0 || index >= POINTS)
            $fatal(1, "model: bad table line for %0s", name);
          value = read_real(fd, name);
          if (name == "up") up_table[which*POINTS+index] = value;
          else if (name == "dn") dn_table[which*POINTS+index] = value;
          else idle_table[which*POINTS+index] = value;
        end
        "off": begin
          which = read_range(fd, name);
          if ($fscanf(fd, "%d", index) != 1 || index < 0 || index >= SKEWS)
            $fatal(1, "model: bad off-delay line");
          off_skew[which*SKEWS+index] = read_real(fd, name);
          up_off_delay[which*SKEWS+index] = read_real(fd, name);
          dn_off_delay[which*SKEWS+index] = read_real(fd, name);
        end
        "wave_skew": begin
          which = read_range(fd, name);
          if ($fscanf(fd, "%d", index) != 1 || index < 0 || index >= WAVES)
            $fatal(1, "model: bad wave_skew line");
          wave_skew[which*WAVES+index] = read_real(fd, name);
        end
        "excess_sn", "excess_x", "held_apart": begin
          which = read_range(fd, name);
          count = wave_points[which];
          if (count < 2) $fatal(1, "model: %0s before wave_points", name);
          if ($fscanf(fd, "%d", index) != 1 || index < 0 || index >= WAVES)
            $fatal(1, "model: bad %0s line", name);
          for (int k = 0; k < count; k++) begin
            value = read_real(fd, name);
            if (name == "excess_sn") excess_sn[(which*WAVES+index)*SAMPLES+k] = value;
            else if (name == "excess_x") excess_x[(which*WAVES+index)*SAMPLES+k] = value;
            else held_apart[(which*WAVES+index)*SAMPLES+k] = value;
          end
          seen[which]++;
        end
        "share_sn", "share_x": begin
          which = read_range(fd, name);
          count = wave_points[which];
          if (count < 2) $fatal(1, "model: %0s before wave_points", name);
          for (int k = 0; k < count; k++) begin
            value = read_real(fd, name);
            if (name == "share_sn") share_sn[which*SAMPLES+k] = value;
            else share_x[which*SAMPLES+k] = value;
          end
          seen[which]++;
        end
        default: begin
          which = read_range(fd, name);
          value = read_real(fd, name);
          case (name)
            "up_on_delay": up_on_delay[which] = value;
            "dn_on_delay": dn_on_delay[which] = value;
            "skew_points": skew_points[which] = int'(value);
            "servo_tau":   servo_tau[which] = value;
            "wave_step":   wave_step[which] = value;
            "wave_start":  wave_start[which] = value;
            "wave_points": begin
              wave_points[which] = int'(value);
              if (wave_points[which] < 2 || wave_points[which] > SAMPLES)
                $fatal(1, "model: wave_points %0d outside 2 to %0d", wave_points[which], SAMPLES);
            end
            default: $fatal(1, "model: unknown parameter %0s", name);
          endcase
        end
      endcase
    end
    $fclose(fd);
    if (vdd <= 0.0 || r_zero <= 0.0 || c_series <= 0.0 || c_shunt <= 0.0)
      $fatal(1, "model: vdd, r_zero, c_series or c_shunt missing from %0s", file);
    if (r_spike <= 0.0 || c_spike <= 0.0 || c_sn <= 0.0 || c_x <= 0.0 || c_out < 0.0 || buffer_poles < 0 ||
        source_lag <= 0.0)
      $fatal(1, "model: spike filter or buffer values missing from %0s", file);
    for (int k = 0; k < 2; k++)
      if (loaded[k]) begin
        if (skew_points[k] < 1 || skew_points[k] > SKEWS || servo_tau[k] <= 0.0)
          $fatal(1, "model: range %0d has no off delays or no servo time", k);
        if (seen[k] != 3 * WAVES + 2 || wave_step[k] <= 0.0)
          $fatal(1, "model: range %0d lacks switching currents", k);
        for (int j = 0; j < skew_points[k]; j++) begin
          if (j > 0 && off_skew[k*SKEWS+j] <= off_skew[k*SKEWS+j-1])
            $fatal(1, "model: range %0d off-delay skews do not rise", k);
          if (up_off_delay[k*SKEWS+j] <= up_on_delay[k] || dn_off_delay[k*SKEWS+j] <= dn_on_delay[k])
            $fatal(1, "model: range %0d ends a pulse before it starts", k);
        end
        for (int j = 1; j < WAVES; j++)
          if (wave_skew[k*WAVES+j] <= wave_skew[k*WAVES+j-1])
            $fatal(1, "model: range %0d skews of the switching currents do not rise", k);
      end
  end

  // initial state, VCTRL from +vstart=VOLTS where given
  initial begin
    real start;
    start = V_START;
    if ($value$plusargs("vstart=%f", start)) ;
    v = start; v_sn = start; v_x = start; v_source = start; v_series = start; v_rest = start; dv_last = 0.0;
    for (int k = 0; k < POLES; k++) buffer_state[k] = 0.0;
    charge = 0.0; t_last = 0.0; v_low = start; v_high = start;
    playing = 0; anchor = 0.0; wave_low = 0; wave_fraction = 0.0;
    up_set = 0; dn_set = 0; up_on = 0; dn_on = 0; up_was = 0; dn_was = 0;
    sel = 0; up_current = 0.0;
    #0;
    sel = (RANGE === 1'b1);
    if (!loaded[sel]) $fatal(1, "model: no parameters for range %0d", sel);
    up_current = lookup(UP, v);

    // start X where the buffer's offset current balances its conductance, the poles settled
    if (!HOLD) begin : settle_buffer
      real conductance, shift;
      conductance = direct_out;
      for (int p = 0; p < buffer_poles; p++) conductance -= residue_out[p] / pole[p];
      shift = buffer_offset / conductance;
      v_x = start + shift;
      v_source = v_x;
      for (int p = 0; p < buffer_poles; p++) buffer_state[p] = residue_out[p] * shift / pole[p];
    end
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

  // one sample of a cycle's waveform, between the two tables around the cycle's skew
  localparam int INTO_SN = 0, INTO_X = 1, APART = 2;

  function automatic real sample(input int kind, input int k);
    int low, high;
    real a, b;
    low = (sel * WAVES + wave_low) * SAMPLES + k;
    high = low + SAMPLES;
    case (kind)
      INTO_SN: begin a = excess_sn[low]; b = excess_sn[high]; end
      INTO_X:  begin a = excess_x[low]; b = excess_x[high]; end
      default: begin a = held_apart[low]; b = held_apart[high]; end
    endcase
    return a + wave_fraction * (b - a);
  endfunction

  // Network state equations over the time since the last update, with the pairs as they were.
  // SN and X share C12, so their two charge balances are solved together at each step.
  task automatic advance();
    realtime now_t;
    real step, seconds, up, down, idle, into_sn, into_x, to_out, to_zero, apart;
    real position, fraction, excess_in_sn, excess_in_x, shared_sn, shared_x, held;
    real a, b, d, det, load_sn, load_x, dv_sn, dv_x, dv, c_node, i_buffer;
    int count, k;
    now_t = $realtime;
    if (now_t <= t_last) return;
    count = int'($ceil((now_t - t_last) / MAX_STEP));
    step = (now_t - t_last) / count;
    seconds = step * 1e-12;
    a = c_sn + c_spike;
    d = c_x + c_spike;
    b = -c_spike;
    det = a * d - b * b;
    c_node = c_shunt + C_LOAD + c_out;
    for (int n = 0; n < count; n++) begin
      idle = lookup(IDLE, v);
      up_current += (lookup(UP, v) - up_current) * (1.0 - $exp(-seconds / servo_tau[sel]));
      up = up_current - idle;
      down = lookup(DN, v) - idle;
      into_sn = idle + (up_was ? up : 0.0) + (dn_was ? down : 0.0);
      into_x = (up_was ? 0.0 : up) + (dn_was ? 0.0 : down);

      // switching currents of the cycle being played, sampled at the middle of the step
      excess_in_sn = 0.0; excess_in_x = 0.0; shared_sn = 0.0; shared_x = 0.0; held = v_x - v_sn;
      if (playing) begin
        position = (t_last + (n + 0.5) * step - anchor - wave_start[sel]) / wave_step[sel];
        if (position >= wave_points[sel] - 1) playing = 0;
        else if (position >= 0.0) begin
          k = int'($floor(position));
          fraction = position - k;
          excess_in_sn = sample(INTO_SN, k) * (1.0 - fraction) + sample(INTO_SN, k + 1) * fraction;
          excess_in_x = sample(INTO_X, k) * (1.0 - fraction) + sample(INTO_X, k + 1) * fraction;
          held = sample(APART, k) * (1.0 - fraction) + sample(APART, k + 1) * fraction;
          shared_sn = share_sn[sel*SAMPLES+k] * (1.0 - fraction) + share_sn[sel*SAMPLES+k+1] * fraction;
          shared_x = share_x[sel*SAMPLES+k] * (1.0 - fraction) + share_x[sel*SAMPLES+k+1] * fraction;
        end
      end
      // The pairs share charge between SN and their source nodes, which follow X through the
      // parked switches. The held bench's own sharing is in its switching currents, so only the
      // difference is shared here.
      v_source += (v_x - v_source) * (1.0 - $exp(-seconds / source_lag));
      apart = (v_source - v_sn) - held;
      into_sn += excess_in_sn + shared_sn * apart;
      into_x += excess_in_x + shared_x * apart;

      to_out = (v_sn - v) / r_spike;
      if (HOLD) begin
        // VCTRL and X held: SN alone moves, and the held VCTRL takes the current of R1
        v_sn += (into_sn - to_out) * seconds / a;
        charge += to_out * seconds;
      end else begin
        // buffer: its output current as the poles' states hold it, moved from the starting point
        i_buffer = buffer_offset + direct_drive * (v - v_rest) - direct_out * (v_x - v_rest)
                   + c_feed * dv_last / seconds;
        for (int p = 0; p < buffer_poles; p++) begin
          i_buffer += buffer_state[p];
          buffer_state[p] += (pole[p] * buffer_state[p] + residue_drive[p] * (v - v_rest)
                              - residue_out[p] * (v_x - v_rest)) * seconds;
        end

        load_sn = (into_sn - to_out) * seconds;
        load_x = (into_x + i_buffer) * seconds;
        dv_sn = (d * load_sn - b * load_x) / det;
        dv_x = (a * load_x - b * load_sn) / det;
        to_zero = (v - v_series) / r_zero;
        dv = (to_out - to_zero) * seconds / c_node;
        v_sn += dv_sn;
        v_x += dv_x;
        v_series += to_zero * seconds / c_series;
        v += dv;
        dv_last = dv;
        charge += to_out * seconds - c_out * dv;
      end
      if (v < v_low) v_low = v;
      if (v > v_high) v_high = v;
    end
    t_last = now_t;
  endtask

  // pairs: the network is brought up to date before each switching event
  always @(up_on or dn_on) begin
    advance();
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

  // Play the cycle's switching currents from its REF edge, between the two tables around the
  // skew and held at the end tables beyond them.
  task automatic play(input real skew);
    int base;
    advance();
    base = sel * WAVES;
    wave_low = 0;
    wave_fraction = 0.0;
    if (skew >= wave_skew[base+WAVES-1]) begin
      wave_low = WAVES - 2;
      wave_fraction = 1.0;
    end else if (skew > wave_skew[base]) begin
      while (skew > wave_skew[base+wave_low+1]) wave_low++;
      wave_fraction = (skew - wave_skew[base+wave_low]) / (wave_skew[base+wave_low+1] - wave_skew[base+wave_low]);
    end
    anchor = t_ref;
    playing = 1;
  endtask

  // Both set: the pulses end after the reset path's delay from the later input edge, which
  // depends on the skew between the edges. The flip-flops clear when the first pulse ends,
  // so an edge before then is lost, as in the circuit.
  task automatic clear();
    real skew, up_off, dn_off;
    skew = t_fb - t_ref;
    up_off = off_delay(1'b1, skew);
    dn_off = off_delay(1'b0, skew);
    play(skew);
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

  // The units of the other range park on X on the same gate bus, so the up current steps
  // with the range and keeps its servo error.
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
