// pharam behavioural model

`timescale 1ns / 1ps

module pharam #(
    parameter real ACCESS_NS   = 2.832,
    parameter real HOLD_NS     = 0.805,
    parameter real RECOVERY_NS = 1.0
) (
    input  logic        CLK,
    input  logic        CE,
    input  logic        WE,
    input  logic        PD,
    input  logic [3:0]  A,
    input  logic [15:0] D,
    output logic [15:0] Q
);

  logic [15:0] word [0:15];
  realtime     wake_time;

  initial begin
    wake_time = 0.0;
    Q = 'x;
    for (int row = 0; row < 16; row++) word[row] = 'x;
  end

  // lose the array in power-down
  always @(posedge PD) begin
    for (int row = 0; row < 16; row++) word[row] = 'x;
  end

  always @(negedge PD) wake_time = $realtime;

  always @(posedge CLK) begin
    if (PD === 1'b0 && CE !== 1'b0) begin
      // An edge inside the recovery time may be lost without a sign, so the read
      // returns X and the write leaves the array as power-down left it.
      if ($realtime - wake_time < RECOVERY_NS && wake_time > 0.0) begin
        if (WE !== 1'b1) Q <= #(ACCESS_NS) 'x;
      end else if (CE !== 1'b1 || $isunknown(WE) || $isunknown(A)) begin
        for (int row = 0; row < 16; row++) word[row] <= 'x;
        Q <= #(HOLD_NS) 'x;
      end else if (WE) begin
        word[A] <= D;
      end else begin
        Q <= #(HOLD_NS) 'x;
        Q <= #(ACCESS_NS) word[A];
      end
    end
  end

  // hold the array unknown while powered down
  always @(posedge CLK) begin
    if (PD !== 1'b0) for (int row = 0; row < 16; row++) word[row] <= 'x;
  end

endmodule
