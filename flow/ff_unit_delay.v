// Flip-flop with set and reset on a global step, for the equivalence proof
module \$_DFFSR_PPP_ (input C, S, R, D, output Q);
  wire clock_before, next;

  \$_FF_ clock_sample (.D(C), .Q(clock_before));
  \$_FF_ state (.D(next), .Q(Q));

  assign next = R ? 1'b0 : S ? 1'b1 : (C & ~clock_before) ? D : Q;
endmodule
