// Tri-state phase-frequency detector

module mp_pfd (
    input  logic REF,
    input  logic FB,
    input  logic RESET_B,
    output logic UP,
    output logic UPB,
    output logic DN,
    output logic DNB
);

  logic d_up, d_dn;
  logic q_up, q_up_n, q_dn, q_dn_n;
  logic both_flop, both_pulse, clear_b, end_early, end_mid, end_b;
  logic pulse_up, pulse_up_n, pulse_dn, pulse_dn_n;
  logic up_early, upb_early, dn_early, dnb_early;

  // D inputs held high
  sg13g2_tiehi tie_up (.L_HI(d_up));
  sg13g2_tiehi tie_dn (.L_HI(d_dn));

  // phase flip-flops
  sg13g2_dfrbp_1 flop_up (.CLK(REF), .D(d_up), .RESET_B(clear_b), .Q(q_up), .Q_N(q_up_n));
  sg13g2_dfrbp_1 flop_dn (.CLK(FB),  .D(d_dn), .RESET_B(clear_b), .Q(q_dn), .Q_N(q_dn_n));

  // Detect both set from Q_N, not Q. A gate that switches as the later flip-flop sets
  // slows that Q edge by Miller load, which widened small net pulses by 15 % at 20 ps skew.
  // The two gates have their pins swapped so both flip-flops see the same load.
  sg13g2_nor2_1  both_set_flop  (.A(q_up_n), .B(q_dn_n), .Y(both_flop));
  sg13g2_nor2_1  both_set_pulse (.A(q_dn_n), .B(q_up_n), .Y(both_pulse));

  // clear with RESET_B low or both set
  sg13g2_nor2b_1 clear_flop  (.A(both_flop),  .B_N(RESET_B), .Y(clear_b));
  sg13g2_nor2b_1 clear_pulse (.A(both_pulse), .B_N(RESET_B), .Y(end_early));

  // Overlap delay. The pulses end through this chain rather than through the flip-flops'
  // own reset (about 250 ps), so the chain sets the UP and DN overlap: 210 to 385 ps
  // from ff_hot to ss_hot, which must outlast the switched current's settling.
  sg13g2_buf_1 overlap_delay_1 (.A(end_early), .X(end_mid));
  sg13g2_buf_4 overlap_delay_2 (.A(end_mid),   .X(end_b));

  // gate pulses with the delayed clear
  sg13g2_and2_1  gate_up   (.A(q_up), .B(end_b), .X(pulse_up));
  sg13g2_nand2_1 gate_up_n (.A(q_up), .B(end_b), .Y(pulse_up_n));
  sg13g2_and2_1  gate_dn   (.A(q_dn), .B(end_b), .X(pulse_dn));
  sg13g2_nand2_1 gate_dn_n (.A(q_dn), .B(end_b), .Y(pulse_dn_n));

  // Cross-coupled NAND pairs raise the rising output first, so both outputs of a pair
  // are high during every transition (make before break for the NMOS switches).
  sg13g2_nand2_2 pair_up  (.A(pulse_up_n), .B(upb_early), .Y(up_early));
  sg13g2_nand2_2 pair_upb (.A(pulse_up),   .B(up_early),  .Y(upb_early));
  sg13g2_nand2_2 pair_dn  (.A(pulse_dn_n), .B(dnb_early), .Y(dn_early));
  sg13g2_nand2_2 pair_dnb (.A(pulse_dn),   .B(dn_early),  .Y(dnb_early));

  // switch gate drivers
  sg13g2_buf_2 drive_up  (.A(up_early),  .X(UP));
  sg13g2_buf_2 drive_upb (.A(upb_early), .X(UPB));
  sg13g2_buf_2 drive_dn  (.A(dn_early),  .X(DN));
  sg13g2_buf_2 drive_dnb (.A(dnb_early), .X(DNB));

endmodule
