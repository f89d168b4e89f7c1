// Channel controller testbench

`timescale 1ns / 10ps

module channel_ctrl_tb;

  localparam real HALF_NS = 12.5;
  localparam int PHASES = 9;
  localparam logic [1:0] COMMAND_NOP = 2'b00;
  localparam logic [1:0] COMMAND_WRITE = 2'b01;
  localparam logic [1:0] COMMAND_READ = 2'b10;
  localparam logic [1:0] COMMAND_CLEAR = 2'b11;

  logic       clk = 1'b0;
  logic       rst_n = 1'b0;
  logic       sen = 1'b0;
  logic       sdi = 1'b0;
  logic       sdo;
  logic       comp;
  logic [5:0] thr;
  logic       enable;
  logic       hit;

  int checks = 0;
  int failures = 0;
  int phases_done = 0;
  int reference_edges = 0;
  int hit_edges = 0;
  real rise_time = 0.0;
  real widest_ns = 0.0;

  channel_ctrl dut (
    .clk(clk), .rst_n(rst_n), .sen(sen), .sdi(sdi), .sdo(sdo),
    .comp(comp), .thr(thr), .enable(enable), .hit(hit)
  );

  channel_model model (.thr(thr), .comp(comp));

  always #(HALF_NS) clk = ~clk;

  // Count the model's comparator edges and the hit output independently
  always @(posedge comp) begin
    if (enable === 1'b1) reference_edges++;
    rise_time = $realtime;
  end

  always @(negedge comp)
    if ($realtime - rise_time > widest_ns) widest_ns = $realtime - rise_time;

  always @(posedge hit) hit_edges++;

  // Stop a bench that hangs, in simulated time
  initial begin
    #50ms;
    $display("FAIL watchdog: the bench did not finish");
    $display("failures = %0d", failures + 1);
    $fatal(1);
  end

  task automatic check(input logic condition, input string message);
    checks++;
    if (condition !== 1'b1) begin
      failures++;
      $display("FAIL at %0t ns: %s", $time, message);
    end
  endtask

  task automatic idle(input int cycles);
    repeat (cycles) @(negedge clk);
  endtask

  // Send one frame, MSB first, and let its command execute
  task automatic send_bits(input logic [15:0] bits, input int length);
    @(negedge clk);
    sen = 1'b1;
    for (int i = length - 1; i >= 0; i--) begin
      sdi = bits[i];
      @(negedge clk);
    end
    sen = 1'b0;
    sdi = 1'b0;
    idle(2);
  endtask

  task automatic send_frame(input logic [1:0] command, input logic [7:0] data);
    send_bits({6'd0, command, data}, 10);
  endtask

  // Read the configuration and the count, sampling sdo before each rising edge
  task automatic read_word(output logic [7:0] settings, output logic [15:0] count);
    logic [23:0] word;
    send_frame(COMMAND_READ, 8'h00);
    sen = 1'b1;
    for (int i = 23; i >= 0; i--) begin
      #(HALF_NS - 1.0);
      word[i] = sdo;
      @(negedge clk);
    end
    sen = 1'b0;
    idle(2);
    settings = word[23:16];
    count = word[15:0];
  endtask

  task automatic configure(input logic mask, input logic enabled, input logic [5:0] code);
    send_frame(COMMAND_WRITE, {mask, enabled, code});
  endtask

  task automatic clear_count;
    send_frame(COMMAND_CLEAR, 8'h00);
    reference_edges = 0;
    hit_edges = 0;
  endtask

  // Read the count and hold it to the expected and the reference counts
  task automatic expect_count(input int expected, input string label);
    logic [7:0] settings;
    logic [15:0] count;
    idle(6);
    read_word(settings, count);
    check(count == expected,
          $sformatf("%s: count %0d, expected %0d", label, count, expected));
    check(count == reference_edges,
          $sformatf("%s: count %0d, model edges %0d", label, count, reference_edges));
  endtask

  task automatic fire_apart(input real amplitude_pe, input real gap_ns);
    model.fire(amplitude_pe);
    #(gap_ns);
  endtask

  real amplitudes[] = '{0.1, 0.3, 0.6, 0.9, 1.1, 1.6, 2.2, 3.1, 4.2, 6.1, 8.3, 10.2, 12.4, 14.5};
  int codes[] = '{0, 1, 2, 3, 4, 6, 8, 12, 16, 24, 32, 40, 55, 63};
  real spacings[] = '{4.0, 6.0, 8.0, 10.0, 12.0, 15.0, 20.0, 25.0, 30.0, 40.0};
  logic [7:0] patterns[] = '{8'h00, 8'hff, 8'ha5, 8'h5a, 8'h01, 8'h02, 8'h04, 8'h08,
                              8'h10, 8'h20, 8'h40, 8'h80, 8'h3f};

  initial begin
    logic [7:0] settings;
    logic [7:0] pattern;
    logic [15:0] count;
    logic [31:0] code;
    int expected;
    real threshold_pe;

    $display("logic bench: reset");
    idle(3);
    rst_n = 1'b1;
    idle(3);

    // Check the reset state
    check(thr == 6'd63, $sformatf("reset: thr %0d, expected 63", thr));
    check(enable == 1'b0, "reset: enable is set");
    check(hit == 1'b0, "reset: hit is set");
    check(sdo == 1'b0, "reset: sdo is set");
    read_word(settings, count);
    check(settings == 8'hbf, $sformatf("reset: configuration %h, expected bf", settings));
    check(count == 16'd0, $sformatf("reset: count %0d, expected 0", count));
    phases_done++;

    // Write and read back configurations
    $display("logic bench: configuration patterns");
    foreach (patterns[i]) begin
      pattern = patterns[i];
      configure(pattern[7], pattern[6], pattern[5:0]);
      check(thr == pattern[5:0], $sformatf("write %h: thr %0d", pattern, thr));
      check(enable == pattern[6], $sformatf("write %h: enable %b", pattern, enable));
      read_word(settings, count);
      check(settings == pattern, $sformatf("write %h: read back %h", pattern, settings));
    end
    send_frame(COMMAND_NOP, 8'h55);
    read_word(settings, count);
    check(settings == 8'h3f, $sformatf("nop: configuration %h, expected 3f", settings));
    send_bits({2'b11, 2'b10, COMMAND_WRITE, 8'h48}, 14);
    read_word(settings, count);
    check(settings == 8'h48, $sformatf("long frame: configuration %h, expected 48", settings));
    check(thr == 6'd8 && enable == 1'b1, "long frame: outputs do not follow the last ten bits");
    phases_done++;

    // Sweep the threshold over isolated pulses
    $display("logic bench: threshold sweep");
    foreach (codes[c]) begin
      code = codes[c];
      configure(1'b0, 1'b1, code[5:0]);
      clear_count();
      threshold_pe = codes[c] * 0.25;
      expected = 0;
      foreach (amplitudes[a]) begin
        if (amplitudes[a] > threshold_pe) expected++;
        fire_apart(amplitudes[a], 300.0);
      end
      expect_count(expected, $sformatf("code %0d", codes[c]));
      check(hit_edges == expected, $sformatf("code %0d: %0d hit pulses, expected %0d",
                                             codes[c], hit_edges, expected));
    end
    phases_done++;

    // Count pulses shorter than a clock period
    $display("logic bench: short pulses");
    configure(1'b0, 1'b1, 6'd8);
    clear_count();
    widest_ns = 0.0;
    repeat (20) fire_apart(2.05, 200.0);
    expect_count(20, "short pulses");
    check(widest_ns > 0.0 && widest_ns < 2.0 * HALF_NS,
          $sformatf("short pulses: widest %0.2f ns is not shorter than a clock period", widest_ns));
    phases_done++;

    // Count pairs of pulses closer than a clock period
    $display("logic bench: close pairs");
    configure(1'b0, 1'b1, 6'd4);
    foreach (spacings[s]) begin
      clear_count();
      fire_apart(1.3, spacings[s]);
      fire_apart(1.3, 300.0);
      expect_count(reference_edges, $sformatf("pair %0.1f ns apart", spacings[s]));
      if (spacings[s] >= 12.0)
        check(reference_edges == 2, $sformatf("pair %0.1f ns apart: the model made %0d edges",
                                              spacings[s], reference_edges));
    end
    configure(1'b0, 1'b1, 6'd8);
    clear_count();
    repeat (8) fire_apart(2.1, 14.0);
    #300;
    expect_count(8, "train of eight 14 ns apart");
    phases_done++;

    // Ignore pulses while the channel is disabled
    $display("logic bench: enable");
    configure(1'b0, 1'b0, 6'd4);
    clear_count();
    repeat (5) fire_apart(2.0, 200.0);
    expect_count(0, "disabled");
    check(hit_edges == 0, $sformatf("disabled: %0d hit pulses", hit_edges));
    configure(1'b0, 1'b1, 6'd4);
    repeat (3) fire_apart(2.0, 200.0);
    expect_count(3, "enabled again");
    phases_done++;

    // Count while the channel is masked from the trigger
    $display("logic bench: mask");
    configure(1'b1, 1'b1, 6'd4);
    clear_count();
    repeat (4) fire_apart(2.0, 200.0);
    expect_count(4, "masked");
    check(hit_edges == 0, $sformatf("masked: %0d hit pulses", hit_edges));
    phases_done++;

    // Clear the count, and read it twice without clearing
    $display("logic bench: clear");
    read_word(settings, count);
    read_word(settings, count);
    check(count == 16'd4, $sformatf("second read: count %0d, expected 4", count));
    clear_count();
    expect_count(0, "cleared");
    phases_done++;

    // Saturate the count
    $display("logic bench: saturation");
    configure(1'b1, 1'b1, 6'd1);
    clear_count();
    repeat (65530) fire_apart(0.6, 30.0);
    expect_count(65530, "before saturation");
    repeat (5) fire_apart(0.6, 30.0);
    expect_count(65535, "full scale");
    repeat (7) fire_apart(0.6, 30.0);
    idle(6);
    read_word(settings, count);
    check(count == 16'hffff, $sformatf("saturation: count %0d, expected 65535", count));
    phases_done++;

    check(phases_done == PHASES, $sformatf("%0d of %0d phases ran", phases_done, PHASES));
    $display("logic bench: %0d checks", checks);
    $display("failures = %0d", failures);
    $finish;
  end

endmodule
