// Model testbench: net charge per cycle at one skew
`timescale 1ps / 1fs

module spo_tb #(
    parameter bit HOLD = 1'b0
);
  localparam real PERIOD = 6250.0;
  localparam real FIRST_EDGE = 3000.0;

  real skew, v_start;
  int cycles;
  logic ref_clock = 0, fb_clock = 0, range_pin = 0, reset_b = 1;
  real vctrl;
  real last;

  mimic_pump #(.C_LOAD(130e-15), .HOLD(HOLD)) dut (
      .REF(ref_clock), .FB(fb_clock), .RESET_B(reset_b), .RANGE(range_pin), .VCTRL(vctrl));

  // read the run's settings
  initial begin
    int range_value;
    if (!$value$plusargs("skew=%f", skew)) $fatal(1, "spo_tb: no +skew=PS");
    if (!$value$plusargs("cycles=%d", cycles)) $fatal(1, "spo_tb: no +cycles=N");
    if (!$value$plusargs("range=%d", range_value)) $fatal(1, "spo_tb: no +range=0|1");
    range_pin = range_value[0];
  end

  // clocks at 160 MHz, FB late by the skew
  initial begin
    #(FIRST_EDGE);
    forever begin
      ref_clock = 1;
      #(PERIOD / 2) ref_clock = 0;
      #(PERIOD / 2);
    end
  end

  initial begin
    #0;
    #(FIRST_EDGE + skew);
    forever begin
      fb_clock = 1;
      #(PERIOD / 2) fb_clock = 0;
      #(PERIOD / 2);
    end
  end

  // charge and VCTRL's peak-to-peak of each whole cycle, counted from mid-cycle
  initial begin
    #(FIRST_EDGE + PERIOD / 2);
    dut.advance();
    last = dut.charge;
    for (int k = 0; k < cycles; k++) begin
      dut.v_low = dut.v;
      dut.v_high = dut.v;
      #(PERIOD);
      dut.advance();
      $display("cycle %0d charge %.6e vctrl %.6f ripple %.6e", k, dut.charge - last, vctrl,
               dut.v_high - dut.v_low);
      last = dut.charge;
    end
    $display("done");
    $finish;
  end
endmodule
