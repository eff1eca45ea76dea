module testsel (
  input  logic [1:0] test_sel,
  output logic       en1,
  output logic       en2,
  output logic       en3
);

  assign en1 = test_sel == 2'b01;
  assign en2 = test_sel == 2'b10;
  assign en3 = test_sel == 2'b11;

endmodule
