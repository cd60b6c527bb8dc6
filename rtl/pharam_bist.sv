// pharam March C- self-test

module pharam_bist (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        test_en,
    input  logic        test_resume,
    output logic        test_pause,
    output logic        test_done,
    output logic        test_fail,
    output logic [3:0]  test_fail_addr,
    input  logic        sys_ce, sys_we,
    input  logic [3:0]  sys_a,
    input  logic [15:0] sys_d,
    output logic        mem_ce, mem_we,
    output logic [3:0]  mem_a,
    output logic [15:0] mem_d,
    input  logic [15:0] mem_q
);

  typedef enum logic [2:0] {
    IDLE   = 3'd0,
    MARCH  = 3'd1,
    PAUSE  = 3'd2,
    FINISH = 3'd3,
    DONE   = 3'd4
  } state_t;

  // Elements: 0 w0 up, 1 r0 w1 up, 2 r1 w0 up, 3 r0 w1 down, pause,
  // 4 r1 w0 down, pause, 5 r0 up
  localparam logic [2:0] LAST_ELEMENT = 3'd5;

  state_t     state;
  logic [2:0] element;
  logic [3:0] address;
  logic       second;
  logic       seen_low;
  logic [1:0] reset_sync;
  logic       reset_n;
  logic [1:0] resume_sync;
  logic       resume;
  logic       test_en_last;
  logic       start;

  logic       check_valid;
  logic       check_value;
  logic [3:0] check_address;
  logic       mismatch;

  logic       single;
  logic       descending;
  logic       read_value;
  logic       write_op;
  logic       write_value;
  logic       last_address;
  logic       element_end;

  // release reset on the clock
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) reset_sync <= 2'b00;
    else        reset_sync <= {reset_sync[0], 1'b1};
  end

  assign reset_n = reset_sync[1];

  // synchronise the tester's resume
  always_ff @(posedge clk or negedge reset_n) begin
    if (!reset_n) resume_sync <= 2'b00;
    else          resume_sync <= {resume_sync[0], test_resume};
  end

  assign resume = resume_sync[1];

  // decode the element
  assign single       = (element == 3'd0) || (element == LAST_ELEMENT);
  assign descending   = (element == 3'd3) || (element == 3'd4);
  assign read_value   = (element == 3'd2) || (element == 3'd4);
  assign write_op     = (element == 3'd0) || (!single && second);
  assign write_value  = !single && !read_value;
  assign last_address = descending ? (address == 4'd0) : (address == 4'd15);
  assign element_end  = last_address && (single || second);

  assign start = test_en && !test_en_last;

  // sequence the march
  always_ff @(posedge clk or negedge reset_n) begin
    if (!reset_n) begin
      state        <= IDLE;
      element      <= 3'd0;
      address      <= 4'd0;
      second       <= 1'b0;
      seen_low     <= 1'b0;
      test_en_last <= 1'b0;
    end else begin
      test_en_last <= test_en;

      if (!test_en) begin
        state <= IDLE;
      end else if (start) begin
        state   <= MARCH;
        element <= 3'd0;
        address <= 4'd0;
        second  <= 1'b0;
      end else begin
        case (state)
          MARCH: begin
            if (!single && !second) begin
              second <= 1'b1;
            end else begin
              second <= 1'b0;
              if (!element_end) begin
                address <= descending ? address - 4'd1 : address + 4'd1;
              end else if (element == LAST_ELEMENT) begin
                state <= FINISH;
              end else begin
                element <= element + 3'd1;
                address <= (element == 3'd2 || element == 3'd3) ? 4'd15 : 4'd0;
                if (element == 3'd3 || element == 3'd4) begin
                  state    <= PAUSE;
                  seen_low <= 1'b0;
                end
              end
            end
          end

          // Leave only after resume has been low and then high within this pause, so a
          // resume held high from an earlier pause or from the start never skips one.
          PAUSE: begin
            if (!resume) seen_low <= 1'b1;
            else if (seen_low) state <= MARCH;
          end

          FINISH: state <= DONE;

          default: ;
        endcase
      end
    end
  end

  // compare a read one cycle after the macro samples it
  assign mismatch = |(mem_q ^ {16{check_value}});

  always_ff @(posedge clk or negedge reset_n) begin
    if (!reset_n) begin
      check_valid    <= 1'b0;
      check_value    <= 1'b0;
      check_address  <= 4'd0;
      test_fail      <= 1'b0;
      test_fail_addr <= 4'd0;
      test_done      <= 1'b0;
    end else begin
      check_valid   <= test_en && state == MARCH && !write_op;
      check_value   <= read_value;
      check_address <= address;

      if (start) begin
        test_fail      <= 1'b0;
        test_fail_addr <= 4'd0;
        test_done      <= 1'b0;
      end else begin
        if (check_valid && mismatch && !test_fail) begin
          test_fail      <= 1'b1;
          test_fail_addr <= check_address;
        end
        if (test_en && state == FINISH) test_done <= 1'b1;
      end
    end
  end

  assign test_pause = state == PAUSE;

  // select the macro pins
  always_comb begin
    if (test_en) begin
      mem_ce = state == MARCH;
      mem_we = state == MARCH && write_op;
      mem_a  = address;
      mem_d  = {16{write_value}};
    end else begin
      mem_ce = sys_ce;
      mem_we = sys_we;
      mem_a  = sys_a;
      mem_d  = sys_d;
    end
  end

endmodule
