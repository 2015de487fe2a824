// Self-checking testbench of spacp_seq around the real-number model of detector, pump and filter
`timescale 1ps / 1ps

module seq_bench;

  localparam int Period = 6400;
  localparam int HalfPeriod = Period / 2;
  localparam int FeedbackLag = 400;
  localparam int CyclesInReset = 3;
  localparam int CyclesAwake = 64;
  localparam int MaxPrinted = 40;
  localparam real PresetLevel = 0.458 * 1.2;
  localparam real PresetError = 0.005;

  // wake-up table: rising ref edges counted from pd's fall
  localparam int BiasCycle = 2;
  localparam int BufferCycle = 6;
  localparam int PresetCycle = 8;
  localparam int ReleaseCycle = 48;

  logic ref_clock = 1'b0;
  logic fb_clock = 1'b0;
  logic pd = 1'b0;
  logic sampling = 1'b0;

  logic bias_en, bias_kick, buf_en, preset_en, pfd_en, ready;
  logic up, dn;
  real vctrl, vc1;

  spacp_seq dut (
      .\ref (ref_clock),
      .pd(pd),
      .bias_en(bias_en),
      .bias_kick(bias_kick),
      .buf_en(buf_en),
      .preset_en(preset_en),
      .pfd_en(pfd_en),
      .ready(ready)
  );

  spacp_model loop (
      .ref_clock(ref_clock),
      .fb_clock(fb_clock),
      .pfd_en(pfd_en),
      .bias_en(bias_en),
      .buf_en(buf_en),
      .preset_en(preset_en),
      .up(up),
      .dn(dn),
      .vctrl(vctrl),
      .vc1(vc1)
  );

  // clocks
  always #HalfPeriod ref_clock = ~ref_clock;

  initial begin
    #FeedbackLag;
    forever #HalfPeriod fb_clock = ~fb_clock;
  end

  // expected state
  // pd falling while ref is high lets the input gate's output rise at once, and the
  // sequencer takes that as its first clock edge, so we count it as cycle 1.
  int cycle = 0;
  time cycle_start = 0;
  logic released = 1'b0;

  always @(negedge pd) begin
    released = 1'b0;
    cycle = ref_clock ? 1 : 0;
    cycle_start = $time;
  end

  always @(posedge pd) begin
    cycle = 0;
    released = 1'b0;
  end

  always @(posedge ref_clock)
    if (!pd) begin
      cycle++;
      cycle_start = $time;
    end

  always @(negedge ref_clock)
    if (!pd && cycle == ReleaseCycle) released = 1'b1;

  logic [5:0] outputs, expected;

  assign outputs = {ready, pfd_en, preset_en, buf_en, bias_kick, bias_en};
  assign expected = pd ? 6'b0 : {
    released,
    released,
    cycle >= PresetCycle && !released,
    cycle >= BufferCycle,
    cycle >= BiasCycle && cycle < BufferCycle,
    cycle >= BiasCycle
  };

  // failures
  int failures = 0;

  task automatic fail(input string message);
    failures++;
    if (failures <= MaxPrinted)
      $display("FAIL at %0t, cycle %0d, pd %b: %s", $time, cycle, pd, message);
  endtask

  // outputs against the table, 1 ps after every change of either and every ref edge
  always @(outputs or expected or up or dn or ref_clock) begin
    #1;
    if (sampling) begin
      if ($isunknown(outputs) || $isunknown({up, dn}))
        fail($sformatf("unknown output, ready pfd_en preset_en buf_en bias_kick bias_en = %b, up dn = %b",
                       outputs, {up, dn}));
      else if (outputs !== expected)
        fail($sformatf("ready pfd_en preset_en buf_en bias_kick bias_en = %b, expected %b",
                       outputs, expected));
      if (!pfd_en && (up || dn)) fail($sformatf("up dn = %b while pfd_en is low", {up, dn}));
    end
  end

  // no flop may toggle once the sequencer has gated its clock
  logic [10:0] flops;
  logic gated = 1'b0;

  assign flops = {dut.sync_first, dut.sync_second, dut.count, dut.buffer_on, dut.preset_on, dut.released};

  always @(posedge pfd_en) begin
    #1;
    gated = !pd;
  end

  always @(posedge pd) gated = 1'b0;

  always @(flops)
    if (gated && !pd) fail($sformatf("flops toggled after release, now %b", flops));

  // Preset has held both filter nodes for 40 cycles at release, and the specification's
  // wake-up settles them within 5 mV in 200 ns.
  always @(posedge pfd_en)
    if (!pd && (vctrl - PresetLevel > PresetError || PresetLevel - vctrl > PresetError ||
                vc1 - PresetLevel > PresetError || PresetLevel - vc1 > PresetError))
      fail($sformatf("vctrl %.4f V and vc1 %.4f V at release, preset level %.4f V", vctrl, vc1, PresetLevel));

  // the released detector must answer ref
  int detector_pulses = 0;

  always @(posedge pfd_en) detector_pulses = 0;
  always @(posedge up) if (pfd_en) detector_pulses++;

  // stimulus
  task automatic release_pd(input bit in_high_phase);
    if (in_high_phase) begin
      @(posedge ref_clock);
      #(HalfPeriod / 3);
    end else begin
      @(negedge ref_clock);
      #(HalfPeriod / 3);
    end
    pd = 1'b0;
  endtask

  // pd rises offset ps after the rising edge of the given cycle
  task automatic raise_pd_at(input int cycle_number, input int offset);
    wait (cycle == cycle_number);
    if (offset > 0) #(offset - ($time - cycle_start));
    pd = 1'b1;
  endtask

  task automatic stay_down;
    repeat (CyclesInReset) @(posedge ref_clock);
  endtask

  // a whole wake must reach release in the bench's own count too
  task automatic finish_wake;
    wait (cycle == CyclesAwake);
    #(HalfPeriod / 2);
    if (!released || !pfd_en) fail("whole wake ended without release");
    if (detector_pulses == 0) fail("no up pulse from the model after release");
    pd = 1'b1;
    stay_down;
  endtask

  task automatic full_wake(input bit in_high_phase);
    release_pd(in_high_phase);
    finish_wake;
  endtask

  task automatic stopped_wake(input int cycle_number, input int offset);
    release_pd(1'b0);
    raise_pd_at(cycle_number, offset);
    stay_down;
    full_wake(1'b0);
  endtask

  // pd in the same time step as pfd_en's rise, once the release has been taken
  task automatic stop_after_release_edge;
    release_pd(1'b0);
    wait (cycle == ReleaseCycle);
    fork : release_or_late
      @(posedge pfd_en);
      #(HalfPeriod + 1);
    join_any
    disable release_or_late;
    pd = 1'b1;
    stay_down;
    full_wake(1'b0);
  endtask

  task automatic short_pulse(input int cycle_number, input int offset, input int width);
    release_pd(1'b0);
    raise_pd_at(cycle_number, offset);
    #width;
    pd = 1'b0;
    finish_wake;
  endtask

  initial begin
    $timeformat(-9, 3, " ns", 0);

    // pd must rise as an edge, since the flops clear on posedge pd
    #(HalfPeriod / 3);
    pd = 1'b1;
    sampling = 1'b1;
    stay_down;

    // plain wakes, pd released in either phase of ref
    full_wake(1'b0);
    full_wake(1'b1);

    // pd at the start of each step, on the ref edge
    stopped_wake(1, 0);
    stopped_wake(BiasCycle, 0);
    stopped_wake(BufferCycle, 0);
    stopped_wake(PresetCycle, 0);
    stopped_wake(ReleaseCycle, HalfPeriod);
    stop_after_release_edge;

    // pd in the middle of each step
    stopped_wake(1, HalfPeriod);
    stopped_wake(4, 0);
    stopped_wake(4, 2000);
    stopped_wake(7, HalfPeriod / 2);
    stopped_wake(28, 5000);
    stopped_wake(ReleaseCycle, HalfPeriod + 1);
    stopped_wake(56, 0);
    stopped_wake(56, 4500);

    // pd pulses shorter than a reference cycle, inside a low phase and across an edge
    short_pulse(3, 3600, 2000);
    short_pulse(20, 3600, 2000);
    short_pulse(40, 5000, 3000);
    short_pulse(52, 3500, 100);
    short_pulse(52, 3000, 5000);

    $display("failures = %0d", failures);
    $finish(0);
  end

endmodule
