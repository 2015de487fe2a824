// Reset test of spacp_seq: no output may be unknown at any ref edge
`timescale 1ps / 1ps

module seq_reset;

  localparam int HalfPeriod = 3200;
  localparam int CyclesInReset = 4;
  localparam int CyclesAwake = 64;

  logic ref_clock = 1'b0;
  logic pd = 1'b0;
  logic sampling = 1'b0;
  logic [5:0] outputs;
  logic [5:0] seen_unknown = '0;
  int unknown_count;

  spacp_seq dut (
      .\ref (ref_clock),
      .pd(pd),
      .bias_en(outputs[0]),
      .bias_kick(outputs[1]),
      .buf_en(outputs[2]),
      .preset_en(outputs[3]),
      .pfd_en(outputs[4]),
      .ready(outputs[5])
  );

  always #HalfPeriod ref_clock = ~ref_clock;

  // sample just after each edge, both edges
  always @(ref_clock) begin
    #1;
    if (sampling)
      for (int index = 0; index < 6; index++)
        if ($isunknown(outputs[index])) seen_unknown[index] = 1'b1;
  end

  initial begin
    // pd must rise as an edge, since the flops clear on posedge pd
    #(HalfPeriod / 3);
    pd = 1'b1;
    @(posedge ref_clock);
    sampling = 1'b1;
    repeat (CyclesInReset) @(posedge ref_clock);

    // release pd between edges, as a pin would
    #(HalfPeriod / 3);
    pd = 1'b0;
    repeat (CyclesAwake) @(posedge ref_clock);

    // and back into power-down
    #(HalfPeriod / 3);
    pd = 1'b1;
    repeat (CyclesInReset) @(posedge ref_clock);
    @(negedge ref_clock);
    #2;

    unknown_count = 0;
    for (int index = 0; index < 6; index++) unknown_count += seen_unknown[index];
    $display("unknown_outputs = %0d", unknown_count);
    $finish(0);
  end

endmodule
