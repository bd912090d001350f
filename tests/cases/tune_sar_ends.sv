`timescale 1ns / 1ps

module tune_sar_ends;

  logic clk = 1'b0;
  logic rst_n = 1'b0;
  logic mode = 1'b1;
  logic cmp = 1'b0;
  logic [9:0] out;
  logic [3:0] code;
  logic m_cmp, done, range;

  tune_sar dut (
      .in ({cmp, 4'd0, 1'b0, mode, rst_n, clk}),
      .out(out)
  );

  assign {range, done, m_cmp} = {out[9], out[8], out[6]};
  assign code = out[3:0];

  always #6.25 clk = !clk;

  // master stand-in: the output rises past the threshold while the code is below target
  real target;

  always @(negedge clk) if (m_cmp) cmp <= (real'(code) < target);

  int errors = 0;

  task automatic run(input real value, input int want_code, input logic want_range,
                     input int want_cycles);
    int cycles;
    target = value;
    rst_n  = 1'b0;
    cmp    = 1'b0;
    repeat (2) @(posedge clk);
    #1 rst_n = 1'b1;
    cycles = 0;
    while (done !== 1'b1 && cycles < 400) begin
      @(posedge clk);
      #1 cycles++;
    end
    if (code !== 4'(want_code) || range !== want_range || cycles != want_cycles) begin
      $display("FAIL target %0.2f: code %0d range %b after %0d cycles, want %0d %b after %0d",
               value, code, range, cycles, want_code, want_range, want_cycles);
      errors++;
    end else begin
      $display("pass target %0.2f: code %0d range %b after %0d cycles", value, code, range, cycles);
    end
  endtask

  initial begin
    run(6.5, 6, 1'b0, 48);
    run(0.4, 0, 1'b0, 52);
    run(-0.3, 0, 1'b1, 208);
    run(15.5, 15, 1'b1, 192);
    run(14.5, 14, 1'b0, 48);
    run(1.2, 1, 1'b0, 48);
    if (errors != 0) $fatal(1, "tune_sar_ends: %0d failed", errors);
    $display("tune_sar_ends: all passed");
    $finish;
  end

endmodule
