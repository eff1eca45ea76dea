`timescale 1ns / 1ps

module testsel_tb;

  logic [1:0] code;
  logic driven = 0;
  wire [1:0] test_sel;
  wire en1, en2, en3;
  int failures = 0;
  int unknown_outputs = 0;
  int checks = 0;

  // tester driver and the open-pin pull-downs of the selpull cell
  assign test_sel = driven ? code : 2'bzz;
  pulldown (test_sel[0]);
  pulldown (test_sel[1]);

  testsel dut (.test_sel(test_sel), .en1(en1), .en2(en2), .en3(en3));

  function automatic logic [2:0] decode(logic [1:0] select);
    case (select)
      2'b01: return 3'b001;
      2'b10: return 3'b010;
      2'b11: return 3'b100;
      default: return 3'b000;
    endcase
  endfunction

  task automatic check(logic [1:0] select);
    logic [2:0] expected;
    expected = decode(select);
    #5;
    checks++;
    if (^{en3, en2, en1} === 1'bx) begin
      unknown_outputs++;
      $display("unknown: test_sel=%b en1=%b en2=%b en3=%b at %0d ns", test_sel, en1, en2, en3, $time);
    end
    if ({en3, en2, en1} !== expected) begin
      failures++;
      $display("fail: test_sel=%b en1=%b en2=%b en3=%b, expected en1=%b en2=%b en3=%b", test_sel, en1,
               en2, en3, expected[0], expected[1], expected[2]);
    end
  endtask

  initial begin
    // power-up with both pins open
    check(2'b00);

    // every code, then every change between two codes in both orders
    driven = 1;
    for (int select = 0; select < 4; select++) begin
      code = select;
      check(code);
    end
    for (int first = 0; first < 4; first++) begin
      for (int second = 0; second < 4; second++) begin
        if (first != second) begin
          code = first;
          check(code);
          code = second;
          check(code);
        end
      end
    end

    // pins released again
    driven = 0;
    check(2'b00);

    if (checks != 30) begin
      failures++;
      $display("fail: %0d checks ran, expected 30", checks);
    end
    $display("failures = %0d", failures);
    $display("unknown_outputs = %0d", unknown_outputs);
    $finish;
  end

endmodule
