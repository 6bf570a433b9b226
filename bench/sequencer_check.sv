`timescale 1ns/1ps

module sequencer_check #(
    parameter string NAME = "rtl"
) (
    input logic CLK,
    input logic RST_N,
    input logic EN,
    input logic TEST,
    input logic EN_BIAS,
    input logic STR,
    input logic BUF_EN,
    input logic READY
);

  localparam realtime PERIOD = 500ns;
  localparam realtime HALF = PERIOD / 2;
  localparam realtime GRID = 5ns;

  // outputs are judged this long after any input moves, which covers the netlist's unit cell delays
  localparam realtime SETTLE = 8ns;

  // a store or a lost break moves the held node by far more than a cycle of droop may
  localparam real HOLD_MOVE_V = 0.010;
  localparam realtime WAKE = 15ns;

  int failures = 0;
  int str_pulses = 0;
  int ready_rises = 0;

  function automatic void fail(string message);
    failures++;
    $display("FAIL %0.1f ns %s: %s", $realtime, NAME, message);
  endfunction

  // expected sequence, from the timing table
  logic clear;
  int count = 123;
  int rises = 0;
  int stores = 0;
  bit first = 1;
  bit ready = 0;
  realtime last_input = 0;
  realtime last_str_fall = -1.0e9;
  realtime str_fell = -1.0e9;

  assign clear = !RST_N || TEST;

  always @(CLK or EN or RST_N or TEST) last_input = $realtime;

  always @(posedge clear) begin
    count = 123;
    rises = 0;
    first = 1;
    ready = 0;
    stores = 0;
  end

  always @(posedge CLK)
    if (!clear) begin
      if (rises >= 1) begin
        count = (count + 1) % 128;
        if (count == 0) begin
          first = 0;
          stores++;
        end
      end
      rises++;
    end

  always @(negedge CLK)
    if (!clear && rises >= 1 && !first) ready = 1;

  function automatic bit second_half();
    return CLK == 1'b0;
  endfunction

  function automatic bit expected_en_bias();
    return count >= 123 || (count == 0 && !second_half());
  endfunction

  function automatic bit expected_store();
    if (count >= 126 || (count == 125 && second_half()) || (count == 0 && !second_half())) return 1;
    return first && (count == 125 || (count == 124 && second_half()));
  endfunction

  function automatic bit expected_str();
    return count >= 126 || (first && count == 125);
  endfunction

  // outputs against the table
  bit [3:0] mismatched = 0;

  task automatic compare(int index, string port, logic actual, bit expected);
    string half, pending;
    if (actual !== expected) begin
      half = second_half() ? "second" : "first";
      pending = first ? ", first store pending" : "";
      if (!mismatched[index])
        fail($sformatf("%s is %b, expected %b (count %0d, %s half%s)", port, actual, expected, count, half, pending));
      mismatched[index] = 1;
    end else mismatched[index] = 0;
  endtask

  // samples fall between the inputs' edges, which lie on whole nanoseconds
  initial #(GRID / 2) forever begin
    if ($realtime - last_input >= SETTLE) begin
      compare(0, "EN_BIAS", EN_BIAS, expected_en_bias());
      compare(1, "STR", STR, expected_str());
      compare(2, "BUF_EN", BUF_EN, EN || expected_store());
      compare(3, "READY", READY, ready);
    end
    #(GRID);
  end

  // break before make at STR's edges, read from the ports
  // EN is low just after a falling edge, so the store enable shows on BUF_EN there
  logic store_after_fall;

  always @(negedge CLK) begin
    #(SETTLE);
    store_after_fall = BUF_EN;
  end

  always @(posedge STR) begin
    str_pulses++;
    if (clear) fail("STR rose while reset or TEST was asserted");
    else begin
      if (EN_BIAS !== 1'b1 || BUF_EN !== 1'b1) fail("STR rose with EN_BIAS or BUF_EN low");
      if (store_after_fall !== 1'b1)
        fail("STR rose, but the store enable had not risen half a period before it");
    end
  end

  always @(negedge STR)
    if (!clear) begin
      last_str_fall = $realtime;
      fork
        begin
          #(SETTLE);
          if (!clear && (EN_BIAS !== 1'b1 || BUF_EN !== 1'b1))
            fail("EN_BIAS or the store enable fell with STR, expected both half a period later");
        end
        begin
          #(HALF - SETTLE);
          if (!clear && (EN_BIAS !== 1'b1 || BUF_EN !== 1'b1))
            fail("EN_BIAS or the store enable fell less than half a period after STR");
        end
        begin
          #(HALF + SETTLE);
          if (!clear && EN_BIAS !== 1'b0) fail("EN_BIAS still high half a period after STR fell");
          if (!clear && !EN && BUF_EN !== 1'b0) fail("store enable still high half a period after STR fell");
        end
      join_none
    end

  // READY after the first store's end only
  always @(posedge READY) begin
    ready_rises++;
    if (stores != 1) fail($sformatf("READY rose after %0d completed stores, expected after the first", stores));
    if ($realtime - last_str_fall < HALF - SETTLE || $realtime - last_str_fall > HALF + SETTLE)
      fail($sformatf("READY rose %0.1f ns after STR fell, expected %0.1f ns", $realtime - last_str_fall, HALF));
  end

  always @(negedge READY)
    if (!clear) fail("READY fell without reset or TEST");

  // model of the analog core
  real tail_current, held_voltage;
  real held_at_str_fall = 0.0;
  real held_at_start;
  bit  held_moved_in_hold = 0;
  bit  tail_wrong = 0;
  realtime en_edge = 0;

  pomba_model model (
      .en_bias(EN_BIAS),
      .str(STR),
      .buf_en(BUF_EN),
      .en(EN),
      .tail_current(tail_current),
      .held_voltage(held_voltage)
  );

  always @(EN) en_edge = $realtime;

  initial #(GRID / 2) forever begin
    #(GRID);
    if (tail_current != tail_current) fail("tail current is not a number");
    if (EN === 1'b0 && $realtime - en_edge >= SETTLE && tail_current != 0.0) begin
      if (!tail_wrong) fail($sformatf("tail current %g while EN is low, expected 0", tail_current));
      tail_wrong = 1;
    end else if (EN === 1'b1 && ready && $realtime - en_edge >= WAKE && !(tail_current > 0.0)) begin
      if (!tail_wrong) fail($sformatf("tail current %g while EN is high, expected above 0", tail_current));
      tail_wrong = 1;
    end else tail_wrong = 0;
  end

  initial begin
    #1 held_at_start = held_voltage;
    wait (STR === 1'b1);
    @(negedge STR);
    #(SETTLE);
    if (held_voltage - held_at_start < HOLD_MOVE_V && held_at_start - held_voltage < HOLD_MOVE_V)
      fail($sformatf("held voltage stayed at %g V through the first store", held_voltage));
  end

  always @(negedge STR) begin
    str_fell = $realtime;
    #(SETTLE);
    held_at_str_fall = held_voltage;
    held_moved_in_hold = 0;
  end

  initial #(GRID / 2) forever begin
    #(GRID);
    if (STR === 1'b0 && !held_moved_in_hold && str_fell >= 0 && $realtime - str_fell > SETTLE &&
        (held_voltage - held_at_str_fall > HOLD_MOVE_V || held_at_str_fall - held_voltage > HOLD_MOVE_V)) begin
      fail($sformatf("held voltage moved from %g to %g V while STR was low", held_at_str_fall, held_voltage));
      held_moved_in_hold = 1;
    end
  end

endmodule
