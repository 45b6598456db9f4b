// Model testbench: the macro in a PLL with a linear VCO
`timescale 1ps / 1fs

module lock_tb;
  localparam real PERIOD = 6250.0;
  localparam real FIRST_EDGE = 3000.0;
  localparam real STEP = 5.0;

  real kvco, center, start_skew, step_ppm, ref_period;
  int lock_cycles, step_cycles, trace_cycles, range_cycles, range_value;
  logic ref_clock = 0, fb_clock = 0, range_pin = 0, reset_b = 1;
  real vctrl;
  real phase, frequency, to_edge, last_fb;
  int ref_count;

  mimic_pump #(.C_LOAD(130e-15), .MAX_STEP(2.0)) dut (
      .REF(ref_clock), .FB(fb_clock), .RESET_B(reset_b), .RANGE(range_pin), .VCTRL(vctrl));

  // read the run's settings
  initial begin
    if (!$value$plusargs("kvco=%f", kvco)) $fatal(1, "lock_tb: no +kvco=HZ_PER_V");
    if (!$value$plusargs("center=%f", center)) $fatal(1, "lock_tb: no +center=VOLTS");
    if (!$value$plusargs("start_skew=%f", start_skew)) $fatal(1, "lock_tb: no +start_skew=PS");
    if (!$value$plusargs("lock_cycles=%d", lock_cycles)) $fatal(1, "lock_tb: no +lock_cycles=N");
    if (!$value$plusargs("step_ppm=%f", step_ppm)) $fatal(1, "lock_tb: no +step_ppm=PPM");
    if (!$value$plusargs("step_cycles=%d", step_cycles)) $fatal(1, "lock_tb: no +step_cycles=N");
    if (!$value$plusargs("trace_cycles=%d", trace_cycles)) $fatal(1, "lock_tb: no +trace_cycles=N");
    if (!$value$plusargs("range_cycles=%d", range_cycles)) $fatal(1, "lock_tb: no +range_cycles=N");
    if (!$value$plusargs("range=%d", range_value)) $fatal(1, "lock_tb: no +range=0|1");
    range_pin = range_value[0];
  end

  // REF at 160 MHz, stepped in frequency after the lock phase; then RANGE flips
  // for the last range_cycles
  initial begin
    ref_period = PERIOD;
    ref_count = 0;
    #(FIRST_EDGE);
    forever begin
      ref_clock = 1;
      $display("ref %0d %.4f %.6f", ref_count, $realtime, vctrl);
      ref_count++;
      if (ref_count == lock_cycles) ref_period = PERIOD / (1.0 + step_ppm * 1e-6);
      if (ref_count == lock_cycles + step_cycles) range_pin = !range_pin;
      if (ref_count == lock_cycles + step_cycles + range_cycles) begin
        $display("done");
        $finish;
      end
      #(ref_period / 2) ref_clock = 0;
      #(ref_period / 2);
    end
  end

  // VCO outside the IP: phase in cycles, FB rises at each whole cycle
  initial begin
    #(FIRST_EDGE + start_skew);
    phase = 0.0;
    forever begin
      fb_clock = 1;
      last_fb = $realtime;
      $display("fb %.4f", $realtime);
      phase = 0.0;
      forever begin
        frequency = (1.0 / PERIOD) * (1.0 + kvco * PERIOD * 1e-12 * (vctrl - center));
        if (frequency < 0.1 / PERIOD) frequency = 0.1 / PERIOD;
        to_edge = (1.0 - phase) / frequency;
        if (to_edge <= STEP) begin
          #(to_edge);
          break;
        end
        #(STEP);
        phase += frequency * STEP;
        if (fb_clock && phase >= 0.5) fb_clock = 0;
      end
    end
  end

  // control node at every step over the last cycles
  initial begin
    #0;
    #(FIRST_EDGE + (lock_cycles - trace_cycles) * PERIOD);
    repeat (int'(trace_cycles * PERIOD / 10.0)) begin
      #10.0;
      $display("trace %.4f %.9f", $realtime, vctrl);
    end
  end
endmodule
