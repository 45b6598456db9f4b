// PFD netlist against its model

`timescale 1ps / 1ps

module pfd_tb;

  localparam int PERIOD = 6250;
  localparam int WIDTH = 2500;
  localparam int PRINT_LIMIT = 20;

  // The cells have no delay here, so outputs settle in the time step of their input edge.
  // Input edges are simultaneous or at least 5 ps apart, and the outputs are read 1 ps after each.
  localparam int SETTLE = 1;

  logic REF = 1'b0;
  logic FB = 1'b0;
  logic RESET_B = 1'b1;

  // outputs in the order UP, UPB, DN, DNB
  wire [0:3] netlist_outputs;
  wire [0:3] model_outputs;

  mp_pfd dut (
      .REF(REF), .FB(FB), .RESET_B(RESET_B),
      .UP(netlist_outputs[0]), .UPB(netlist_outputs[1]),
      .DN(netlist_outputs[2]), .DNB(netlist_outputs[3])
  );

  mp_pfd_model model (
      .REF(REF), .FB(FB), .RESET_B(RESET_B),
      .UP(model_outputs[0]), .UPB(model_outputs[1]),
      .DN(model_outputs[2]), .DNB(model_outputs[3])
  );

  string test;
  bit checking = 1'b0;
  int checks = 0;
  int failures = 0;
  int unknown_outputs = 0;
  int unknown_flops = 0;

  function automatic string output_name(int index);
    case (index)
      0: return "UP";
      1: return "UPB";
      2: return "DN";
      default: return "DNB";
    endcase
  endfunction

  // Icarus 13 reads $isunknown of a net bit with a variable index as always unknown, so test
  // the value against 0 and 1 instead.
  function automatic bit unknown(input logic value);
    return value !== 1'b0 && value !== 1'b1;
  endfunction

  // count output edges between reads
  // A zero-width glitch is still a rise and a fall here, so a short pulse of the later output
  // is counted on both sides.
  int netlist_rises[4], netlist_falls[4], model_rises[4], model_falls[4];

  for (genvar i = 0; i < 4; i++) begin : edges
    always @(posedge netlist_outputs[i]) netlist_rises[i]++;
    always @(negedge netlist_outputs[i]) netlist_falls[i]++;
    always @(posedge model_outputs[i]) model_rises[i]++;
    always @(negedge model_outputs[i]) model_falls[i]++;
  end

  task automatic clear_edges();
    for (int i = 0; i < 4; i++) begin
      netlist_rises[i] = 0;
      netlist_falls[i] = 0;
      model_rises[i] = 0;
      model_falls[i] = 0;
    end
  endtask

  // compare levels and edge counts
  task automatic compare();
    checks++;
    for (int i = 0; i < 4; i++) begin
      if (netlist_outputs[i] !== model_outputs[i] || netlist_rises[i] != model_rises[i]
          || netlist_falls[i] != model_falls[i]) begin
        failures++;
        if (failures <= PRINT_LIMIT)
          $display("mismatch at %0d ps on %s: netlist %b (%0d rises, %0d falls), model %b (%0d rises, %0d falls)",
                   $time, output_name(i), netlist_outputs[i], netlist_rises[i], netlist_falls[i],
                   model_outputs[i], model_rises[i], model_falls[i]);
      end
    end
    clear_edges();
  endtask

  // count unknown netlist outputs
  task automatic count_unknown();
    checks++;
    for (int i = 0; i < 4; i++)
      if (unknown(netlist_outputs[i])) begin
        unknown_outputs++;
        if (unknown_outputs <= PRINT_LIMIT)
          $display("unknown at %0d ps on %s: %b", $time, output_name(i), netlist_outputs[i]);
      end
  endtask

  // read the outputs after every input edge
  always @(REF or FB or RESET_B)
    if (checking) begin
      #SETTLE;
      if (test == "reset") count_unknown();
      else compare();
    end

  // one reference period, each rise at its offset or left out for a negative offset
  task automatic cycle(input int ref_rise, input int fb_rise);
    fork
      if (ref_rise >= 0) begin
        #ref_rise REF = 1'b1;
        #WIDTH REF = 1'b0;
      end
      if (fb_rise >= 0) begin
        #fb_rise FB = 1'b1;
        #WIDTH FB = 1'b0;
      end
      #PERIOD;
    join
  endtask

  task automatic ref_train(input int count, input int period);
    repeat (count) begin
      REF = 1'b1;
      #WIDTH REF = 1'b0;
      #(period - WIDTH);
    end
  endtask

  task automatic fb_train(input int count, input int period);
    repeat (count) begin
      FB = 1'b1;
      #WIDTH FB = 1'b0;
      #(period - WIDTH);
    end
  endtask

  // reset from unknown flip-flops
  // The kit's flip-flop models start unknown, and nothing here sets them before reset.
  task automatic reset_from_unknown();
    #1000;
    unknown_flops = unknown(dut.q_up) + unknown(dut.q_dn);
    $display("unknown_flops_at_start = %0d", unknown_flops);
    RESET_B = 1'b0;
    #SETTLE;
    clear_edges();
    checking = 1'b1;
    #2000 RESET_B = 1'b1;
  endtask

  task automatic reset_test();
    reset_from_unknown();

    // read at fixed times before any clock edge
    #500 count_unknown();
    #1000 count_unknown();
    #1500 count_unknown();

    // read after the first edges of either order and a held output
    cycle(2000, 2300);
    cycle(2300, 2000);
    cycle(2000, -1);
    cycle(-1, 2000);
    cycle(2000, 2000);

    $display("checks = %0d", checks);
    $display("unknown_outputs = %0d", unknown_outputs);
  endtask

  task automatic sequence_test();
    int skews[12] = '{5, 20, 100, 500, 1500, -5, -20, -100, -500, -1500, 0, 0};

    reset_from_unknown();
    #1000;

    // skews of both signs and equal edges
    foreach (skews[i])
      if (skews[i] >= 0) cycle(2000, 2000 + skews[i]);
      else cycle(2000 - skews[i], 2000);

    // missing REF edges, then missing FB edges
    cycle(-1, 2300);
    cycle(2000, 2300);
    cycle(-1, 2000);
    cycle(-1, 2000);
    cycle(2000, 1700);
    cycle(2000, -1);
    cycle(2000, 2300);
    cycle(2000, -1);
    cycle(2000, -1);
    cycle(2300, 2000);

    // step the FB period, fast and then slow, so its edges walk through REF's and slip a cycle
    fork
      ref_train(40, PERIOD);
      begin
        #130;
        fb_train(20, 6000);
        fb_train(20, 6600);
      end
    join
    #PERIOD;

    // reset while UP is held, with clocks running
    cycle(2000, -1);
    #500 RESET_B = 1'b0;
    cycle(2000, 2300);
    cycle(2300, 2000);
    #500 RESET_B = 1'b1;
    cycle(2000, 2300);
    cycle(-1, 2000);
    cycle(2000, 2300);

    $display("checks = %0d", checks);
    $display("failures = %0d", failures);
  endtask

  initial begin
    if (!$value$plusargs("test=%s", test)) test = "sequence";
    if (test == "reset") reset_test();
    else if (test == "sequence") sequence_test();
    else begin
      $display("unknown test '%s'", test);
      $finish;
    end
    $display("end of %s test", test);
    $finish;
  end

endmodule
