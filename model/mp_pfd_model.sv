// Tri-state PFD model

module mp_pfd_model (
    input  logic REF,
    input  logic FB,
    input  logic RESET_B,
    output logic UP,
    output logic UPB,
    output logic DN,
    output logic DNB
);

  logic clear;

  // clear with both set or RESET_B low
  assign clear = (UP & DN) | ~RESET_B;

  // phase flip-flops
  always_ff @(posedge REF or posedge clear)
    if (clear) UP <= 1'b0;
    else UP <= 1'b1;

  always_ff @(posedge FB or posedge clear)
    if (clear) DN <= 1'b0;
    else DN <= 1'b1;

  assign UPB = ~UP;
  assign DNB = ~DN;

endmodule
