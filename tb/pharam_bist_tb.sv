// pharam self-test bench

`timescale 1ns / 1ps

module pharam_bist_tb;

  localparam real PERIOD      = 10.0;
  localparam int  MARCH_LIMIT = 400;
  localparam int  RETENTION   = 8;
  localparam int  HELD        = 40;
  localparam int  RESUME_LIMIT = 8;

  // fault kinds
  localparam int NONE            = 0;
  localparam int STUCK           = 1;
  localparam int TRANSITION_UP   = 2;
  localparam int TRANSITION_DOWN = 3;
  localparam int COUPLING        = 4;
  localparam int RETENTION_ONE   = 5;
  localparam int RETENTION_ZERO  = 6;
  localparam int DECODER         = 7;

  // tester behaviour of TEST_RESUME
  localparam int PULSED      = 0;
  localparam int HIGH_START  = 1;
  localparam int LEFT_HIGH   = 2;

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
  logic        pd;
  logic        remap;
  logic [3:0]  remap_from;
  logic [3:0]  remap_to;

  int          fault;
  logic [3:0]  cell_address;
  logic [3:0]  cell_bit;
  logic        stuck_value;
  logic [3:0]  aggressor_address;
  logic [3:0]  aggressor_bit;
  logic        aggressor_rise;
  logic        invert;
  logic        forced_value;
  logic [3:0]  second_address;
  logic [3:0]  second_bit;

  int          failures = 0;
  int          cases = 0;
  int          paused_accesses;
  int          pauses;
  logic        paused = 1'b0;

  always #(PERIOD / 2) clk = ~clk;

  pharam_bist bist (
      .clk(clk), .rst_n(rst_n), .test_en(test_en), .test_resume(test_resume),
      .test_pause(test_pause), .test_done(test_done), .test_fail(test_fail),
      .test_fail_addr(test_fail_addr),
      .sys_ce(sys_ce), .sys_we(sys_we), .sys_a(sys_a), .sys_d(sys_d),
      .mem_ce(mem_ce), .mem_we(mem_we), .mem_a(mem_a), .mem_d(mem_d), .mem_q(mem_q)
  );

  pharam_decoder_fault memory (
      .CLK(clk), .CE(mem_ce), .WE(mem_we), .PD(pd), .A(mem_a), .D(mem_d), .Q(mem_q),
      .remap(remap), .remap_from(remap_from), .remap_to(remap_to)
  );

  // count pauses and the accesses made in them
  always @(posedge clk) begin
    if (test_pause && !paused) pauses++;
    if (test_pause && mem_ce) paused_accesses++;
    paused = test_pause;
  end

  // apply cell faults after each edge
  always @(posedge clk) begin
    logic cell_before;
    logic aggressor_before;
    logic cell_after;
    logic aggressor_after;

    cell_before      = memory.macro.word[cell_address][cell_bit];
    aggressor_before = memory.macro.word[aggressor_address][aggressor_bit];

    // wait for the model's write to land
    #(PERIOD / 20);
    cell_after      = memory.macro.word[cell_address][cell_bit];
    aggressor_after = memory.macro.word[aggressor_address][aggressor_bit];

    case (fault)
      STUCK:
        memory.macro.word[cell_address][cell_bit] = stuck_value;
      TRANSITION_UP:
        if (cell_before === 1'b0 && cell_after === 1'b1)
          memory.macro.word[cell_address][cell_bit] = 1'b0;
      TRANSITION_DOWN:
        if (cell_before === 1'b1 && cell_after === 1'b0)
          memory.macro.word[cell_address][cell_bit] = 1'b1;
      COUPLING:
        if (aggressor_before === !aggressor_rise && aggressor_after === aggressor_rise)
          memory.macro.word[cell_address][cell_bit] =
              invert ? !memory.macro.word[cell_address][cell_bit] : forced_value;
      default: ;
    endcase
  end

  task automatic clear_faults;
    fault             = NONE;
    cell_address      = 4'd0;
    cell_bit          = 4'd0;
    stuck_value       = 1'b0;
    aggressor_address = 4'd0;
    aggressor_bit     = 4'd0;
    aggressor_rise    = 1'b1;
    invert            = 1'b0;
    forced_value      = 1'b0;
    second_address    = 4'd0;
    second_bit        = 4'd0;
    remap             = 1'b0;
    remap_from        = 4'd0;
    remap_to          = 4'd0;
  endtask

  // lose retained data in a pause, as a weak cell at low VDDA would
  task automatic leak_cells(input int pause);
    if (fault == RETENTION_ONE && pause == 1) begin
      memory.macro.word[cell_address][cell_bit]     = 1'b0;
      memory.macro.word[second_address][second_bit] = 1'b0;
    end
    if (fault == RETENTION_ZERO && pause == 2) begin
      memory.macro.word[cell_address][cell_bit]     = 1'b1;
      memory.macro.word[second_address][second_bit] = 1'b1;
    end
  endtask

  // Wait in a pause as the tester would, and report whether the controller left it
  // only after TEST_RESUME went low and then high inside it.
  task automatic serve_pause(input int mode, output logic held);
    held = 1'b1;

    if (test_resume) begin
      repeat (HELD) begin
        @(negedge clk);
        if (!test_pause) held = 1'b0;
      end
      test_resume = 1'b0;
      repeat (4) begin
        @(negedge clk);
        if (!test_pause) held = 1'b0;
      end
    end else begin
      repeat (RETENTION) begin
        @(negedge clk);
        if (!test_pause) held = 1'b0;
      end
    end

    test_resume = 1'b1;
    repeat (RESUME_LIMIT) begin
      if (test_pause) @(negedge clk);
    end
    if (test_pause) held = 1'b0;

    if (mode == PULSED) test_resume = 1'b0;
  endtask

  task automatic run_case(input string name, input logic expect_fail,
                          input logic [3:0] expect_address, input int mode);
    int   cycles;
    int   served;
    logic held;
    logic all_held;
    logic done_seen;
    logic right;
    string expected;
    string verdict;

    cases++;
    paused_accesses = 0;
    if (expect_fail) expected = $sformatf("%0d", expect_address);
    else expected = "none";

    // start from a powered-down array and a reset controller
    rst_n       = 1'b0;
    test_en     = 1'b0;
    pd          = 1'b1;
    test_resume = mode == HIGH_START;
    repeat (3) @(negedge clk);
    pd    = 1'b0;
    rst_n = 1'b1;
    repeat (4) @(negedge clk);
    test_en = 1'b1;

    cycles   = 0;
    pauses   = 0;
    served   = 0;
    all_held = 1'b1;
    while (!test_done && cycles < MARCH_LIMIT) begin
      @(negedge clk);
      cycles++;
      if (test_pause) begin
        served++;
        leak_cells(served);
        serve_pause(mode, held);
        all_held &= held;
      end
    end
    done_seen = test_done;

    right = done_seen && test_fail === expect_fail && pauses == 2 && all_held
            && paused_accesses == 0 && (!expect_fail || test_fail_addr === expect_address);
    verdict = "as expected";
    if (!right) begin
      failures++;
      verdict = "MISS";
    end

    $display("case %-22s done %0d, pauses %0d, held %0d, fail %0b (expected %0b), address %0d (expected %s): %s",
             name, done_seen, pauses, all_held && paused_accesses == 0, test_fail, expect_fail,
             test_fail_addr, expected, verdict);

    test_en     = 1'b0;
    test_resume = 1'b0;
    clear_faults();
  endtask

  // write and read one word through the system side
  task automatic run_system_path;
    logic right;
    string verdict;

    cases++;
    rst_n   = 1'b0;
    test_en = 1'b0;
    pd      = 1'b0;
    repeat (2) @(negedge clk);
    rst_n = 1'b1;
    repeat (3) @(negedge clk);

    sys_ce = 1'b1;
    sys_we = 1'b1;
    sys_a  = 4'd10;
    sys_d  = 16'ha5c3;
    @(negedge clk);
    sys_we = 1'b0;
    sys_d  = 16'h0000;
    @(negedge clk);
    sys_ce = 1'b0;
    @(negedge clk);

    right = mem_q === 16'ha5c3 && !test_pause && !test_done;
    verdict = "as expected";
    if (!right) begin
      failures++;
      verdict = "MISS";
    end
    $display("case %-22s TEST_EN low, word 10 written and read through the multiplexer, Q %h (expected a5c3): %s",
             "system_path", mem_q, verdict);
  endtask

  initial begin
    rst_n       = 1'b0;
    test_en     = 1'b0;
    test_resume = 1'b0;
    pd          = 1'b1;
    sys_ce      = 1'b0;
    sys_we      = 1'b0;
    sys_a       = 4'd0;
    sys_d       = 16'h0000;
    clear_faults();

    $display("pharam self-test bench");

    // good memory
    run_case("good", 1'b0, 4'd0, PULSED);

    // Stuck-at 0 reads right in "up r0 w1" and first fails at the "up r1 w0" read of its word.
    fault = STUCK; cell_address = 4'd0; cell_bit = 4'd15; stuck_value = 1'b0;
    run_case("stuck_at_0_word_0", 1'b1, 4'd0, PULSED);

    fault = STUCK; cell_address = 4'd8; cell_bit = 4'd7; stuck_value = 1'b0;
    run_case("stuck_at_0_word_8", 1'b1, 4'd8, PULSED);

    // Stuck-at 1 first fails at the "up r0 w1" read of its word.
    fault = STUCK; cell_address = 4'd15; cell_bit = 4'd0; stuck_value = 1'b1;
    run_case("stuck_at_1_word_15", 1'b1, 4'd15, PULSED);

    // A cell that cannot rise keeps 0 after "up r0 w1" and fails the "up r1 w0" read.
    fault = TRANSITION_UP; cell_address = 4'd7; cell_bit = 4'd3;
    run_case("transition_up_word_7", 1'b1, 4'd7, PULSED);

    // A cell that cannot fall keeps 1 after "up r1 w0" and fails the "down r0 w1" read,
    // which reaches word 0 last.
    fault = TRANSITION_DOWN; cell_address = 4'd0; cell_bit = 4'd8;
    run_case("transition_down_word_0", 1'b1, 4'd0, PULSED);

    // A rise of word 3 bit 5 forces word 12 bit 10 to 0. In "down r0 w1" word 3 rises after
    // word 12 was written 1, so the first read of 1 below word 15 in "down r1 w0" fails at 12.
    fault = COUPLING; aggressor_address = 4'd3; aggressor_bit = 4'd5; aggressor_rise = 1'b1;
    cell_address = 4'd12; cell_bit = 4'd10; invert = 1'b0; forced_value = 1'b0;
    run_case("coupling_force_3_to_12", 1'b1, 4'd12, PULSED);

    // A fall of word 14 bit 7 inverts word 1 bit 8. "up r1 w0" inverts word 1 after it was
    // written 0, and "down r0 w1" reads it last but one, after the good words 15 to 2.
    fault = COUPLING; aggressor_address = 4'd14; aggressor_bit = 4'd7; aggressor_rise = 1'b0;
    cell_address = 4'd1; cell_bit = 4'd8; invert = 1'b1;
    run_case("coupling_invert_14_to_1", 1'b1, 4'd1, PULSED);

    // Words 13 and 2 lose a 1 in the first pause. "down r1 w0" reaches 13 first.
    fault = RETENTION_ONE; cell_address = 4'd2; cell_bit = 4'd15;
    second_address = 4'd13; second_bit = 4'd0;
    run_case("retention_one_13_and_2", 1'b1, 4'd13, PULSED);

    // Words 11 and 4 lose a 0 in the second pause. The final "up r0" reaches 4 first.
    fault = RETENTION_ZERO; cell_address = 4'd11; cell_bit = 4'd15;
    second_address = 4'd4; second_bit = 4'd0;
    run_case("retention_zero_11_and_4", 1'b1, 4'd4, PULSED);

    // Address 14 reaches row 6. The "up r0 w1" read of 14 finds the 1 just written at 6.
    fault = DECODER; remap = 1'b1; remap_from = 4'd14; remap_to = 4'd6;
    run_case("decoder_14_on_row_6", 1'b1, 4'd14, PULSED);

    // Address 0 reaches row 15. The "up r0 w1" read of 15 finds the 1 written at 0.
    fault = DECODER; remap = 1'b1; remap_from = 4'd0; remap_to = 4'd15;
    run_case("decoder_0_on_row_15", 1'b1, 4'd15, PULSED);

    // TEST_RESUME held high from the start, and left high after the first pause
    run_case("resume_high_from_start", 1'b0, 4'd0, HIGH_START);
    run_case("resume_left_high", 1'b0, 4'd0, LEFT_HIGH);

    run_system_path();

    $display("cases = %0d", cases);
    $display("failures = %0d", failures);
    $finish;
  end

endmodule
