// pharam self-test reset check

`timescale 1ns / 1ps

module pharam_bist_reset_tb;

  localparam real PERIOD = 10.0;

  logic        clk = 1'b0;
  logic        rst_n;
  logic        test_en;
  logic        test_resume;
  logic        test_pause;
  logic        test_done;
  logic        test_fail;
  logic [3:0]  test_fail_addr;
  logic        sys_ce;
  logic        sys_we;
  logic [3:0]  sys_a;
  logic [15:0] sys_d;
  logic        mem_ce;
  logic        mem_we;
  logic [3:0]  mem_a;
  logic [15:0] mem_d;
  logic [15:0] mem_q;

  // every output bit, and the bits seen unknown so far
  logic [28:0] outputs;
  logic [28:0] unknown;

  always #(PERIOD / 2) clk = ~clk;

  pharam_bist bist (
      .clk(clk), .rst_n(rst_n), .test_en(test_en), .test_resume(test_resume),
      .test_pause(test_pause), .test_done(test_done), .test_fail(test_fail),
      .test_fail_addr(test_fail_addr),
      .sys_ce(sys_ce), .sys_we(sys_we), .sys_a(sys_a), .sys_d(sys_d),
      .mem_ce(mem_ce), .mem_we(mem_we), .mem_a(mem_a), .mem_d(mem_d), .mem_q(mem_q)
  );

  assign outputs = {test_pause, test_done, test_fail, test_fail_addr,
                    mem_ce, mem_we, mem_a, mem_d};

  // sample the outputs for a number of cycles
  task automatic watch(input string phase, input int cycles);
    logic [28:0] seen;

    seen = '0;
    repeat (cycles) begin
      @(negedge clk);
      for (int i = 0; i < 29; i++) begin
        if (outputs[i] !== 1'b0 && outputs[i] !== 1'b1) seen[i] = 1'b1;
      end
      @(posedge clk);
      #(PERIOD / 20);
      for (int i = 0; i < 29; i++) begin
        if (outputs[i] !== 1'b0 && outputs[i] !== 1'b1) seen[i] = 1'b1;
      end
    end
    unknown |= seen;
    $display("%-34s %0d cycles, unknown output bits %0d", phase, cycles, $countones(seen));
  endtask

  task automatic name_unknown;
    string names [29];

    names[28] = "test_pause";
    names[27] = "test_done";
    names[26] = "test_fail";
    for (int i = 0; i < 4; i++) names[22 + i] = $sformatf("test_fail_addr[%0d]", i);
    names[21] = "mem_ce";
    names[20] = "mem_we";
    for (int i = 0; i < 4; i++) names[16 + i] = $sformatf("mem_a[%0d]", i);
    for (int i = 0; i < 16; i++) names[i] = $sformatf("mem_d[%0d]", i);
    for (int i = 0; i < 29; i++) begin
      if (unknown[i]) $display("unknown: %s", names[i]);
    end
  endtask

  initial begin
    unknown     = '0;
    rst_n       = 1'b1;
    test_en     = 1'b0;
    test_resume = 1'b0;
    sys_ce      = 1'b0;
    sys_we      = 1'b0;
    sys_a       = 4'd5;
    sys_d       = 16'h3c5a;
    mem_q       = 16'h0000;

    $display("pharam self-test reset check");

    // assert reset away from the clock edge
    #(PERIOD / 4);
    rst_n = 1'b0;
    #(PERIOD / 4);
    watch("in reset, TEST_EN low", 3);
    test_en = 1'b1;
    watch("in reset, TEST_EN high", 3);

    // release reset and start the march
    rst_n = 1'b1;
    watch("after reset, TEST_EN high", 8);
    test_en = 1'b0;
    watch("after reset, TEST_EN low", 4);
    test_en = 1'b1;
    watch("march started", 8);

    name_unknown();
    $display("unknown_outputs = %0d", $countones(unknown));
    $finish;
  end

endmodule
