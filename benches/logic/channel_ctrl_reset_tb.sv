// Channel controller reset test

`timescale 1ns / 10ps

module channel_ctrl_reset_tb;

  localparam real HALF_NS = 12.5;

  // One controller with every input at 0 during reset, one with every input at 1
  logic       clk [2];
  logic       rst_n [2];
  logic       sen [2];
  logic       sdi [2];
  logic       comp [2];
  logic       sdo [2];
  logic [5:0] thr [2];
  logic       enable [2];
  logic       hit [2];

  int unknown_outputs = 0;
  int checks = 0;

  for (genvar level = 0; level < 2; level++) begin : controllers
    channel_ctrl dut (
      .clk(clk[level]), .rst_n(rst_n[level]), .sen(sen[level]), .sdi(sdi[level]),
      .sdo(sdo[level]), .comp(comp[level]), .thr(thr[level]), .enable(enable[level]),
      .hit(hit[level])
    );
  end

  // Count output bits that are X or Z in both controllers
  task automatic check_outputs(input string when);
    logic [8:0] outputs;
    for (int level = 0; level < 2; level++) begin
      outputs = {sdo[level], thr[level], enable[level], hit[level]};
      checks++;
      for (int b = 0; b < 9; b++)
        if (outputs[b] === 1'bx || outputs[b] === 1'bz) begin
          unknown_outputs++;
          $display("FAIL %s, inputs at %0d: output bit %0d of {sdo, thr, enable, hit} is %b",
                   when, level, b, outputs[b]);
        end
    end
  endtask

  task automatic clock_both(input int cycles);
    repeat (cycles) begin
      #(HALF_NS);
      clk[0] = ~clk[0];
      clk[1] = ~clk[1];
      #(HALF_NS);
      clk[0] = ~clk[0];
      clk[1] = ~clk[1];
    end
  endtask

  initial begin
    for (int level = 0; level < 2; level++) begin
      clk[level] = level[0];
      sen[level] = level[0];
      sdi[level] = level[0];
      comp[level] = level[0];
    end

    // Assert the reset from power-up, with no clock edge yet
    $display("reset test: asserting reset");
    #1;
    rst_n[0] = 1'b0;
    rst_n[1] = 1'b0;
    #1;
    check_outputs("reset asserted, before any clock edge");

    // Clock the controllers in reset
    clock_both(4);
    check_outputs("in reset, after four clocks");

    // Release the reset with the inputs held
    $display("reset test: releasing reset");
    rst_n[0] = 1'b1;
    rst_n[1] = 1'b1;
    for (int cycle = 1; cycle <= 6; cycle++) begin
      clock_both(1);
      check_outputs($sformatf("%0d clocks after reset", cycle));
    end

    $display("reset test: %0d checks of 9 outputs", checks);
    $display("unknown_outputs = %0d", unknown_outputs);
    $finish;
  end

endmodule
