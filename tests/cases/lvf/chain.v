// Two-stage inverter chain
module chain (in, out);
  input in;
  output out;
  wire middle;

  lvf_inv_1 stage1 (.A(in), .Y(middle));
  lvf_inv_2 stage2 (.A(middle), .Y(out));
endmodule
