// Inverter for ABC to map, buffer instantiated by name
//
// y = ~a is left to synth and ABC, which must map it onto sg13g2_inv_4.
// z = b goes through an sg13g2_buf_8 instance, because synth and ABC turn
// any buffer they infer into a plain wire.
module map_inv_buf (
  input  a,
  input  b,
  output y,
  output z
);

  assign y = ~a;

  sg13g2_buf_8 drive (
    .A(b),
    .X(z)
  );

endmodule
