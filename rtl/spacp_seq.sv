// Wake-up sequencer of spacp. While pd is high the reference is blocked at the
// input gate and every flop is held in reset. When pd falls, a two-flop
// synchroniser releases a step counter, which turns on bias, buffer and preset
// in turn, and on the falling edge of cycle 48 it releases the detector and
// gates its own clock off.
module spacp_seq (
    input  logic \ref ,
    input  logic pd,
    output logic bias_en,
    output logic bias_kick,
    output logic buf_en,
    output logic preset_en,
    output logic pfd_en,
    output logic ready
);

  logic clock, gated_clock;
  logic sync_first, sync_second;
  logic core_reset;
  logic [5:0] count;
  logic buffer_on, preset_on, released;
  logic buffer_hit, preset_hit, release_hit;

  // input gate and clock gate
  assign clock = \ref & ~pd;

  // released only changes on a falling edge, while clock is low, so a plain
  // gate is glitch-free here and no latch is needed
  assign gated_clock = clock & ~released;

  // synchroniser
  always_ff @(posedge gated_clock or posedge pd)
    if (pd) {sync_second, sync_first} <= 2'b00;
    else {sync_second, sync_first} <= {sync_first, 1'b1};

  // pd clears the core directly, so every enable drops together
  assign core_reset = pd | ~sync_second;

  // step counter
  // A 6-bit XNOR LFSR (x^6 + x^5 + 1) takes one gate where a binary counter
  // takes about ten. It starts from zero and steps once a cycle from cycle 3.
  always_ff @(posedge gated_clock or posedge core_reset)
    if (core_reset) count <= '0;
    else count <= {count[4:0], ~(count[5] ^ count[4])};

  // step decodes
  // The flags below are sticky, so a decode only needs the bits that match
  // for the first time at its step. The LFSR reads 000111 at step 3 (cycle 5),
  // 011111 at step 5 (cycle 7) and 010001 at step 46 (cycle 48).
  assign buffer_hit = count[2];
  assign preset_hit = count[4];
  assign release_hit = ~count[5] & count[4] & ~count[3] & ~count[1];

  // step flags
  always_ff @(posedge gated_clock or posedge core_reset)
    if (core_reset) begin
      buffer_on <= 1'b0;
      preset_on <= 1'b0;
    end else begin
      if (buffer_hit) buffer_on <= 1'b1;
      if (preset_hit) preset_on <= 1'b1;
    end

  // release on the falling edge
  always_ff @(negedge gated_clock or posedge core_reset)
    if (core_reset) released <= 1'b0;
    else if (release_hit) released <= 1'b1;

  // outputs
  assign bias_en = sync_second;
  assign bias_kick = sync_second & ~buffer_on;
  assign buf_en = buffer_on;
  assign preset_en = preset_on & ~released;
  assign pfd_en = released;
  assign ready = released;

endmodule
