// Two spacp_seq netlists on the same pins, compared once pd has been high
module seq_miter (input \ref , input pd, output trigger);
  wire [5:0] gold_outputs, gate_outputs;
  reg reset_seen = 1'b0;

  gold gold (
      .\ref (\ref ), .pd(pd),
      .bias_en(gold_outputs[0]), .bias_kick(gold_outputs[1]), .buf_en(gold_outputs[2]),
      .preset_en(gold_outputs[3]), .pfd_en(gold_outputs[4]), .ready(gold_outputs[5])
  );

  gate gate (
      .\ref (\ref ), .pd(pd),
      .bias_en(gate_outputs[0]), .bias_kick(gate_outputs[1]), .buf_en(gate_outputs[2]),
      .preset_en(gate_outputs[3]), .pfd_en(gate_outputs[4]), .ready(gate_outputs[5])
  );

  // flops power up in any state, and only pd defines it
  always @($global_clock) reset_seen <= reset_seen | pd;

  assign trigger = reset_seen && gold_outputs != gate_outputs;
endmodule
