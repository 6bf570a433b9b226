`timescale 1ns/1ps

module logic_tb;

  localparam realtime PERIOD = 500ns;

  logic CLK = 0, RST_N, EN = 0, TEST = 0;
  logic rtl_en_bias, rtl_str, rtl_buf_en, rtl_ready;
  logic netlist_en_bias, netlist_str, netlist_buf_en, netlist_ready;

  // the source and the synthesised netlist that the cycle run simulates, side by side
  sequencer rtl (
      .CLK(CLK), .RST_N(RST_N), .EN(EN), .TEST(TEST),
      .EN_BIAS(rtl_en_bias), .STR(rtl_str), .BUF_EN(rtl_buf_en), .READY(rtl_ready)
  );

  sequencer_netlist netlist (
      .CLK(CLK), .RST_N(RST_N), .EN(EN), .TEST(TEST),
      .EN_BIAS(netlist_en_bias), .STR(netlist_str), .BUF_EN(netlist_buf_en), .READY(netlist_ready)
  );

  sequencer_check #(.NAME("rtl")) check_rtl (
      .CLK(CLK), .RST_N(RST_N), .EN(EN), .TEST(TEST),
      .EN_BIAS(rtl_en_bias), .STR(rtl_str), .BUF_EN(rtl_buf_en), .READY(rtl_ready)
  );

  sequencer_check #(.NAME("netlist")) check_netlist (
      .CLK(CLK), .RST_N(RST_N), .EN(EN), .TEST(TEST),
      .EN_BIAS(netlist_en_bias), .STR(netlist_str), .BUF_EN(netlist_buf_en), .READY(netlist_ready)
  );

  // 2 MHz clock, first rising edge at 250 ns
  always #(PERIOD / 2) CLK = ~CLK;

  // EN pulses of 25 ns, placed in turn at the edges of the window from 20 to 250 ns after a rising edge
  localparam int PLACES = 5;
  localparam realtime EN_WIDTH = 25ns;
  realtime en_start[PLACES] = '{100ns, 21ns, 224ns, 19ns, 226ns};
  int cycles = 0;
  realtime start;

  always @(posedge CLK) begin
    start = en_start[(check_rtl.count + cycles) % PLACES];
    if (check_rtl.count == 0) cycles++;
    #(start) EN = 1;
    #(EN_WIDTH) EN = 0;
  end

  task automatic wait_count(int count, int periods = 0);
    repeat (periods) @(posedge CLK);
    do begin
      @(posedge CLK);
      #1ns;
    end while (check_rtl.count != count);
  endtask

  task automatic run_periods(int periods);
    repeat (periods) @(posedge CLK);
  endtask

  initial begin
    // power-up reset, released mid-period, then two refreshes
    #1ns RST_N = 0;
    run_periods(3);
    #(PERIOD / 5) RST_N = 1;
    wait_count(3);
    wait_count(3, 10);
    wait_count(10);

    // TEST asserted during a store, 20 ns into STR's second period
    wait_count(127);
    #19ns TEST = 1;
    run_periods(3);
    #(PERIOD * 0.3) TEST = 0;
    wait_count(10);
    wait_count(10, 10);

    // TEST asserted during a hold
    wait_count(40);
    #130ns TEST = 1;
    run_periods(4);
    #(PERIOD * 0.7) TEST = 0;
    wait_count(10);
    wait_count(10, 10);

    // reset during the first half of count 0, while the store enable is still high
    wait_count(0);
    #60ns RST_N = 0;
    run_periods(2);
    #(PERIOD * 0.45) RST_N = 1;
    wait_count(10);

    // five whole cycles give every EN placement at every count
    repeat (PLACES) wait_count(10, 10);

    $display("rtl: %0d failures over %0d STR pulses and %0d READY rises", check_rtl.failures, check_rtl.str_pulses,
             check_rtl.ready_rises);
    $display("netlist: %0d failures over %0d STR pulses and %0d READY rises", check_netlist.failures,
             check_netlist.str_pulses, check_netlist.ready_rises);
    $display("failures = %0d", check_rtl.failures + check_netlist.failures);
    $finish(0);
  end

endmodule
