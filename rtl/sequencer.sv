module sequencer (
    input  logic CLK,
    input  logic RST_N,
    input  logic EN,
    input  logic TEST,
    output logic EN_BIAS,
    output logic STR,
    output logic BUF_EN,
    output logic READY
);

  localparam logic [6:0] WAKE = 7'd123;
  localparam logic [6:0] STORE = 7'd126;
  localparam logic [6:0] LAST = 7'd127;

  logic       clear_n;
  logic       armed;
  logic       armed_late;
  logic [6:0] count;
  logic       awake;
  logic       store_enable;
  logic       first;
  logic       rising_load;
  logic       falling_load;

  // test mode restarts the sequence like a reset, because the held voltages are stale by then
  assign clear_n = RST_N & ~TEST;

  // clock enables
  // Outside counts 120 to 127 nothing changes on a rising edge but the three lowest counter bits and a
  // carry out of them, and nothing on a falling edge but at count 0, so every other register loads
  // only then and synthesis gates its clock. Reset and TEST hold the count at 123, inside both windows.
  assign rising_load = &count[2:0] || &count[6:3];
  assign falling_load = &count[6:3] || count == 7'd0;

  // reset release, synchronised to clk
  // Each register leaves reset half a period before the edge it samples on: releasing a register
  // just after its own edge breaks its removal time, and the counter then leaves 123 half-loaded.
  always_ff @(posedge CLK or negedge clear_n)
    if (!clear_n) armed <= 1'b0;
    else if (rising_load) armed <= 1'b1;

  always_ff @(negedge CLK or negedge clear_n)
    if (!clear_n) armed_late <= 1'b0;
    else if (falling_load) armed_late <= armed;

  // period counter and rising-edge events
  // The first store after reset or TEST starts one period early, because the held nodes may start
  // anywhere from 0 V to VDD and two periods do not slew C_TAIL from 0 V and settle at ss, 0 C.
  always_ff @(posedge CLK or negedge armed_late)
    if (!armed_late) count[2:0] <= WAKE[2:0];
    else count[2:0] <= count[2:0] + 3'd1;

  always_ff @(posedge CLK or negedge armed_late)
    if (!armed_late) begin
      count[6:3] <= WAKE[6:3];
      awake      <= 1'b1;
      STR        <= 1'b0;
      first      <= 1'b1;
    end else if (rising_load) begin
      count[6:3] <= count[6:3] + {3'd0, &count[2:0]};
      awake      <= count >= WAKE - 7'd1 && count != LAST;
      STR        <= count == STORE - 7'd1 || count == STORE || (first && count == STORE - 7'd2);
      first      <= first && count != LAST;
    end

  // half-period events
  // READY follows the first store's end by half a period, so it can never lead STR's fall
  always_ff @(negedge CLK or negedge armed)
    if (!armed) begin
      store_enable <= 1'b0;
      READY        <= 1'b0;
    end else if (falling_load) begin
      store_enable <= count >= STORE - 7'd1 || (first && count == STORE - 7'd2);
      READY        <= READY || !first;
    end

  // each output is one gate of register outputs
  assign EN_BIAS = awake | store_enable;
  assign BUF_EN  = EN | store_enable;

endmodule
